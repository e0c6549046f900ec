# Model agreement at the kept code

The model_agreement row (code 8, tt, at most 3 dB) is met in every attempt below. The plan also aims for 3 dB at the code the trim keeps, at every corner and with either side wide, and for the model's null within one code of the transistors'. The null code agrees within one code in every attempt. The 3 dB aim at the kept code is missed on the n side at ff_1v98_125, where the transistors' null is 105 dB deep, by 0.3 dB in the latest attempt.

Each attempt is a run of the model bench (`signoff sim signoff/itaki.toml model --corner C`) on the extracted core at each corner. Errors are model less transistors, in dB.

| Attempt | What changed | Code 8 at tt | Kept code: tt p, n | ss p, n | ff p, n | Run |
|---|---|---|---|---|---|---|
| 1 | Drains at AC ground, as in the paper | 0.90 | 0.54, -1.65 | -2.51, 0.39 | -0.18, -3.95 | working tree of 7a28408 with the first model |
| 2 | Each drain loaded by its folding node, g_f + s C_f from a 0 V probe, and the pair's drain column of charge derivatives | 0.75 | 0.61, -1.57 | -1.87, 0.28 | -0.75, -4.52 | commit ddcf8e6: tt in `.ci/run`, ss and ff by `signoff sim` |
| 3 | Attempt 2's model on the extracted core with the two bt-to-output capacitors set equal (0.566 fF each), at ff_1v98_125 only | | | | -2.44, -3.03 | scratch run of benches/model.py on an edited copy of the netlist of attempt 2's ff run |
| 4 | Attempt 2's model on the core redrawn for the 8/3 um ib devices (doc/failures/noise_tt.md), where bt couples to outp 0.518 fF and to outn 0.365 fF | 0.34 | 0.39, -0.85 | -1.58, -0.70 | -1.58, -3.30 | commit 0dfa2f6, `signoff sim` at each corner |

Attempt 2 is the model in the project, and attempt 4 is the same model on the core as it now stands. Attempt 1 has the smaller worst case at the kept code (3.95 dB against 4.52 dB), but attempt 2 is closer at code 8, where the row is judged, and at three of the six kept codes, and it holds the folding node, which carries the pair's drain charge.

## Analysis

The transistors differ between the two sides by a part that does not depend on the imbalance. Half the sum of the two sides' outputs is 4.8e-10 A/V at tt and 4.3e-10 A/V at ff, almost all in quadrature and nearly the same at every code. The schematic OTA has none of it (3e-19 A/V). The extracted core couples the tail gate bt to outp with 0.745 fF and to outn with 0.388 fF, and these capacitors feed the outputs directly, outside the pair's network. Attempt 3 shows that this part is the cause of the spread: with the two capacitors equal the residual falls to 4.6e-11 A/V, and the two sides' errors at ff come within 0.6 dB of each other.

Near a 105 dB null the imbalance current is 1.0e-9 A/V, so a residual of 4.3e-10 A/V moves one side's reading by about 3 dB up and the other's by about 3 dB down. The pair model cannot hold a coupling that bypasses the pair, and after attempt 3 the remaining error at the ff null is still 2.4 to 3.0 dB. The redrawn core of attempt 4 has a smaller bt asymmetry (0.15 fF), its residual falls to 1.9e-10 A/V at tt and ff, and the worst kept-code error to 3.3 dB. The aim is left open with that figure in `signoff/pending`. Making the lower rows of the drawing symmetric for bt and vcn against the outputs would remove the residual from the transistors themselves.
