# f-3dB over temperature and supply

The rows f3db_temp, f3db_code0_temp and f3db_code15_temp judge the specification's 3.5 to 6.5 MHz window at -40 and 125 C with 1.62 and 1.98 V at each process corner. Every figure below is `signoff sim signoff/itaki.toml filter_ac --corner C` (extracted OTA, schematic bias, V_B generator and decoder) on a work tree of the sources named in each attempt. The table gives code 8, code 0 and code 15 in MHz, at the two corners that bound the window; tt lies inside it in every run.

## Starting point (sources of commit 5951ed0)

| Point | ss c8 / c0 / c15 | ff c8 / c0 / c15 |
|---|---|---|
| -40 C, 1.62 V | 3.733 / 3.831 / 3.656 | 6.377 / 6.396 / 6.363 |
| -40 C, 1.98 V | 4.149 / 4.179 / 4.185 | 6.847 / 6.758 / 7.067 |
| 125 C, 1.62 V | 3.680 / 3.813 / 3.623 | 5.972 / 5.989 / 5.985 |
| 125 C, 1.98 V | 3.866 / 3.967 / 3.875 | 6.251 / 6.214 / 6.402 |

The span is 3.623 to 7.067 MHz, a ratio of 1.95 against the window's 1.857. An operating-point probe on the schematic OTA at each point (G1's tail current and the bias block's branch currents at 1.62 and 1.98 V) split the tail current's rise between the two supplies:

