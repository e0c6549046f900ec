include = "limits_good.toml"

[library]
cells = ["ota", "cmfb", "bias"]
schematic = "spice/{cell}.spice"
