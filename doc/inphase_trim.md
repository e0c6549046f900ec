# The in-phase trim

The V_B code nulls the quadrature part of each OTA's CM-to-DM current. The in-phase part, which the pair's low-frequency ratio v_s / v_g sets, stays as large at 1 MHz as at 30 MHz, and on the mismatch of real parts it is the floor (the design review of the architecture, section "Review of the null work", R5.1 and R5.2). The in-phase trim adds a second code and a knob for it: a conductance at each pair's common source, set by 4 bits, so that each part's own mix of width and threshold imbalance gets a null from 1 to 30 MHz, with the V_B code still nulling the quadrature part.

This note records what is built in this step, the model and transistor runs that chose it, and what is still open. Built: the knob as its own cell (spice/inphase.spice), the pins inphase0 to inphase3 through the decoder, synthesis, the flow and the SPICE build, the two-step search in itaki/trim.py, the model's knob (model/rejection.py) and an in-place bench of the knob on the extracted core (itaki/knob.py, `make knob`). Not built: the knob inside the drawn `ota` core, and with it the removal of R_c, the new Cc and the tail's gate resistor; the rows of the in-phase trim; and the datasheet's tables. They are listed in `signoff/pending`.

## The knob

A negative conductance at the common source cs moves the low-frequency v_s / v_g, which the V_B code cannot reach. The cell makes it without taking current from the main pair:

- A sense finger, a pfet_01v8_lvt of 2.6/1 um with its gate on vcm and its body on vb, shares the pair's Vsg and body bias. Its current, about a third of I0, follows the pair's at every V_B code, and it draws (gm + gmb) v_s out of cs.
- An NMOS 1:1 mirror (1/0.5 um, poles near 200 MHz) turns that current up into a PMOS diode of 10 units of 0.42/0.5 um.
- 10 PMOS units return the sense current to cs, so code 0 leaves cs as it was. Bit k switches 2^k further units into cs through a 0.42/0.15 um PMOS switch driven by ipn_k. Each unit is a tenth of the sense current, so code m gives -(m / 10)(gm + gmb) of the sense finger: about -3.4 uS a code at tt, -2.6 uS at ss and -3.8 uS at ff (in place, 1 MHz, V_B code 8).
- For every unit switched into cs, an NMOS sink on ib (0.42/4.75 um) takes the same DC current out of cs again through its own switch, so the pair keeps its tail current at every pair of codes (Q3).
- Each bit has a MIM capacitor on cs whose bottom plate a PMOS switch ties to vdd while the bit is off. As the conductance rises the capacitance at cs falls, about 21 fF a code, which keeps the V_B code's quadrature null in place (Q1). Each switch is as wide as its capacitor is large (0.84 to 6.72 um), because a capacitor behind a switch adds (w C)^2 R of conductance at 30 MHz (doc/failures/knob_switch_resistance.md).

The knob's noise enters cs as common mode, and its differential current is zero: both sides of the pair share cs.

Three other forms were set aside in model checks of an earlier session of this change, whose figures were not kept: the plan's pair with its gates on inp and inn and its body on its own source, which carries a share of the tail current that follows the V_B code (Q3); an NMOS sense device, which fell short at ss, -40 C; and a resistor-degenerated PMOS, for its DC current.

## Range and step

The model of the built core with R_c removed needs about -10 uS (width) and -38 uS (threshold) at tt, -22 and -30 uS at ss and -10 and -25 uS at ff (the design review, R5.3). In place the kept in-phase codes of attempts 7 to 11 are 3 and 9 at tt, 10 and 13 at ss and 2 and 6 at ff (width and threshold), inside 1 to 14 at every corner and whatever Cc. The sense finger was widened from 2 to 2.6 um after attempt 4, because code 15 of the first cut reached only -26.9 uS at ss.

