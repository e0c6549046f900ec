# Crossing runs

The locked corners pair slow transistors with high passives, cold and low supply, and fast transistors with low passives, hot and high supply. `make crossings` runs filter_ac, filter_hd3, ota_trim and ota_offset at the four crossings the specification's ranges also allow, with the extracted core. The figures below are from the run on the sources of commit 7b9977a, whose OTA core is that of commit 0dfa2f6, and the width figures repeat those of the earlier run on 0dfa2f6 to the printed digit. It writes a copy of `signoff/itaki.toml` with these corners into build/crossings and never touches the locked file. The f3db and folding-margin columns, both from filter_ac, were taken again after the bias and filter capacitors changed for f-3dB over temperature and supply (doc/attempts/f3db_supply.md, attempt 5): `signoff sim` of filter_ac alone with the crossing configuration that `make crossings` writes, on the sources of that change. The other columns are still those of the run on 7b9977a; filter_hd3, ota_trim and ota_offset were not run at the crossings on the new bias, whose OTA current at tt is within 1 % of the old.

| Crossing | f3db codes 0, 8, 15 (MHz) | hd3 worst (dBc) | best_code | Quadrature sign change | Depth | Least folding margin |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, high passives | 4.02, 3.97, 4.00 | -47.0 | 15 (open end) | none | 8.5 dB | 47.6 mV |
| ff, 125 C, 1.62 V, low passives | 5.64, 5.61, 5.61 | -63.1 | 2 | none | 12.4 dB | -3.3 mV, 16 devices |
| ss, -40 C, 1.62 V, low passives | 6.29, 6.17, 6.04 | -51.2 | 0 | none | 6.5 dB | 2.2 mV |
| ff, 125 C, 1.98 V, high passives | 3.61, 3.54, 3.61 | -57.2 | 15 | 12.5 | 7.0 dB | 54.4 mV |

f-3dB holds its rows at these four crossings, and HD3 held them in the run on 7b9977a. The same filter_ac run also takes each crossing at -40 and 125 C with 1.62 and 1.98 V, as the rows f3db_temp, f3db_code0_temp and f3db_code15_temp do for the locked corners. There the passive crossings leave the window at two points: fast transistors with high passives at 125 C and 1.62 V read 3.54, 3.44 and 3.44 MHz at codes 0, 8 and 15, and slow transistors with low passives at -40 C and 1.98 V read 6.53 MHz at code 15. Over those points f-3dB spans 3.44 to 6.53 MHz, 1.90 to 1 against the window's 1.86, because the passive crossings add the whole R C spread to the temperature and supply terms, so no centre holds them all; the filter capacitors put the centre of the locked corners' span in the middle of the window. At slow transistors with low passives the NMOS cascodes also leave saturation at 125 C (26 mV at 1.62 V, 8.9 mV at 1.98 V). The trim does not hold either. At the supply crossings the null follows the tail's headroom, as doc/null_budget.md shows. At the passive crossings Cc, a MIM capacitor, follows the cap corner while C_s, now the tail's drain and its wiring, does not, so the null leaves the codes. The rejection still holds 71 to 94 dB there, but best_code misses at three crossings and cc_benefit at the two passive ones (9.5 and 11.4 dB). At ff, 125 C and 1.62 V the NMOS cascodes run 4.9 mV out of saturation in the operating point (3.0 mV before the sinks went to 8/3 um, which lowered the output CM; 3.3 mV with the new bias), with f-3dB and HD3 still in their rows. At ss, -40 C, 1.62 V with low passives the least folding margin fell from 23.8 to 2.2 mV with the new bias, whose current there is no longer starved. Each miss is listed in `signoff/pending`.

## The threshold case

The same run takes ota_offset (2 mV in series with the inp gates, both signs) at the crossings and at -40 and 125 C with 1.62 and 1.98 V for each locked corner's process. Kept code and depth are the worse of the two signs, and the rejection is the OTA's at 30 MHz after the search.

| Point | Kept code | Depth | Rejection |
|---|---|---|---|
| ss, -40 C, 1.98 V, high passives | 14 | 12.6 dB | 85.1 dB |
| ff, 125 C, 1.62 V, low passives | 0 (open end) | 3.6 dB | 76.9 dB |
| ss, -40 C, 1.62 V, low passives | 0 (open end) | 4.0 dB | 63.6 dB |
| ff, 125 C, 1.98 V, high passives | 12 | 5.0 dB | 88.1 dB |
| tt, -40 C, 1.62 V | 4 | 1.0 dB | 67.8 dB |
| tt, -40 C, 1.98 V | 13 | 3.3 dB | 72.0 dB |
| tt, 125 C, 1.62 V | 5 | 0.8 dB | 75.9 dB |
| tt, 125 C, 1.98 V | 10 | 0.9 dB | 78.4 dB |
| ss, -40 C, 1.62 V | 2 | 5.2 dB | 71.9 dB |
| ss, 125 C, 1.62 V | 5 | 3.1 dB | 83.5 dB |
| ss, 125 C, 1.98 V | 11 | 12.9 dB | 95.7 dB |
| ff, -40 C, 1.62 V | 9 | 0.7 dB | 66.0 dB |
| ff, -40 C, 1.98 V | 14 | 1.9 dB | 68.6 dB |
| ff, 125 C, 1.98 V | 0 (open end) | 5.0 dB | 80.3 dB |

The threshold null is shallow almost everywhere, as doc/null_kinds.md explains, and reaches 10 dB only on the slow process at 1.98 V. The rejection holds the specification's 50 dB at every point, with 63.6 dB least at the slow, cold, low-passive crossing. The points ss at -40 C and 1.98 V and ff at 125 C and 1.62 V of the locked corners' processes are the first two crossings, which read the same in both runs, so they are listed once.
