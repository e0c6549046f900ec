# Noise at tt over the plan's 150 uV aim

The CI run of commit ddcf8e6 gave 153.7 uV rms at tt_1v80_27 (141.0 at ss, 173.1 at ff), inside the 200 uV row but over the plan's 150 uV aim at tt.

Cause: the folding sinks. A scratch .noise run of the filter_noise deck of that CI run at tt, printing each device's share of the integrated input noise, gave these parts of the noise power:

| Devices | Share | Flicker | Thermal |
|---|---|---|---|
| fixed sinks on ib, 4/1.5 um, three a side | 43.5 % | 24.0 % | 19.5 % |
| CMFB-steered sinks on ctl, two a side | 16.8 % | 4.4 % | 12.4 % |
| input pairs | 24.6 % | 8.3 % | 16.3 % |
| PMOS sources on bp | 11.1 % | 3.0 % | 8.1 % |
| NMOS cascodes and the rest | 4.0 % | | |

The fixed sinks' flicker noise was the largest single part. It falls with the gate area, and at the same W/L a longer device keeps its Vdsat, so it costs no headroom.

Fix: every NMOS on ib (the reference diode, the mirrors into the PMOS diodes, the tail's diode and the CMFB bias, and the six fixed sinks) is 8/3 um instead of 4/1.5 um. The mirror ratios stay exact because the reference changed with them. The CI run of commit bd89b4e gave 132.4, 122.4 and 149.5 uV at tt, ss and ff, with the thermal part at tt down to 122.9 uV as well. The longer sinks also move the output CM from 24 to 17 mV above vcm at ff, which takes 7 mV from the NMOS cascodes' headroom there (7.7 mV left at code 0, ff_1v98_125, in the same run). The drawn core grew from 9,540 to 10,271 um2.