A step is about 3.4 uS at tt. For a part whose own null falls half a step off the kept code (`--report`: the kept reading with half the larger neighbouring step added in quadrature), attempt 11 gives 86.5 to 96.7 dB of rejection at 1 MHz at the three corners, 13.4 to 26.1 dB under the reading at in-phase code 0. The exception is the width kind at ff, whose null lies at code 2, so near code 0 that code 0 is itself within 7 dB of it. 4 bits therefore keep the null at least 10 dB deep for either kind wherever the knob has a floor to remove. The model alone had put the threshold kind's half-step figure near 78 dB at tt with the first cut's 2.7 uS step.

## R_c, Cc and the tail's gate

- R_c is removed. Its in-phase part grows as the square of frequency, so with R_c kept the null that the knob sets at 1 MHz is lost by 30 MHz: attempt 1 read 90.2, 77.7 and 70.6 dB at 1, 10 and 30 MHz at tt with the width kind.
- The tail's gate node is held still across the band by a resistor between the tail's diode and the six tail fingers' gates (R5.5). With the gate node a diode node, its pole lies between 1 and 30 MHz and the in-phase null moves with frequency: attempt 2 (R_c shorted, no hold) kept 67.7 to 71.1 dB at 30 MHz at every corner. An ideal 1 nF from the gate to vdd (attempt 3) or 300 kOhm in series with the fingers' gates (attempt 4), whose own gate capacitance (about 6.5 pF, estimated from the six 48/4 um fingers, not simulated) then puts the pole near 80 kHz, gives a null flat to within a few dB from 1 to 10 MHz. The resistor carries no DC current. It is not yet in the drawn core; as res_high_po it is about 650 squares.
- Cc is not chosen yet, and no one Cc serves all three corners with this knob. With R_c removed and the knob's capacitance at cs (about 455 fF at in-phase code 0), Cc x1.0 left the quadrature null outside the codes at every corner. A larger Cc raises the sign-change code, by about 40 codes for a change of 1 in the scale at tt. ss needs a smaller Cc than tt (its sign change lies above 15 at x1.9 and x2.2) and ff a larger one (below 0 at x1.9; x1.4 lost a further 8 to 13 dB at 30 MHz). Attempts 10 and 11 gave each corner its own Cc as a probe, not a design: x1.6 at ss, x2.2 at tt and x2.4 at ff put the sign change inside the codes at every corner, and the cell as committed then reads 87.3 dB or more at 1, 10 and 30 MHz for both kinds at all three corners. The landed core held the corner spread inside the codes with the tail's drain capacitance, which grows at ss, -40 C; the knob's fixed capacitance at cs now outweighs it, and the spread between x1.6 and x2.4 is about 30 codes, twice the V_B range. Something at cs that follows the corner as the tail's drain did, or a trim of Cc, is what the next attempt needs.

## Where the V_B null sits (Q1)

A plain conductance moves the V_B code's quadrature null by about 0.7 code per uS. The knob's switched capacitors hold it: on transistors at tt, the sign change of the quadrature part at 30 MHz moved

| Attempt | Capacitance a code | Width kind, in-phase code 0 to 15 | Threshold kind, in-phase code 0 to 15 |
|---|---|---|---|
| 4 (first cut, Cc x1.6) | 7.6 fF | 12.3 to 0.1 | 14.5 to 1.6 |
| 5 (Cc x1.9) | 17 fF | 7.2 to 0.3 (none past code 11) | 9.4 to 0.7 |
| 6 (Cc x1.9) | 21 fF | 1.6, 1.7, 1.7, 1.8 over codes 0 to 3, 1.2 to 1.4 over 4 to 7, none past 7 | 4.3 to 4.2 over 0 to 3, 3.6 to 3.7 over 4 to 7, 1.0 to 0.7 over 8 to 15 |
| 7 (sinks at 4.75 um, Cc x1.9) | 21 fF | 1.6, 1.7, 1.8, 1.8 over codes 0 to 3, 1.3 to 1.6 over 4 to 7, none past 7 | 4.3 to 4.3 over 0 to 3, 3.7 to 3.8 over 4 to 7, 1.1 to 1.3 over 8 to 11, 0.8 to 1.1 over 12 to 15 |
| 8 (attempt 7, Cc x2.2) | 21 fF | 13.9 to 13.1 over 0 to 3, 11.9 to 11.3 over 4 to 7, 7.2 to 5.5 over 8 to 15 | none over 0 to 3 (above 15), 13.8 to 12.7 over 4 to 7, 8.6 to 6.5 over 8 to 15 |
| 9 (switches scaled, Cc x1.9) | 21 fF | none (below 0) | none over 0 to 9, 0.0 to 0.6 over 10 to 15 |
| 10 (capacitors x0.8, Cc x2.2) | 17 fF | 14.7 to 4.9 over 2 to 15 | 14.5 to 6.0 over 4 to 15 |
| 11 (the cell as committed, Cc x2.2) | 21 fF | 6.8 to 4.9, 1.9 codes | 8.9 to 6.0, 2.9 codes |

