# f-3dB moves with the trim code

The body bias changes the pairs' gm, and f-3dB with it. On the landed filter, f-3dB ran from -7 % (code 0) to +5 % (code 15) of its code-8 value at tt. At ss codes 0 to 2 gave 3.39 to 3.46 MHz, and at ff codes 12 to 15 gave 6.54 to 6.69 MHz, outside the 3.5 to 6.5 MHz row at codes the trim keeps.

Cause: the bias core's gm device has its body at its source, so it does not see the body bias. A reference that does would need a well above vdd at the reverse codes. Centring alone cannot help either, because ff at code 15 over ss at code 0 is 1.98, against the window's 1.86.

Fix: the four OTAs now take their current from their own reference in `bias`, which the selected code scales. The branches are sized by W/L for +12 % (code 0) to -7 % (code 15) of I0; at L = 12 um they deliver about 0.64 of that ratio, which the sizing allows for. The weights were set from f-3dB at every code at the three corners (doc/attempts/f3db_code.md). filter_ac now judges codes 0 and 15 as own rows. `signoff sim signoff/itaki.toml filter_ac` on the schematic cells of commit f655239 gave the following. The CI run recorded in the README, on the extracted core, gave 3.74, 3.64 and 3.56 MHz at ss and 6.17, 6.20 and 6.35 MHz at ff for codes 0, 8 and 15.

| Corner | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| tt_1v80_27 | 5.02 MHz | 4.96 MHz | 4.98 MHz |
| ss_1v62_m40 | 3.77 MHz | 3.67 MHz | 3.59 MHz |
| ff_1v98_125 | 6.23 MHz | 6.25 MHz | 6.39 MHz |
