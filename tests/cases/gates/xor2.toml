cell = "xor2"
pins = ["A", "B", "Y"]
