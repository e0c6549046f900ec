# The in-phase knob in place on the extracted core

The plan asks for at least 80 dB at 1, 10 and 30 MHz after both trims at every corner for the width and the threshold kind, the V_B code's quadrature sign change within two codes over the in-phase range (Q1), the kept in-phase code inside 1 to 14, and a knob that takes no current from the main pair (Q3). These attempts ran spice/inphase.spice (or a copy of it with the sizes named) in place on the common source of the extracted `ota` core with `python3 -m itaki.knob`, every pair of codes at 1, 3, 10, 30 and 100 MHz, on the parameters and cells that `signoff sim signoff/itaki.toml model --corner C` wrote from the working tree of this change (cells of commit d82509c). "Width" is side p 1 % wider (`--case p`), "threshold" is +2 mV in series with the inp gates (`--case plus`). The figures are read at the codes of the two-step search on each grid (`--report`). They were scratch runs, not sign-off runs. Attempts 1 to 4 ran in an earlier session of this change on the same cells; their run folders did not survive, and their figures are those recorded then. Attempts 5 to 11 ran on 2026-12-24 and 2026-12-25 from copies of the working tree that differ only in spice/inphase.spice.

## Attempt 1: the first cut beside the landed core

Sense finger 2/1 um, mirror units 0.42/0.5 um, sinks 0.42/6.3 um, capacitors of 2.4, 3.4, 4.8 and 6.8 um square (about 7.6 fF a code), R_c kept, Cc x1.0, no change to the tail.

| Corner | Width: dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 | 90.2, 77.7, 70.6 | 76.9, 72.3, 68.4 |
| ss_1v62_m40 | 85.5, 76.2, 70.7 | 76.6, 69.7, 66.3 |
| ff_1v98_125 | 86.8, 78.1, 70.7 | 90.1, 81.2, 73.9 |

The knob's conductance at 1 MHz, V_B code 8, was +1.7, -19.6 and -38.4 uS at in-phase codes 0, 8 and 15 at tt (ss +3.7, -12.5, -26.9; ff -0.2, -24.0, -45.0). The 1 MHz null holds, and the figures fall by 15 to 20 dB by 30 MHz: R_c's in-phase part grows with frequency. The V_B sign change lay outside the codes at every corner. `--dc` at tt: the knob's net DC current out of cs +0.07 to -0.70 uA, supply +5.1 uA at code 15 against code 0.

## Attempt 2: R_c shorted (`--short-rc`)

| Corner | Width | Threshold |
|---|---|---|
| tt_1v80_27 | 90.2, 77.2, 71.0 | 78.0, 72.2, 67.7 |
| ss_1v62_m40 | 85.5, 75.2, 71.1 | 76.6, 68.8, 65.8 |
| ff_1v98_125 | 86.9, 78.0, 70.9 | 90.1, 81.0, 74.0 |

Almost no change: the tail's gate pole in the band moves the in-phase null between 1 and 30 MHz (R5.5), and the V_B sign change stays outside the codes.

## Attempt 3: the tail's gate held by an ideal 1 nF to vdd, Cc x1.6 (`--bt-cap 1e-9 --cc-scale 1.6`), tt only

Width: codes 3 and 3, 108.7, 117.2 and 93.8 dB. Threshold: codes 9 and 4, 83.7, 82.6 and 79.1 dB. The V_B sign change moved from 7.5 to 0.7 over in-phase codes 0 to 8 (width) and from 9.1 to 0.2 (threshold). A check of R5.5, not a design.

## Attempt 4: 300 kOhm between the tail's diode and the fingers' gates (`--bt-res 3e5 --cc-scale 1.6`)

| Corner | Width: codes, dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 | 4, 6: 100.7, 98.9, 90.7 | 11, 5: 90.4, 88.6, 84.4 |
| ss_1v62_m40 | 12, 14: 87.7, 87.3, 82.8 | 15, 15: 82.6, 82.6, 80.0 |
| ff_1v98_125 | 2, 1: 92.9, 93.6, 95.2 | 8, 0: 93.8, 93.9, 95.8 |

Every figure is 80 dB or more. The sign change moved from 12.3 to 0.1 (width) and 14.5 to 1.6 (threshold) over in-phase codes 0 to 15 at tt, about 0.8 code a step against the two codes allowed over the whole range (Q1); at ss it lay above 15 and at ff below 0. The threshold kind at ss kept in-phase code 15, the end of the range.

## Attempt 5: sense finger 2.6/1 um, capacitors 3.27, 4.63, 6.53 and 9.25 um, Cc x1.9 (`--short-rc --cc-scale 1.9 --bt-res 3e5`)

The wider finger brings ss's code 15 to -34 uS (tt -49, ff -57 uS at 1 MHz); the capacitors give 17 fF a code.

