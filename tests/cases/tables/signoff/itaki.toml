# trimmed from the project's configuration for the table tests
include = "signoff/itaki.limits.toml"

[library]
cells = ["ota", "cmfb", "bias", "vbgen", "trim_decoder"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "ota"
layout = "build/layout/ota.gds"

[[bench]]
name = "ota_trim"
command = "python3 benches/ota_trim.py"
cell = ["ota", "cmfb", "bias", "vbgen", "trim_decoder"]

[[bench]]
name = "filter_trim"
command = "python3 benches/filter_trim.py"
cell = ["ota", "cmfb", "bias", "vbgen", "trim_decoder"]

[[spec]]
name = "vb_tap_trim"
figure = "filter_trim.vb_tap_mv"
max = 20
unit = "mV"
samples = 40
corners = ["ss_1v62_m40"]
reason = "judged over mismatch with filter_rejection"
about = "|v(vb) - v(tap)| at the kept code"

[[bench]]
name = "filter_ac"
deck = "benches/filter_ac.sp"

[[bench]]
name = "fbb"
deck = "benches/fbb.sp"
