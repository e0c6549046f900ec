include = "limits_good.toml"
[library
cells = ["ota"]