With 21 fF a code and Cc x1.9 the two low bits held the null within 0.1 code a step in attempts 6 and 7, but bits 2 and 3 moved it by 0.4 to 1.2 and 2.5 to 4.1 codes: at 30 MHz bit 3's step was -7.4 uS against -3.2 uS at 1 MHz. The cause was the capacitors' switches: a capacitor C behind a switch of resistance R adds (w C)^2 R of conductance at cs, and with one switch size for all four bits the large capacitors carried most of it and took it away as their bits turned on (doc/failures/knob_switch_resistance.md). With each switch as wide as its capacitor is large (attempt 9) every step is -3.09 to -3.45 uS at 30 MHz, and the null moves evenly with the code. The capacitance that holds it scales with Cc: at Cc x2.2 the committed 21 fF a code leaves the sign change falling 1.9 codes (width) and 2.9 codes (threshold) over the whole in-phase range at tt (attempt 11), against the 2 codes that vb_null_shift would allow, and 17 fF a code left 8.5 to 9.8 codes (attempt 10). At ff with Cc x2.4 it moves 3.4 and 3.1 codes; at ss with Cc x1.6 the same capacitors are too large for the smaller Cc and it rises 4.7 codes (threshold) and from below 0 to 6.4 (width). So the capacitors hold Q1 where Cc is the one they were sized for, and the corner spread of Cc above is what keeps Q1 open at the other corners.

The model, given the knob's own conductance and capacitance from attempt 5, puts the width kind's sign change at 7.7 to 7.2 over in-phase codes 0 to 7 and 5.3 to 4.6 over 8 to 15 at tt, flatter than the transistors, because the model's tail admittance is the core's without the gate resistor.

## The knob's current (Q3)

`python3 -m itaki.knob ... --dc` at in-phase and V_B codes 0, 8 and 15 (attempt 7's sense finger and sinks, as in the committed cell; the capacitors carry no DC; R_c shorted, Cc x1.9, 300 kOhm on the tail's gate):

| Corner | Net DC current out of cs, least to most | Bench supply, in-phase code 0 to 15 at V_B code 8 |
|---|---|---|
| tt_1v80_27 | -0.46 to +0.11 uA | 360.8 to 366.3 uA |
| ss_1v62_m40 | -0.11 to +0.31 uA | 212.3 to 215.1 uA |
| ff_1v98_125 | -0.39 to +0.15 uA | 583.4 to 592.7 uA |

The tail carries about 87 uA at tt, so the pair keeps its current within 0.5 % at every pair of codes. The first cut's sinks (6.3 um, set for a 2 um sense finger) had left up to 2.8 uA at ff with the 2.6 um finger (attempt 5). The knob draws its sense current from vdd through its diode, and its code 15 draws at most 9.3 uA more than its code 0 in the one-OTA bench (ff). The knob's whole draw against a core without it, which the plan budgets at 35 uA an OTA, and the macro's supply with the knob are not run yet. f3db, hd3 and noise at the four end combinations of both codes are not run yet, because the knob is not in the core.

## Results in place

Each row is the two-step search on the in-place grid (in-phase code at 1 MHz with V_B at code 8, then the V_B code at 30 MHz), with the rejection read at 1, 10 and 30 MHz at the kept codes. Width is side p 1 % wider; threshold is +2 mV in series with the inp gates. The rows of the plan ask for at least 80 dB at each of the three.

