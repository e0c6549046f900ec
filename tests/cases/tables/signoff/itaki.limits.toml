# trimmed from the project's locked limits for the table tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_1v98_125"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "ota_rejection"
figure = "ota_trim.rej30_db"
min = 50
unit = "dB"
about = "OTA rejection at ftone after trim"

[[spec]]
name = "filter_rejection"
figure = "filter_trim.rej_ok"
min = 0.9
samples = 40
statistic = "mean"
corners = ["ss_1v62_m40"]
reason = "judged over mismatch at the slow corner"
about = "Share of mismatch samples at or above rej_min_db"

[[spec]]
name = "f3db"
figure = "filter_ac.f3db_mhz"
min = 3.5
max = 6.5
unit = "MHz"
about = "Filter -3 dB frequency"

[[spec]]
name = "forward_bias"
figure = "fbb.fbb_v"
max = 0.3
unit = "V"
at = { temp = 125, vdd = [1.62, 1.98] }
about = "Largest forward bias at 125 C"

[[spec]]
name = "model_agreement"
figure = "model.err_db"
max = 3
unit = "dB"
corners = ["tt_1v80_27"]
reason = "stated at the typical corner"
about = "Model against transistors at code 8"

[[spec]]
name = "ota_rejection_fhigh"
figure = "ota_trim.rej100_db"
min = 40
unit = "dB"
stretch = true
about = "OTA rejection at fhigh after trim"
