include = "limits_absent.toml"

[library]
cells = ["ota", "cmfb"]
schematic = "spice/{cell}.spice"
