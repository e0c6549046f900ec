# A null for both kinds of imbalance and every temperature

The own rows depth_offset, best_code_offset, best_code_temp, depth_temp and cc_benefit_temp ask for a null inside codes 1 to 14 and at least 10 dB deep with a 2 mV gate offset and, with the width imbalance, at -40 and 125 C and both supplies. On the core of commit 307c401 they miss at the points listed in `signoff/pending`. doc/null_kinds.md gives the analysis. The attempts below were scratch runs, not sign-off runs. Attempts 1 and 2 solve the model again on the parameter files that `signoff sim signoff/itaki.toml model` wrote at tt_1v80_27 (27 C, and `--at temp=125`) on the working tree of commit 2aa92d9, whose cells are those of 307c401. R_c, Cc and C_s do not move the operating point, so the model can vary them on the same parameters. Attempt 3 ran a pair alone in ngspice.

Depth is the largest of the 16 model readings over the kept one, for the p-wide width case and the +2 mV offset case (the other side and sign agree within 0.2 dB).

## Attempt 1: R_c, Cc and C_s in the model

A grid of R_c at 0 to 4 times its 1.94 k, Cc at 0.6 to 1.4 times its 637 fF and C_s from -40 to +80 fF, each point solved at 27 C and 125 C. The best point by the shallowest of the four figures:

| R_c | Cc | C_s | Width 27 C | Threshold 27 C | Width 125 C | Threshold 125 C |
|---|---|---|---|---|---|---|
| x1.0 | x1.4 | +40 fF | code 15, 5.5 dB | 14, 6.8 dB | 15, 6.1 dB | 12, 8.7 dB |
| x1.0 (as built) | x1.0 | 0 | 12, 21.6 dB | 14, 2.7 dB | 15, 9.8 dB | 10, 0.7 dB |

No point of the grid gives 10 dB for both kinds at both temperatures, and the best one keeps code 15 with the width imbalance, which the locked best_code row forbids. R_c alone (0.5 to 3 times) moves the width null from code 15 to 2 and the threshold null from 15 to 5 without deepening the threshold one past 2.7 dB.

## Attempt 2: a second trim on R_c, and R_c and gm held over temperature, in the model

Searching the 16 codes and nine values of R_c (0.5 to 5 times) together lowers the threshold case's least reading only to 0.85 of the one-knob figure at tt 27 C and 0.81 at 125 C (0.67 at ss, 0.27 at ff). A second trim on R_c does not reach the term, because it moves both parts of v_s / v_g together. Holding R_c and the pair's gm at their 27 C values in the 125 C parameters leaves the width null at code 15 with 10.2 dB of depth, so the resistor's temperature coefficient and the constant-gm bias are not the cause at 125 C either.

## Attempt 3: the pair's inversion level and length, on transistors

Six pfet_01v8_lvt fingers a side with a common source fed by an ideal tail current, the gates at 0.55 V, the drains held at 0.25 V and the body at the source voltage, at tt. The operating point gave gm, gmb and gds of each side at no imbalance, with 2 mV on one side's gates and with W +1 % on one side, and eta_k = (dgmb + dgds) / dgm of each kind:

| Finger W / L, tail | gm / Id | eta | eta_k width | eta_k threshold | Gap |
|---|---|---|---|---|---|
| 4 / 1 um, 5 uA | 15.6 | 0.263 | 0.299 | 0.269 | 0.030 |
| 4 / 1 um, 15 uA | 12.8 | 0.252 | 0.276 | 0.247 | 0.029 |
| 4 / 1 um, 70 uA (as built) | 8.0 | 0.220 | 0.225 | 0.191 | 0.034 |
| 4 / 1 um, 300 uA | 4.5 | 0.172 | 0.161 | 0.132 | 0.029 |
| 16 / 1 um, 70 uA | 12.6 | 0.250 | 0.265 | 0.245 | 0.020 |
| 8 / 2 um, 70 uA | 8.0 | 0.226 | 0.232 | 0.189 | 0.044 |
| 2 / 0.5 um, 70 uA | 7.6 | 0.202 | 0.230 | 0.206 | 0.024 |
| 4 / 1 um, 70 uA, -40 C | 9.3 | 0.219 | 0.214 | 0.187 | 0.026 |
| 4 / 1 um, 70 uA, 125 C | 6.8 | 0.219 | 0.244 | 0.198 | 0.046 |

The gap is what the capacitance ratio would have to absorb, and one code moves eta by about 0.0034. It stays between 0.020 and 0.046 (6 to 14 codes) from weak to strong inversion and for L from 0.5 to 2 um, and it grows at 125 C. No sizing of the pair tried brings the two kinds within the three codes that 10 dB of depth would need. The cells were not changed.

## Best figures

On the extracted core of commit 307c401 (benches ota_trim and ota_offset, `signoff sim` at each corner): depth_offset 2.6, 5.0 and 5.1 dB at tt, ss and ff; best_code_offset 13, 2 and 0. The width null over temperature and supply is in `signoff/pending` from the same runs.

## The trim gain in the filter

filter_trim_gain asks that the kept code beat code 8 by 6 dB in the median of the 40 mismatch samples at ss_1v62_m40. `make mc VDD=1.62` on commit 7b9977a gave 2 of 40 samples at 6 dB or more (a yield of 0.05 against 0.525), a median gain of 1.4 dB and at most 15.4 dB. doc/filter_mismatch.md shows that G1's pair threshold sets the filter's CM-to-DM gain under the kit's mismatch, 27 dB above any other kind, so the trim gain in the filter is the depth of the threshold null in G1. The three attempts above are the attempts on that null, and the row stays in `signoff/pending` with them.
