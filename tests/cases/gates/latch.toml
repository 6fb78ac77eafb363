cell = "latch"
pins = ["D", "GATE", "Q"]
