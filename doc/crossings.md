# Crossing runs

The locked corners pair slow transistors with high passives, cold and low supply, and fast transistors with low passives, hot and high supply. `make crossings` runs filter_ac, filter_hd3 and ota_trim at the four crossings the specification's ranges also allow, on the cells of commit 0dfa2f6 with the extracted core. It writes a copy of `signoff/itaki.toml` with these corners into build/crossings and never touches the locked file.

| Crossing | f3db codes 0, 8, 15 (MHz) | hd3 worst (dBc) | best_code | Quadrature sign change | Depth | Least folding margin |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, high passives | 4.17, 4.14, 4.18 | -47.0 | 15 (open end) | none | 8.5 dB | 47.0 mV |
| ff, 125 C, 1.62 V, low passives | 5.98, 5.97, 5.97 | -63.1 | 2 | none | 12.4 dB | -4.9 mV, 16 devices |
| ss, -40 C, 1.62 V, low passives | 5.96, 5.86, 5.74 | -51.2 | 0 | none | 6.5 dB | 23.8 mV |
| ff, 125 C, 1.98 V, high passives | 3.89, 3.84, 3.92 | -57.2 | 15 | 12.5 | 7.0 dB | 57.0 mV |

f-3dB and HD3 hold their rows at every crossing. The trim does not. At the supply crossings the null follows the tail's headroom, as doc/null_budget.md shows. At the passive crossings Cc, a MIM capacitor, follows the cap corner while C_s, now the tail's drain and its wiring, does not, so the null leaves the codes. The rejection still holds 71 to 94 dB there, but best_code misses at three crossings and cc_benefit at the two passive ones (9.5 and 11.4 dB). At ff, 125 C and 1.62 V the NMOS cascodes run 4.9 mV out of saturation in the operating point (3.0 mV before the sinks went to 8/3 um, which lowered the output CM), with f-3dB and HD3 still in their rows. Each miss is listed in `signoff/pending`.
