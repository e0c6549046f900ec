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

## What attempts 3 and 4 measured of res_xhigh_po

The temperature flatness that attempts 3 and 4 took from res_xhigh_po belongs to the simulator, not to the part. The kit gives the resistor's body tc1 = -1.47e-3 on the `.model` card of a resistor whose value is an expression of its own voltage, and ngspice drops that card's temperature coefficients (the tool notes say so too). A scratch operating point of one 1.41 x 8.34 um res_xhigh_po at tt reads 10.51, 10.52 and 10.50 k at -40, 27 and 125 C in the combined models that signoff loads, and 13.72, 12.37 and 10.90 k in the kit's older ngspice models, which put the coefficient on the instance. On silicon that resistor would fall about 20 % over the range and f-3dB would rise by as much, so attempts 3 and 4 would not have held even where their figures met.

## Attempt 5: a resistor of short pieces, cascodes on every bias mirror, and 5.8 % more filter capacitance (kept)

Scratch runs first, each with the decks of `signoff sim signoff/itaki.toml filter_ac` and only cells.spice changed, at the eight points of ss and ff (codes 8 / 0 / 15 in MHz in the text):
- The core resistor as eight res_high_po pieces of 0.35 x 0.5 um in series, in place of two of 1.41 x 24.5 um. Each piece's two heads are about half its resistance, and the combined models give the heads no temperature coefficient (the older models give them -0.43e-3/K) against +0.514e-3/K in the body. In circuit R then rises 4.6 % from -40 to 125 C at ss with 1.62 V (12.68 to 13.26 k) against 8.9 % (13.00 to 14.16 k) with the long pieces, and 1/R spreads 1.31 instead of 1.33 between the high and low resistor corners. The span became 3.736 (ss, -40 C, 1.62 V, code 15) to 6.856 MHz (ff, -40 C, 1.98 V, code 15), a ratio of 1.835.
- The bias core's NMOS mirror then set the low end: at ss, -40 C, 1.62 V the gm side's sink (at vdd less two PMOS Vsg, 0.16 V) carried 1.72 uA against 1.835 uA in the wide side's diode (0.75 V), 6.7 % less, which lowers I0 at low supply. Widening every NMOS on ngate 2, 4 or 8 times left the ratio at 1.837, 1.854 and 1.876: the sink's Vds still followed vdd.