| Corner | Width: codes, dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 | 3, 0: 94.4, 92.0, 84.1 | 9, 4: 88.4, 86.3, 81.8 |
| ss_1v62_m40 | 10, 15: 86.3, 85.7, 81.2 | 13, 15: 84.0, 83.5, 78.9 |
| ff_1v98_125 | 2, 0: 87.3, 86.7, 84.0 | 6, 0: 99.3, 93.6, 86.2 |

The sign change at tt moved from 7.2 to 0.3 over in-phase codes 0 to 11 (width) and from 9.4 to 0.7 over 0 to 15 (threshold), about 0.5 code a step, and the MSB alone moved it by 2.6 codes. None inside the codes at ss or ff. The threshold kind at ss read 78.9 dB at 30 MHz, under 80. `--dc` showed the sinks, sized for the 2 um finger, leaving up to 2.0 uA (tt), 0.9 uA (ss) and 2.8 uA (ff) of net DC current into cs at code 15. At tt, 125 C, 1.62 V (model bench with `--at temp=-40,125 --at vdd=1.62,1.98`, then the knob with `--vdd 1.62 --temp 125`): width codes 2 and 1, 83.5, 85.3 and 95.1 dB; threshold 9 and 1, 92.2, 90.7 and 86.8 dB; with the 27 C codes kept (`--codes 3,0` and `--codes 9,4`) 78.5, 79.5 and 83.4 dB and 100.2, 92.4 and 85.5 dB.

## Attempt 6: capacitors 3.58, 5.07, 7.15 and 10.13 um (21 fF a code), tt only

Width: codes 3 and 0, 94.0, 87.3 and 79.6 dB. Threshold: codes 9 and 3, 85.4, 82.9 and 78.1 dB. The sign change held within 0.1 code a step over the two low bits (width 1.6, 1.7, 1.7, 1.8 at in-phase codes 0 to 3) but fell 0.6 code at bit 2 and 2.5 codes at bit 3, whose units carry -4.1 uS a unit at 30 MHz against -3.3 uS at 1 MHz. The larger capacitance at in-phase code 0 (455 fF of knob at cs) pulled the sign change down to 1.6, so the V_B code ran to 0 and 3 and the 30 MHz figures fell under 80 dB: Cc x1.9 no longer centres it.

## Attempt 7: attempt 6 with the sinks at 0.42/4.75 um

| Corner | Width: codes, dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 | 3, 0: 94.0, 87.3, 79.7 | 9, 3: 85.7, 83.1, 78.3 |
| ss_1v62_m40 | 10, 12: 91.1, 89.9, 81.9 | 13, 15: 84.4, 84.3, 79.8 |
| ff_1v98_125 | 2, 0: 87.2, 83.6, 77.5 | 6, 0: 100.3, 89.2, 81.3 |

The sinks now take a tenth of the 2.6 um finger's current a unit, and `--dc` gives a net DC current out of cs of -0.46 to +0.11 uA at tt, -0.11 to +0.31 uA at ss and -0.39 to +0.15 uA at ff over in-phase and V_B codes 0, 8 and 15 (run with attempt 5's capacitors, which carry no DC). The AC figures are attempt 6's within 0.5 dB at tt. The sign change at tt: width 1.6, 1.7, 1.8, 1.8, 1.3, 1.4, 1.4, 1.6 over in-phase codes 0 to 7 and none past 7; threshold 4.3 to 3.8 over 0 to 7 and 1.3 to 0.8 over 8 to 15. None inside the codes at ss or ff.

## Attempt 8: attempt 7 with Cc x2.2 at tt and ss, x1.4 at ff

| Corner | Width: codes, dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 (x2.2) | 3, 4: 93.0, 90.0, 81.3 | 9, 8: 93.6, 95.5, 96.4 |
| ss_1v62_m40 (x2.2) | 10, 15: 86.9, 81.1, 75.0 | 13, 15: 85.4, 75.7, 69.5 |
| ff_1v98_125 (x1.4) | 2, 0: 86.8, 77.0, 69.0 | 6, 0: 97.5, 81.3, 72.9 |

A larger Cc raises the sign-change code: at tt it now runs from 13.9 to 5.5 (width) over in-phase codes 0 to 15, with 0.27 code a step over the low bits and 1.2 and 4.1 codes at bits 2 and 3. At ss the larger Cc pushed the null further above 15, and at ff the smaller one further below 0, so ss needs a smaller Cc than tt and ff a larger one: the corner spread of the V_B null, not the knob's range, is what the next attempt must remove.

## Attempt 9: each capacitor's switch as wide as its capacitor is large (0.84, 1.68, 3.36 and 6.72 um), Cc x1.9

