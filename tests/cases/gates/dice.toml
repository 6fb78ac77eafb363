cell = "dice"
pins = ["D", "GATE", "Q"]