| Attempt | Corner | Width: codes (in-phase, V_B), dB at 1, 10, 30 MHz | Threshold: codes, dB at 1, 10, 30 MHz |
|---|---|---|---|
| before (one code, R_c kept, no knob; the design review, R5.1 and R5.2) | tt | code 8: 76.5, 77.7, 93 (model; 103.5 at 30 MHz at the kept code 11) | code 8: 67.4, 67.9, 72.4 (at most 0.7 dB more at any code) |
| 4 | tt | 4, 6: 100.7, 98.9, 90.7 | 11, 5: 90.4, 88.6, 84.4 |
| 4 | ss | 12, 14: 87.7, 87.3, 82.8 | 15, 15: 82.6, 82.6, 80.0 |
| 4 | ff | 2, 1: 92.9, 93.6, 95.2 | 8, 0: 93.8, 93.9, 95.8 |
| 5 | tt | 3, 0: 94.4, 92.0, 84.1 | 9, 4: 88.4, 86.3, 81.8 |
| 5 | ss | 10, 15: 86.3, 85.7, 81.2 | 13, 15: 84.0, 83.5, 78.9 |
| 5 | ff | 2, 0: 87.3, 86.7, 84.0 | 6, 0: 99.3, 93.6, 86.2 |
| 7 | tt | 3, 0: 94.0, 87.3, 79.7 | 9, 3: 85.7, 83.1, 78.3 |
| 7 | ss | 10, 12: 91.1, 89.9, 81.9 | 13, 15: 84.4, 84.3, 79.8 |
| 7 | ff | 2, 0: 87.2, 83.6, 77.5 | 6, 0: 100.3, 89.2, 81.3 |
| 8 (Cc x2.2) | tt | 3, 4: 93.0, 90.0, 81.3 | 9, 8: 93.6, 95.5, 96.4 |
| 8 (Cc x2.2) | ss | 10, 15: 86.9, 81.1, 75.0 | 13, 15: 85.4, 75.7, 69.5 |
| 8 (Cc x1.4) | ff | 2, 0: 86.8, 77.0, 69.0 | 6, 0: 97.5, 81.3, 72.9 |
| 9 (switches scaled, Cc x1.9) | tt | 3, 0: 94.1, 88.2, 82.0 | 9, 2: 83.3, 81.9, 78.4 |
| 9 | ss | 10, 12: 91.0, 91.2, 85.4 | 13, 15: 84.3, 84.8, 81.3 |
| 9 | ff | 2, 0: 87.3, 83.2, 76.9 | 6, 0: 100.4, 88.8, 81.0 |
| 10 (capacitors x0.8; Cc probe x2.2) | tt | 3, 11: 95.6, 95.0, 91.9 | 9, 11: 85.6, 86.2, 90.1 |
| 10 (Cc probe x1.6) | ss | 10, 5: 91.6, 95.7, 94.7 | 13, 5: 92.5, 97.5, 89.9 |
| 10 (Cc probe x2.4) | ff | 2, 10: 101.1, 104.2, 112.0 | 6, 8: 104.3, 103.9, 99.4 |
| 11 (the cell as committed; Cc probe x2.2) | tt | 3, 4: 93.1, 92.9, 91.5 | 9, 7: 101.0, 102.0, 101.0 |
| 11 (Cc probe x1.6) | ss | 10, 3: 87.3, 89.5, 112.7 | 13, 4: 93.4, 99.0, 90.8 |
| 11 (Cc probe x2.4) | ff | 2, 4: 94.5, 95.6, 99.1 | 6, 3: 107.2, 106.2, 98.6 |

The in-phase trim lifts the 1 MHz figure to 82.6 dB or more at every corner and in every attempt from 4 on, against 67 to 77 dB with the V_B code alone at tt. The 30 MHz figure is where the attempts differ, from 69.0 to 112.7 dB: it is lowest where the V_B code runs to an end, because no Cc tried puts the V_B null inside the codes at all three corners at once. With one Cc for all corners, attempt 4 (the first cut with Cc x1.6) is the one run with 80 dB or more at 1, 10 and 30 MHz for both kinds at all three corners, with the threshold kind at ss on in-phase code 15, the end of that cut's range. With each corner's own Cc as a probe (attempts 10 and 11), the committed cell reads 87.3 dB or more at 1, 10 and 30 MHz for both kinds at all three corners, and 86.5 dB or more at 1 MHz half a step off the kept in-phase code. The cell holds attempt 11's sizes; Cc is still to be chosen, with something that takes up its corner spread, when the knob goes into the drawn core.

