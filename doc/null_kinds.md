# The null for width and threshold imbalance, over temperature

The trim sets one quantity, the pairs' body effect eta, through the V_B code. The CM-to-DM current of an imbalanced pair has two parts, so one code can null both only when the design has already set the other condition. This note works out which condition that is, why it differs between a width and a threshold imbalance, and why it moves with temperature. The figures come from the model bench (`signoff sim signoff/itaki.toml model`), which now reads the pair's parameters with the 1 % width imbalance on either side and with 2 mV in series with the inp gates of either sign (doc/model.md), on the extracted core of commit 307c401.

## Two conditions, one knob

With the gates driven in common mode, a side's current changes by gm (v_g - v_s) - (gmb + gds) v_s. An imbalance between the sides, of any kind, gives a differential current

    i_dm = dgm v_g - (dgm + dgmb + dgds) v_s

which vanishes when the common source follows the gates as v_s / v_g = 1 / (1 + eta_k), with

    eta_k = (dgmb + dgds) / dgm

the effective body-effect ratio of that kind of imbalance. The ratio v_s / v_g is set by the pair's gm, the Cc branches, the tail and C_s. It is real, and equal to 1 / (1 + eta_k), only when C_s over the quadrature part of Cc (with the pair's own gate charge) equals eta_k, and when eta itself takes the value that the trim code gives. The second condition is the one the code sets. The first is a ratio of capacitances, fixed by the design.

When the two kinds of imbalance have the same eta_k, one design serves both. They do not:

| Point (tt, code 8) | eta = (gmb + gds) / gm | eta_k, width | eta_k, threshold |
|---|---|---|---|
| -40 C, 1.8 V | 0.229 | 0.214 (0.934 eta) | 0.192 (0.837 eta) |
| 27 C, 1.8 V | 0.225 | 0.217 (0.964 eta) | 0.186 (0.828 eta) |
| 125 C, 1.8 V | 0.222 | 0.226 (1.020 eta) | 0.190 (0.856 eta) |

A threshold step moves current from one side to the other, and in this kit's pfet_01v8_lvt the body transconductance follows a current step less than gm does (dgmb / dgm is 0.86 of gmb / gm at the pair's bias). A 1 % width step in the kit's model also moves the threshold of the wider side by 0.1 mV (the narrow-width term) and scales gds by more than gm. The two kinds then need C_s / C_i to differ by 14 %, and the trim, which moves the current along one line in the complex plane, leaves the other kind's part as an in-phase offset from that line.

The design sets the capacitance ratio for the width imbalance, because the specification's rows use it. With that ratio the width null is 21.6 dB deep at tt, 27 C, and the threshold case's in-phase part is 6.4e-8 A/V at every code against a quadrature slope of 1.9e-9 A/V a code, so its 16 readings span 2.7 dB. The quadrature parts of the two kinds still change sign within 2.5 codes of each other at every point run (11.1 and 11.8 at tt, 5.3 and 5.3 at ss, 5.7 and 8.2 at ff), so the codes are close while the threshold null is shallow.

## What moves with temperature

Run at 125 C and -40 C, the model names the moving term. At tt, code 12, exchanging the pair's gm and gmb at 125 C for their 27 C values brings the in-phase part from 2.1e-8 back to 2.2e-9 A/V, while exchanging any other group (the charges, the junctions, R_c, the folding loads, the tail) moves it by under 10 %. What changes with gm and gmb is eta_k of the width imbalance, from 0.934 eta at -40 C to 1.020 eta at 125 C in the table above, against a capacitance ratio that stays put. The threshold kind's eta_k moves by 3 % over the same range. The resistor's temperature coefficient is not the cause: holding R_c and gm at their 27 C values in the model leaves the 125 C depth at 10.2 dB with the code still at 15.

## What would be needed

The residual that the code cannot reach is a fraction (eta_k,width - eta_k,threshold) / eta of the pair's dgm, 14 % of it, against a trim that moves eta by about 1.6 % a code. The scratch runs in doc/attempts/null_kinds.md tried the capacitance ratio, R_c and Cc in the model, a second trim on R_c in the model, and the pair's inversion level and length on transistors. The gap between the two kinds' eta_k stayed between 0.020 and 0.044 from weak to strong inversion and for L from 0.5 to 2 um, so no sizing of the pair removes it. Both kinds reach 10 dB of depth only with a second trim that sets the capacitance ratio (for example a switched part of C_s), or with a trim whose 16 codes span about twice the present eta range with the capacitance ratio set between the two kinds. Neither is built. The own rows that judge the threshold case and the width null away from the trim temperature stay in `signoff/pending` with their best figures.
