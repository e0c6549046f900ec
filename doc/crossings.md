# Crossing runs

The locked corners pair slow transistors with high passives, cold and low supply, and fast transistors with low passives, hot and high supply. `make crossings` runs filter_ac, filter_hd3 and ota_trim at the four crossings the specification's ranges also allow, on the cells of commit 7436354 with the extracted core. It writes a copy of `signoff/itaki.toml` with these corners into build/crossings and never touches the locked file.

| Crossing | f3db codes 0, 8, 15 (MHz) | hd3 worst (dBc) | best_code | Quadrature sign change | Depth | Least folding margin |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, high passives | 4.11, 4.07, 4.11 | -46.8 | 15 (open end) | none | 8.5 dB | 45.7 mV |
| ff, 125 C, 1.62 V, low passives | 5.92, 5.90, 5.90 | -63.0 | 2 | none | 12.0 dB | -3.0 mV, 16 devices |
| ss, -40 C, 1.62 V, low passives | 5.82, 5.72, 5.59 | -50.9 | 0 | none | 6.6 dB | 24.1 mV |
| ff, 125 C, 1.98 V, high passives | 3.87, 3.81, 3.89 | -57.2 | 15 | 13.3 | 7.1 dB | 63.6 mV |

f-3dB and HD3 hold their rows at every crossing. The trim does not. At the supply crossings the null follows the tail's headroom, as doc/null_budget.md shows. At the passive crossings Cc, a MIM capacitor, follows the cap corner while C_s, now the tail's drain and its wiring, does not, so the null leaves the codes. The rejection still holds 71 to 93 dB there, but best_code misses at three crossings and cc_benefit at the two passive ones (9.8 and 11.4 dB). At ff, 125 C and 1.62 V the folding devices run 3 mV out of saturation in the operating point, with f-3dB and HD3 still in their rows. Each miss is listed in `signoff/pending`.
