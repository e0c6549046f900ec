include = "limits_good.toml"

[library]
cells = ["cmfb"]
schematic = "spice/{cell}.spice"
