cell = "aoi21"
pins = ["A1", "A2", "B1", "Y"]
