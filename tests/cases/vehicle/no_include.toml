[library]
cells = ["ota", "cmfb"]
schematic = "spice/{cell}.spice"
