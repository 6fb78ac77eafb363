cell = "nor2"
pins = ["A", "B", "Y"]