What is kept (spice/bias.spice, spice/itaki_core.spice, itaki/sizing.py):
- The resistor of eight short pieces above.
- Every NMOS of the core under a cascode on vnc, so the gm side's sink and the wide side's diode see the same Vds (in the first cut below, 0.249 V each at ss, -40 C, 1.62 V, carrying 1.984 and 1.983 uA). The gm side's PMOS cascode diode is gone; the wide device's PMOS cascode takes its gate from its own replica branch (vpc: half a pair finger and two cascode fingers at I0/4 on a mirror unit), and a second start-up device pulls vpc down while the core is off, as attempt 3 found it must. vnc comes from an I0/4 finger on pgate into a 1/8 NMOS diode.
- A cascode on vnc over the OTA reference's I0 sink and over pmirror's sink, and PMOS low-voltage cascodes (16/0.5 um) on vpo (a 2/3 PMOS diode at I0/4) over the reference's diode and the four ib outputs.
- C1 and C2 raised from 6 and 12 pF to 6.35 and 12.7 pF per side (drawn 4.772 and 11.415 pF per side), which moves f-3dB down 5.5 % to the middle of the span. The bias's I0 and the OTAs' current stay where they were (G1's pair finger gm 46.98 uS at tt against 47.02 uS), because the tt null follows the OTA's current (attempt 4 moved it to code 14 with an I0 8 % lower).

A first cut had vnc's diode at 1/10, vpo's at 1/3 and the PMOS cascodes at 8/0.5 um. Its span was 3.610 to 6.297 MHz, but a probe of the new devices' Vds against their Vdsat found the output cascodes 18 mV into triode at ff, 125 C, 1.62 V and the reference's own cascode 0.3 V into triode there; with the PMOS cascodes at 16/0.5 um and vnc's diode still at 1/10, the wide side's NMOS cascode kept 17 mV over its Vdsat at ff, 125 C, 1.98 V. With the sizes above, an operating-point probe at the eight ends of ss and ff and at tt finds every cascode, sink and mirror device of the core and the reference at least 0.07 V over its Vdsat, with three exceptions. The vpc branch's own sink keeps 33 mV at ss, -40 C, 1.62 V, which only moves vpc. The wide side's PMOS cascode keeps 14 mV at ss, -40 C, 1.62 V; raising vpc by 0.06 V gave it 75 mV but left the wide device 28 mV at ff, 125 C and moved f-3dB there down 4.8 %, since the wide device's Vds sets I0. The reference's own cascode cannot saturate at ff, 125 C, where the lvt threshold is lower than the two overdrives it must hold; the reference's Vsd is then 0.46 V against the outputs' 0.53 to 0.55 V, and the outputs carry 0.8 % (1.62 V) and 1.0 % (1.98 V) more than the reference, which leaves the supply term alone.

`signoff run signoff/itaki.toml` on the work tree of attempt 5 (filter_ac); the CI run of commit 67d5ba9, which carries it, gave the same figures to the printed digit:

| Point | ss c8 / c0 / c15 | tt c8 / c0 / c15 | ff c8 / c0 / c15 |
|---|---|---|---|
| -40 C, 1.62 V | 3.796 / 3.902 / 3.714 | 4.664 / 4.740 / 4.611 | 5.890 / 5.938 / 5.874 |
| -40 C, 1.98 V | 3.967 / 4.023 / 3.997 | 4.852 / 4.865 / 4.953 | 6.110 / 6.077 / 6.304 |
| 125 C, 1.62 V | 3.669 / 3.805 / 3.609 | 4.483 / 4.598 / 4.446 | 5.606 / 5.641 / 5.613 |
| 125 C, 1.98 V | 3.762 / 3.871 / 3.768 | 4.599 / 4.680 / 4.654 | 5.768 / 5.772 / 5.897 |
| locked corner | 3.796 / 3.902 / 3.714 | 4.728 / 4.805 / 4.741 | 5.768 / 5.772 / 5.897 |

The span is 3.609 to 6.304 MHz, a ratio of 1.747, with 3.1 % to spare at the low end and 3.0 % at the high end. The first cut read 3.610 to 6.297 MHz. Between the ends of temperature and between codes, scratch runs of the same decks on the first cut found no figure outside the ends: at ss, 1.62 V, code 15 reads 3.714 MHz at 27 C and 3.666 MHz at 80 C; at ff, 1.98 V, code 15 reads 6.244 at 0 C and 6.261 MHz at -10 C; and all 16 codes at ss, 125 C, 1.62 V (3.803 falling to 3.610 MHz), at ss, -40 C, 1.62 V (3.899 to 3.713 MHz) and at ff, -40 C, 1.98 V (6.067 rising to 6.297 MHz) run monotonically from code 0 to code 15.

Over the supply range, code 8 now rises 3.7 % at ff, -40 C (7.4 % before) and 4.5 % at ss, -40 C (11.1 %); code 15 still rises 7.3 % at ff, -40 C, because the V_B string's upper taps step by (vdd - V_R)/14. A scratch run with the string's top on its own 1.62 V rail at ff, -40 C, 1.98 V read codes 8, 0 and 15 at 6.755, 6.755 and 6.744 MHz instead of 6.847, 6.758 and 7.067 (sources of 5951ed0), so the taps are the whole of code 15's extra; the top follows vdd because the null needs the wider reverse range at high supply (doc/null_budget.md), and it is left so.

The same whole run against the CI run of commit 3c0faea, row by row where a figure moved (the CI run of 67d5ba9 repeated every figure of the work tree's run except cmfb_margin, 81.70 and 81.79 deg at tt and ss after the bench's fix below). At tt every row of the null is unchanged (kept codes 11 and 12, sign changes 10.7 and 11.0, 103.1 dB). At ss_1v62_m40 the OTAs now carry more current, because the old core's starved sink had lowered I0 there (code 8 reads 3.796 MHz with 5.8 % more capacitance against 3.733 MHz before, so gm rose about 7.5 %), and the null follows the tail's headroom (doc/null_budget.md): the kept code went from 4 to 2, the sign changes from 5.2 and 5.5 to 4.6 and 4.8, depth from 15.9 to 12.6 dB, ota_rejection from 91.0 to 84.8 dB, cc_benefit_corners from 29.6 to 23.3 dB, and the threshold case keeps code 1 instead of 2 (69.6 dB against 71.9). At ff_1v98_125 the kept code went from 6 to 7 (103.9 dB against 105.7). Every one of these rows is still met; best_code_offset at ss sits at the row's lower end. HD3 read -56.0, -48.4 and -64.0 dBc (-56.3, -47.6, -64.9), noise 132.6, 119.0 and 151.1 uV (132.3, 122.3, 149.4), the supply current 0.987 mA (0.976), cmfb_margin 81.7, 81.8 and 83.3 deg, and filter_trim_gain 0.025 (0.05): one of the 40 samples at ss gains 6 dB or more from the trim, median 1.3 dB, at most 8.6 dB. The planted fault cmfb_sense_swapped was not caught in this run; doc/failures/cmfb_loop_latch.md has the cause and the bench's fix, after which it reads -97.1, -97.8 and -95.0 deg.

## Where it stands

The sources carry attempt 5. The rows f3db_temp, f3db_code0_temp and f3db_code15_temp are met, with about 3 % to spare at each end, and are no longer in signoff/pending. Attempt 4 put a 1 % move of f-3dB down to the bias core being solved only to ngspice's default tolerance. On attempt 5's decks at tt and at ss, 125 C, 1.62 V, scratch runs with `.options reltol=1e-5 vntol=1e-9 abstol=1e-15` and with `.options reltol=0.05 vntol=1e-2` gave the same f-3dB at codes 8, 0 and 15 to eight digits as the default. The operating point is therefore not held back by the tolerance, and that 1 % had some other cause, which was not found.

What is still open: code 15's extra supply term from the V_B taps (about 3.5 % at ff, -40 C), and the passive crossings (fast transistors with high passives, slow with low) at the ends of temperature and supply, where the whole R C spread adds to the rest and f-3dB reaches 3.44 and 6.53 MHz (doc/crossings.md).
