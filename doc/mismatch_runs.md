# Mismatch runs of the shared trim

filter_trim runs the whole filter with the kit's mismatch models at one seed a sample: the trim search on the CM-to-DM gain at 30 MHz, then the passband DM gain over the CM-to-DM gain at the kept code, and |vb - tap| there. CI runs 40 samples at ss_1v62_m40 (rows filter_rejection, vb_tap_step_trim and filter_trim_gain). The runs below were made outside CI with `signoff sim signoff/itaki.toml filter_trim --corner C --samples 10 -j 2` on the cells of commit fa6719d, which has the drawn core and the cells of the final CI run.

| Seed | tt code | tt rejection (dB) | tt open end | ff code | ff rejection (dB) | ff open end |
|---|---|---|---|---|---|---|
| 1 | 15 | 100.2 | yes | 0 | 108.5 | yes |
| 2 | 12 | 118.9 | | 7 | 132.9 | |
| 3 | 15 | 102.0 | yes | 15 | 99.4 | yes |
| 4 | 14 | 94.9 | | 0 | 95.6 | yes |
| 5 | 15 | 100.9 | yes | 12 | 99.9 | |
| 6 | 15 | 98.3 | yes | 0 | 97.0 | yes |
| 7 | 15 | 98.4 | yes | 11 | 95.8 | |
| 8 | 13 | 95.9 | | 0 | 102.7 | yes |
| 9 | 14 | 97.5 | | 0 | 112.1 | yes |
| 10 | 14 | 107.3 | | 5 | 125.6 | |

|vb - tap| stayed within 1.6 to 9.2 mV at tt and 2.8 to 11.0 mV at ff.

Every sample rejects by 95 dB or more, far above the specification's 50 dB, but half the samples at tt and ff keep an end code with the readings still falling toward it. In the whole filter the four OTAs carry independent mismatch of every kind, not the single width imbalance that ota_trim applies, and one shared code cannot null them all. The OTA-level null (doc/null_budget.md) only sets where the shared readings are least. At ss_1v62_m40 the CI run recorded in the README kept code 0 once, 1 three times, 2 ten times, 3 sixteen times, 4 three times, 8, 9 and 10 four times together, and 15 three times, so 4 of 40 samples kept an end code, which meets the plan's aim of at most 4. Rejection ran from 94.8 dB (median 104 dB) and |vb - tap| stayed within 14.9 mV.

## Reproducing one sample

`make mc VDD=1.62` runs the same 40 samples as CI and writes, for each seed, a netlist that carries that sample's corner, models, seed and temperature (build/mc/seedNN.spice). On the cells of commit 7436354 it gave the CI run's figures again (least rejection 94.84 dB at seed 28, largest |vb - tap| 14.9 mV at seed 3). Seed 7 kept code 3 there, at 101.8 dB. `make trim NETLIST=build/mc/seed07.spice FTONE=30e6` then kept code 3 as well, with 16 readings from 7.98e-6 to 9.44e-6 (101.96 dB down at code 3), in 95 s of wall time on a loaded machine.