| Corner | Width: codes, dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 | 3, 0: 94.1, 88.2, 82.0 | 9, 2: 83.3, 81.9, 78.4 |
| ss_1v62_m40 | 10, 12: 91.0, 91.2, 85.4 | 13, 15: 84.3, 84.8, 81.3 |
| ff_1v98_125 | 2, 0: 87.3, 83.2, 76.9 | 6, 0: 100.4, 88.8, 81.0 |

Attempts 6 and 7 had left bit 3's step at -7.4 uS at 30 MHz against -3.2 uS at 1 MHz. With the switches scaled every step at 30 MHz is -3.09 to -3.45 uS, and code 0 reads +5.2 uS at 30 MHz against +12.6 uS (doc/failures/knob_switch_resistance.md). The sign change at tt now rises 0.12 code a step (threshold, 0.0 to 0.6 over in-phase codes 10 to 15) and the width kind's lies below 0: the capacitors slightly overshoot at Cc x1.9, and the smaller conductance at code 0 has moved the whole null down.

## Attempt 10: attempt 9 with the capacitors at 3.2, 4.53, 6.39 and 9.06 um (17 fF a code), and each corner its own Cc as a probe

Cc x2.2 at tt, x1.6 at ss and x2.4 at ff, chosen from attempts 7 to 9 to put each corner's V_B null inside the codes. This is a probe of what one Cc would need at each corner, not a design.

| Corner | Width: codes, dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 (x2.2) | 3, 11: 95.6, 95.0, 91.9 | 9, 11: 85.6, 86.2, 90.1 |
| ss_1v62_m40 (x1.6) | 10, 5: 91.6, 95.7, 94.7 | 13, 5: 92.5, 97.5, 89.9 |
| ff_1v98_125 (x2.4) | 2, 10: 101.1, 104.2, 112.0 | 6, 8: 104.3, 103.9, 99.4 |

Every figure is 85.6 dB or more. The sign change moved 9.8 and 8.5 codes at tt and 11.1 and 9.6 codes at ff over the in-phase range (width and threshold): 17 fF a code is too little for Cc x2.2 and x2.4. At ss (x1.6) the width kind's held within 0.9 code (5.5 to 6.4) and the threshold kind's moved 8.7 codes.

## Attempt 11: attempt 9's cell (as committed) with each corner's own Cc as a probe

| Corner | Width: codes, dB at 1, 10, 30 MHz | Threshold |
|---|---|---|
| tt_1v80_27 (x2.2) | 3, 4: 93.1, 92.9, 91.5 | 9, 7: 101.0, 102.0, 101.0 |
| ss_1v62_m40 (x1.6) | 10, 3: 87.3, 89.5, 112.7 | 13, 4: 93.4, 99.0, 90.8 |
| ff_1v98_125 (x2.4) | 2, 4: 94.5, 95.6, 99.1 | 6, 3: 107.2, 106.2, 98.6 |

Every figure is 87.3 dB or more, and half a step off the kept in-phase code the 1 MHz figure is 86.5 dB or more. The sign change over in-phase codes 0 to 15: tt 6.8 to 4.9 (width) and 8.9 to 6.0 (threshold), ff 3.8 to 0.4 and 6.5 to 3.4, ss below 0 to 6.4 and 1.2 to 5.9, against the 2 codes of vb_null_shift. The capacitors suit Cc x2.2; at x1.6 they overshoot and at x2.4 they fall short.

## Best figures

The least of the 1, 10 and 30 MHz figures at the kept codes, against the plan's 80 dB. "One Cc" takes the attempts that ran the same Cc at all three corners (1 to 7 and 9), which a design must; "own Cc" takes attempts 10 and 11, which gave each corner its own Cc as a probe:

| Corner | Width, one Cc | Threshold, one Cc | Width, own Cc | Threshold, own Cc |
|---|---|---|---|---|
| tt_1v80_27 | 90.7 (attempt 4) | 84.4 (attempt 4) | 91.5 (attempt 11) | 101.0 (attempt 11) |
| ss_1v62_m40 | 85.4 (attempt 9) | 81.3 (attempt 9) | 87.3 (attempt 11) | 90.8 (attempt 11) |
| ff_1v98_125 | 92.9 (attempt 4) | 93.8 (attempt 4) | 94.5 (attempt 11) | 98.6 (attempt 11) |

The one-Cc figures come from two attempts with different cells and Cc (x1.6 for attempt 4, x1.9 for attempt 9); no single run meets 80 dB everywhere with a cell whose range covers every corner, and attempt 4's threshold kind at ss sat on its end code. The committed cell (attempt 11's) meets every figure, and Q1 at tt for the width kind, once each corner has its own Cc. The corner spread of Cc (x1.6 to x2.4, about 30 V_B codes) is what is left, with Q1 at the other corners.
