cell = "nand2"
pins = ["A", "B", "Y"]
