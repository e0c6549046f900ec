# Trimmed null with no depth

With the landed OTA (Cc straight onto the gates, L = 1.5 um tail, Cs = 150 fF) the 16 ota_trim readings at 30 MHz spanned 1.9 dB at tt, 1.8 dB at ss and 3.7 dB at ff, and the quadrature part of the CM-to-DM transconductance never changed sign. The kept code was wherever the in-phase part happened to be least, and 0.1 fF from one input to one folding node moved the tt code from 13 to 15.

Cause: the floor is not the tail's conductance, as we had assumed. Scratch runs of the ota_trim testbench (real bias, V_B generator and decoder, 1 % width imbalance, outputs held at vcm) showed the following.
- An ideal tail current source left an in-phase part of -1.9e-8 to -0.02e-8 A/V over the codes at tt.
- The same was true with the pair drains tied straight to the held outputs, or vb held by 1 uF.
- A resistor added from cs to AC ground made the in-phase part larger, not smaller.

For a width imbalance, the CM-to-DM current is the imbalance times one side's CM drain current. That current holds the body-effect term, which the code moves, and the wider device's own drain charge, which the code does not reach. The body-effect term passes through the admittance of the cs node, which turns it by 25 to 40 degrees at 30 MHz. The code then moves the reading along a line that passes the origin at a distance about as large as the reading itself.

Fix: a res_high_po of about 2 k in series with each Cc, on the gate side. It gives Cc an in-phase part that turns the body-effect term back into line, so the line now passes close to the origin. Together with the 6 x 48/4 um tail and Cs of 4.5 um (doc/attempts/ota_null.md), `signoff sim signoff/itaki.toml ota_trim` on the schematic cells of commit f655239 gave the following.

| Corner | Kept code | Quadrature sign change | Depth |
|---|---|---|---|
| tt_1v80_27 | 12 | 11.4 | 19.6 dB |
| ss_1v62_m40 | 3 | 4.9 | 14.2 dB |
| ff_1v98_125 | 9 | 8.3 | 23.7 dB |

The rejection after trim is 102, 88 and 107 dB, and the benefit of Cc at tt is 36 dB. The null is tuned at 30 MHz, so at 100 MHz the rejection is 62 to 68 dB. The drawn core adds about 80 fF of wiring on cs, so Cs was then removed and Cc set to 17.7 um; on the extracted core the CI run recorded in the README kept codes 12, 4 and 7 with 21.2, 13.8 and 20.0 dB of depth.
