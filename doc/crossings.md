# Crossing runs

The locked corners pair slow transistors with high passives, cold and low supply, and fast transistors with low passives, hot and high supply. `make crossings` runs filter_ac, filter_hd3, ota_trim and ota_offset at the four crossings the specification's ranges also allow, with the extracted core. The figures below are from the run on the sources of commit 7b9977a, whose OTA core is that of commit 0dfa2f6, and the width figures repeat those of the earlier run on 0dfa2f6 to the printed digit. It writes a copy of `signoff/itaki.toml` with these corners into build/crossings and never touches the locked file.

| Crossing | f3db codes 0, 8, 15 (MHz) | hd3 worst (dBc) | best_code | Quadrature sign change | Depth | Least folding margin |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, high passives | 4.17, 4.14, 4.18 | -47.0 | 15 (open end) | none | 8.5 dB | 47.0 mV |
| ff, 125 C, 1.62 V, low passives | 5.98, 5.97, 5.97 | -63.1 | 2 | none | 12.4 dB | -4.9 mV, 16 devices |
| ss, -40 C, 1.62 V, low passives | 5.96, 5.86, 5.74 | -51.2 | 0 | none | 6.5 dB | 23.8 mV |
| ff, 125 C, 1.98 V, high passives | 3.89, 3.84, 3.92 | -57.2 | 15 | 12.5 | 7.0 dB | 57.0 mV |

f-3dB and HD3 hold their rows at these four crossings. They do not take the fast process cold, or at 1.98 V below 125 C, and there f-3dB fails: at ff, -40 C, 1.98 V it reads 6.85, 6.76 and 7.07 MHz at codes 8, 0 and 15 against at most 6.5 MHz (rows f3db_temp, f3db_code0_temp and f3db_code15_temp; doc/failures/f3db_supply.md). The trim does not hold either. At the supply crossings the null follows the tail's headroom, as doc/null_budget.md shows. At the passive crossings Cc, a MIM capacitor, follows the cap corner while C_s, now the tail's drain and its wiring, does not, so the null leaves the codes. The rejection still holds 71 to 94 dB there, but best_code misses at three crossings and cc_benefit at the two passive ones (9.5 and 11.4 dB). At ff, 125 C and 1.62 V the NMOS cascodes run 4.9 mV out of saturation in the operating point (3.0 mV before the sinks went to 8/3 um, which lowered the output CM), with f-3dB and HD3 still in their rows. Each miss is listed in `signoff/pending`.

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
