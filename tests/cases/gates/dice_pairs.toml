cell = "dice_pairs"
pins = ["D", "GATE", "Q"]

[[separation]]
nets = ["X1", "X3"]
min_um = 1.5

[[separation]]
nets = ["X2", "X4"]
min_um = 1.5
