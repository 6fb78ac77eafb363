cell = "nand3"
pins = ["A", "B", "C", "Y"]
