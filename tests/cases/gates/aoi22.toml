cell = "aoi22"
pins = ["A1", "A2", "B1", "B2", "Y"]
