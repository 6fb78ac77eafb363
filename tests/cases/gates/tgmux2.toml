cell = "tgmux2"
pins = ["A0", "A1", "S", "Y"]