Away from the trim point (Q4), attempt 5 at tt, 125 C, 1.62 V read 78.5, 79.5 and 83.4 dB (width) and 100.2, 92.4 and 85.5 dB (threshold) with the codes kept at 27 C and 1.8 V, against 83.5, 85.3 and 95.1 dB and 92.2, 90.7 and 86.8 dB with both codes searched at that point (`--report --codes`). The other temperature and supply points and the datasheet's table were not run.

## Model

`model/rejection.py` takes the knob as a conductance and a capacitance at cs (`Knob`), read at every in-phase code, V_B code and frequency from the grid that the in-place bench writes (`--knob`), R_c as a choice (`--rc`, 0 removes it) and Cc scaled (`--cc-scale`). It runs the same two-step search and prints the V_B sign change against the in-phase code. On attempt 5's grids at the three corners (R_c 0, Cc x1.9; the model's tail is the core's without the gate resistor):

| Corner | Kind | Codes | dB at 1, 10, 30, 100 MHz | Without the knob (R_c 0, Cc x1.9), 1 MHz |
|---|---|---|---|---|
| tt_1v80_27 | width | 4, 3 | 95.9, 92.9, 84.2, 72.7 | 76.4 |
| tt_1v80_27 | threshold | 9, 6 | 86.5, 84.9, 81.0, 76.9 | 67.1 |
| ss_1v62_m40 | width | 11, 15 | 91.8, 86.5, 79.0, 70.5 | 68.0 |
| ss_1v62_m40 | threshold | 14, 15 | 91.5, 80.8, 73.4, 66.9 | 61.4 |
| ff_1v98_125 | width | 3, 0 | 86.4, 86.8, 87.9, 79.5 | 84.0 |
| ff_1v98_125 | threshold | 7, 0 | 100.0, 97.7, 90.1, 79.2 | 75.3 |

At tt the model's two-step figures are within 2 dB of the transistors' (attempt 5 above) for both kinds, though it keeps V_B codes 3 and 6 where the transistors keep 0 and 4, and it shows the same corner spread of the V_B null: no sign change inside the codes at ss or ff.

## Runs

Model bench: `signoff sim signoff/itaki.toml model --corner C --out DIR` at the three corners, and at tt with `--at temp=-40,125 --at vdd=1.62,1.98`, on the working tree of this change (cells of commit d82509c, the knob outside them). In place: `python3 -m itaki.knob DIR/spec/model/C --corner C --case p|plus --short-rc --cc-scale 1.9 --bt-res 3e5 --out OUT` (or `make knob CORNER=C KNOB_CASE=p KNOB_OPTIONS="--short-rc --cc-scale 1.9 --bt-res 3e5"`), then the same with `--report`. Attempts 10 and 11 give each corner its own `--cc-scale`. The attempts and their changes are in doc/attempts/inphase_trim.md. These were scratch runs, not sign-off runs.

## Open

- The knob in the drawn `ota` core, R_c removed, Cc and the tail's gate resistor in the cell and the drawing, LVS, and the ip and ipn nets from the decoder to the four OTAs.
- One Cc for all three corners: the V_B null's corner spread with the knob needs x1.6 at ss, x2.2 at tt and x2.4 at ff, about 30 codes apart. Something at cs that follows the corner as the tail's drain capacitance did, or a trim of Cc, then also settles Q1 at every corner.
- The rows ota_rejection_band, ota_rejection_band_offset, inphase_code, filter_rejection_band, vb_null_shift, the end combinations of both codes, the re-run of the null work's rows with the two-step search, the knob's planted fault, and the datasheet's tables.
- Q2, the background trim.
