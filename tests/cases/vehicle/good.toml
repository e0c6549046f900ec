# vehicle stand-in configuration: dec has a schematic of its own and is left out
include = "limits_good.toml"

[library]
cells = ["ota", "cmfb", "dec"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "dec"
schematic = "build/dec.spice"

[[cell]]
name = "ota"
layout = "build/ota.gds"
