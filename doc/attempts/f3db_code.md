# Flattening f-3dB over the trim codes

The OTA reference in `bias` carries I0 times a weight for each code. These were scratch runs of a filter AC testbench (the macro with all cells as transistors, reset released, codes stepped by alter on the trim sources, f-3dB read from `ac dec 40`) at tt_1v80_27, ss_1v62_m40 and ff_1v98_125 with the kit's continuous models, on the cells of this change before the Cc resistor and the tail resize. They were not sign-off runs.

## Starting point

With I0 at every code, f-3dB moved with the body bias:

| Code | 0 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|
| tt (MHz) | 4.620 | 4.791 | 4.967 | 5.123 | 5.212 |
| ss (MHz) | 3.385 | 3.540 | 3.642 | 3.696 | 3.720 |
| ff (MHz) | 5.881 | 6.041 | 6.277 | 6.537 | 6.689 |

## Attempt 1: one device per code for the whole reference

Each code's branch was a single NMOS of W = 8 w um (L = 3) against the core's 2/3 um units. With every weight at 1.1 as a check, f-3dB rose 16 % at tt and 25 % at ss, so a single wide device does not copy the 2/3 um units closely enough to set the whole current. We dropped it.

## Attempt 2: I0 from unit devices plus a small per-code branch

The reference keeps four 2/3 um units (I0). The selected code adds an NMOS branch (forward codes) or removes current through a PMOS branch (reverse codes), both at L = 12, sized from the weights that would flatten f-3dB at tt (1.075 at code 0 to 0.953 at code 15). f-3dB then ran 4.86 to 5.07 MHz at tt, 3.60 to 3.65 MHz at ss and 6.09 to 6.52 MHz at ff, so the branches did about 0.64 of the intended correction, and ff at code 15 was over 6.5 MHz.

## Attempt 3: the same branches, 1.55 times larger (kept)

| Code | 0 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|
| tt (MHz) | 5.015 | 4.978 | 4.967 | 4.979 | 4.997 |
| ss (MHz) | 3.744 | 3.706 | 3.642 | 3.583 | 3.559 |
| ff (MHz) | 6.211 | 6.205 | 6.265 | 6.374 | 6.439 |

Every code is inside the row at every corner. The tightest are ss and ff at code 15 (1.7 % and 0.9 % from the limits), because one weight per code must serve both ss, whose reverse steps are 20 mV, and ff, whose reverse steps are 65 mV. With the final cells and the extracted core, the CI run recorded in the README gave 3.56 MHz (ss) and 6.35 MHz (ff) at code 15.
