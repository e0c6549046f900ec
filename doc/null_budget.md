# Null budget of the OTA trim

The trim nulls the quadrature part of the CM-to-DM current where the pairs' eta (gmb over gm) matches what the capacitances at cs ask for. Each code sets vb, and with it eta. The table gives eta at code 8, the eta the null needs, the code where the quadrature part changes sign, and the codes to spare below and above it.

These are scratch runs of the ota_trim testbench in a script of our own, on the extracted core of commit 98ac6c9 (`signoff extract signoff/ota.toml ota`) with the real bias, V_B generator and decoder, W +1 % on the inp side, all 16 codes in one run. eta comes from the schematic's pair finger at the same bias. The supply is varied at each corner's process, temperature and passives. Rows marked with an asterisk have no sign change inside the codes, so their null code is extrapolated from a straight-line fit of the quadrature part against eta.

| Corner | Supply | eta at code 8 | eta at the null | Null at code | Codes below | Codes above |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 1.80 V | 0.211 | 0.201 | 10.9 | 10.9 | 4.1 |
| tt_1v80_27 | 1.62 V | 0.215 | 0.223 | 5.6 | 5.6 | 9.4 |
| tt_1v80_27 | 1.98 V | 0.207 | 0.189 | 12.4 | 12.4 | 2.6 |
| ss_1v62_m40 | 1.62 V | 0.232 | 0.241 | 5.3 | 5.3 | 9.7 |
| ss_1v62_m40 | 1.98 V | 0.222 | 0.185 | 18.3 * | 18.3 | -3.3 |
| ff_1v98_125 | 1.98 V | 0.190 | 0.199 | 6.0 | 6.0 | 9.0 |
| ff_1v98_125 | 1.62 V | 0.196 | 0.228 | -5.5 * | -5.5 | 20.5 |

At the three corners the null sits between codes 5 and 11, inside the aim of 2 to 13. The null follows the supply, though, because part of C_s is the tail's drain, whose capacitance grows as its Vsd shrinks. At ss with 1.98 V and at ff with 1.62 V the null falls outside the codes, and the search keeps an end code (15 and 2 there). Those two cases are listed in `signoff/pending`.

## Sensitivity to stray coupling

The same script, with one capacitor added to the extracted core:

| Added | tt | ss | ff |
|---|---|---|---|
| nothing | 12 | 4 | 7 |
| 0.1 fF from inp to fn | 15 | 7 | 15 |
| 0.1 fF from inp to fp | 4 | 2 | 4 |
| 10 fF from cs to vss | 8 | 4 | 5 |

The entries are the kept codes. At 30 MHz, 0.1 fF carries 1.9e-8 A/V, as much as the 1 % width imbalance itself, so one-sided coupling of that size moves the code by 3 to 8 and misses the aim of 2. The drawn halves are exact mirrors and their extracted coupling to the drains agrees to better than 1e-5 fF (`make coupling`), so this only sets how symmetric any later change to the drawing must stay.