| Part | ss -40 C | tt -40 C | ff -40 C | ss 125 C |
|---|---|---|---|---|
| bias core (the wide device's current) | +6.6 % | +3.9 % | +3.3 % | +2.2 % |
| OTA reference and its output mirror, into ib | +3.5 % | +3.2 % | +2.9 % | +2.2 % |
| OTA: NMOS on ib whose drain is the tail's diode (bt) | +2.7 % | +2.6 % | +2.6 % | +1.5 % |
| OTA: tail against its diode | +0.9 % | +0.6 % | +0.6 % | +0.5 % |
| G1's tail current in all | +14.0 % | +10.6 % | +9.4 % | +6.5 % |

G1's pair gm rose 10.5 %, 8.1 %, 7.3 % and 4.8 %. The core's gm-side NMOS sink sat at vdd less two PMOS Vsg, 0.17 V at ss -40 C and 1.62 V against its Vdsat of 0.115 V, and 0.51 V at 1.98 V, while its diode-connected partner sat at 0.75 V. With the bias block on its own fixed 1.62 V rail (a scratch run on the schematic OTA), ff at -40 C, 1.98 V still read 6.65 MHz at code 8 and 6.86 MHz at code 15: the OTA's own mirrors and the V_B string, whose upper taps step by (vdd - V_R)/14, leave about 3 % at code 8 and 7 % at code 15 over the supply range.

## Attempt 1: low-voltage cascodes on every mirror of the bias

NMOS cascodes on vnc under the core's two sides, the OTA reference's I0 sink and the pmirror sink, with ngate taken from the top of the wide side's cascode; the gm side became a plain diode over its NMOS cascode, and the wide device's PMOS cascode took its gate from its own I0/4 replica branch (vpc). The OTA reference's diode and the four ib outputs got PMOS low-voltage cascodes on vpo. vnc's diode was sized 1/3, 1/10, 1/20 and 1/40 (W/L): at 1/3 the unit sinks ran below Vdsat (0.113 V against 0.127 V at ss -40 C), at 1/20 the gm side's cascode left saturation at ff 125 C and 1.98 V, and 1/40 gave no f-3dB figure; 1/10 leaves the sinks 0.13 V (ss -40 C) to 0.27 V (ff 125 C) above Vdsat. With 1/10, ib moved 1.2 % (ss -40 C) and 0.8 % (ff) over the supply range instead of 10.3 % and 6.2 %.

| Point | ss c8 / c0 / c15 | ff c8 / c0 / c15 |
|---|---|---|
| -40 C, 1.62 V | 3.922 / 4.033 / 3.837 | 6.441 / 6.484 / 6.422 |
| -40 C, 1.98 V | 4.100 / 4.162 / 4.131 | 6.685 / 6.640 / 6.894 |
| 125 C, 1.62 V | 3.650 / 3.795 / 3.589 | 5.895 / 5.938 / 5.901 |
| 125 C, 1.98 V | 3.745 / 3.864 / 3.748 | 6.066 / 6.075 / 6.201 |

Span 3.589 to 6.894 MHz, ratio 1.92: the supply part halved at code 8, but the slow corner's starved cold point rose with it, and f-3dB now falls 7 to 8.5 % from -40 to 125 C at both corners (code 8, 1.62 V), close to the resistor's own +9 % over that range.

## Attempt 2: attempt 1 with the resistor raised to recentre

Both res_high_po halves from 24.5 to 25.7 um (12.4 k at tt).

| Point | ss c8 / c0 / c15 | ff c8 / c0 / c15 |
|---|---|---|
| -40 C, 1.62 V | 3.753 / 3.868 / 3.673 | 6.160 / 6.208 / 6.144 |
| -40 C, 1.98 V | 3.925 / 3.993 / 3.953 | 6.395 / 6.360 / 6.598 |
| 125 C, 1.62 V | 3.494 / 3.640 / 3.435 | 5.658 / 5.737 / 5.660 |
| 125 C, 1.98 V | 3.585 / 3.707 / 3.587 | 5.818 / 5.856 / 5.945 |

Both ends now miss (3.435 and 6.598 MHz): no centre fits a ratio of 1.92.

## Attempt 3: attempt 1 with the resistor in res_xhigh_po

The kit's res_xhigh_po moves under 0.2 % from -40 to 125 C in these models, against +9 % for res_high_po, so a core resistor of res_xhigh_po takes the temperature slope out of 1/R. One res_xhigh_po of 1.41 x 8.34 um (12.35 k at tt):

| Point | ss c8 / c0 / c15 | ff c8 / c0 / c15 |
|---|---|---|
| -40 C, 1.62 V | 3.602 / 3.720 / 3.524 | 6.079 / 6.128 / 6.065 |
| -40 C, 1.98 V | 3.768 / 3.842 / 3.794 | 6.313 / 6.280 / 6.512 |
| 125 C, 1.62 V | 3.646 / 3.790 / 3.585 | 6.038 / 6.050 / 6.049 |
| 125 C, 1.98 V | 3.740 / 7.917 (false point) / 3.744 | 6.218 / 6.202 / 6.361 |

Span 3.524 to 6.512 MHz, ratio 1.848, inside the window's 1.857 but with both ends at code 15 and -40 C: the fast one at 1.98 V, where the upper V_B taps sit furthest from V_R, and the slow one at 1.62 V. At ss, 125 C, 1.98 V, code 0 the operating point came out with degen at 174 V and ngate at 10.5 V: res_xhigh_po's voltage-coefficient term lets its current level off at large voltage, so Newton can settle on a state no supply can reach. The same deck with an ideal 12.35 k resistor solved normally. A mix of 9.9 k res_xhigh_po and 2.5 k res_high_po gave nearly the same span (3.545 to 6.512 MHz) and the same kind of false point at ss, 125 C, 1.62 V, code 8.

With the resistor at 8.38 um to centre the span, a whole `signoff run signoff/itaki.toml` on the work tree found the cascoded core dead after a supply ramp: startup 1020 us at tt, function -109 dB at tt and -134 dB at ss, every tap near 0 V in fbb at tt. The wide device's PMOS cascode takes its gate from vpc, a stack of two PMOS diodes over a unit sink on ngate. With the core off that sink carries nothing, vpc sits near vdd and the cascode stays off however far the start-up pulls pgate down. A second start-up device on vpc, as wide as the first, made startup, function and fbb meet their rows at all three corners (`signoff sim ... startup function fbb`). The schematic filter_ac at tt, -40 C, 1.62 V then found the false state again at code 8 (degen at 172 V, 12.2 MHz).

## Attempt 4: attempt 3 with the start-up device on vpc and a diode from degen to vdd

A 1 um2 p+/n-well diode from degen to vdd, reverse-biased by I0 R (about 0.1 V) in use, makes any state with degen above vdd impossible. It removed the false points of attempt 3 in their own decks. The whole `signoff run signoff/itaki.toml` on the work tree (52 min, stopped by hand as below) gave:

| Point | ss c8 / c0 / c15 | tt c8 / c0 / c15 | ff c8 / c0 / c15 |
|---|---|---|---|
| -40 C, 1.62 V | 3.628 / 3.745 / 3.549 | 4.662 / 4.746 / 4.611 | 6.104 / 6.153 / 6.090 |
| -40 C, 1.98 V | 3.805 / 3.877 / 3.831 | 4.873 / 4.894 / 4.974 | 6.352 / 6.319 / 6.553 |
| 125 C, 1.62 V | 3.686 / 3.830 / 3.625 | 4.588 / 4.713 / 4.549 | 6.061 / 6.067 / 6.073 |
| 125 C, 1.98 V | 7.976 (false point) / 3.914 / 3.801 | 4.699 / 4.792 / 4.754 | 6.254 / 6.232 / 6.399 |

- Every figure sits about 1 % above those of attempt 3's whole run at the same 8.38 um (ss, -40 C, 1.62 V, code 8: 3.585 against 3.628 MHz; ff, -40 C, 1.98 V, code 15: 6.482 against 6.553 MHz). The diode carries no DC current; removing it from the ff, -40 C, 1.98 V deck alone moved code 15 from 6.551 to 6.480 MHz. The bias core's operating point is solved only to ngspice's default tolerance (reltol 1e-3 of node voltages near 1.8 V, against about 0.12 V across the resistor), so I0 and f-3dB move by about 1 % with any change to the netlist. A span that fits the window by 0.3 % at either end does not hold.
- At ss, 125 C, 1.98 V, code 8, the bias solved normally, but the V_B follower sat 270 mV from its tap, with a DC gain of -11.7 dB and the outputs' CM 105 mV low.
- fbb at ss, 125 C, 1.98 V ran 28 minutes of CPU without finishing (the other eight fbb points took about 3 minutes each); the same deck and cells run again by hand finished in 200 s, and with an ideal resistor in place of res_xhigh_po it stalled at the same code step.
- The null at tt moved: best_code 14 (12 in the CI run of commit 8c277af), ota_rejection 93.7 dB (103.4), depth 14.0 dB (21.1) and cc_benefit 28.9 dB (38.3). I0 at tt fell from 11.6 to 10.7 uA, and with it the tail's headroom, on which C_s depends (doc/null_budget.md). That worsens the listed miss best_code_tt_aim, 12 against the aim of 6 to 9, to the edge of the row.
- The other rows held near their recorded figures: noise 135.7, 123.8 and 149.3 uV (132.3, 122.3, 149.4), hd3 -54.9, -47.0 and -64.6 dBc, supply_current 0.878 mA (0.976), cmfb and vb margins within 0.2 degree, startup, function and vb_settle met; depth_temp's least 1.72 dB (1.69), cc_benefit_temp's 10.8 dB (10.7), depth_offset 2.86 dB (2.5), filter_trim_gain 0.05 (0.05). The bias block drew 124 uA at tt against 125 uA.

Attempt 4 worsens a listed miss and leaves a bias whose operating point and transient a bench cannot trust, so it is not in the sources either.

## Scratch run: a longer NMOS on ib under the tail's diode

The OTA's NMOS that feeds the tail's diode (xnbt, drain on bt, which follows vdd) at 16/6 um in place of 8/3 um, on attempt 4's tree. `make layout` drew it and signoff/ota.toml passed (DRC, LVS, extraction; area 11,002 um2 against 10,271). From 1.62 to 1.98 V at ff, -40 C, code 8 rose 3.65 % against 4.06 % without it, and the level rose 6 to 9 %, so the device's channel-length modulation is a small part of the OTA's supply term. Not kept.

## Where it stands

The sources keep the design of commit 5951ed0, whose span is 3.623 to 7.067 MHz. The rows f3db_temp, f3db_code0_temp and f3db_code15_temp stay in signoff/pending. The best span reached, attempt 3's 3.524 to 6.512 MHz (ratio 1.848), shows that taking the supply out of I0 and the temperature out of 1/R is close to enough, but not with a margin that the bias core's solution tolerance leaves. What remains for a next attempt: a temperature-flat core resistor whose model has no false solution, the OTA's own supply term (about 3 % at code 8) and the V_B string's upper taps, which add about 3.5 % at code 15 over the supply range; and the benches' tolerance on the bias core tightened, or a margin over 1.5 % at both ends.
