Design review table
===================

The plan was reviewed before design work by reading it against the requirements, again in a second round on two further cases, a third time on the first cut of the circuits (rows R3.1 to R3.7), and a fourth time on the built design with mismatch of other kinds and temperatures away from the trim (rows R4.1 to R4.5). A fifth round read the null work at 1 to 100 MHz (rows R5.1 to R5.5), and a sixth the plan of the in-phase trim (rows Q1 to Q5), whose first cut is in doc/inphase_trim.md. Each row keeps the failing case, its severity, the fix and what covers it now. "Not run yet" names the part that will bring the check.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_1v62_m40 the pair source sits near the follower ceiling and the cap corner moves a MIM-only C_s / C_i ratio, so the trim search would end at code 15.
     - high
     - String from vdd to vss with the replica at tap 6. The MIM Cs of the first cut is gone (R3.1).
     - ota_trim best_code at all three corners on the extracted core; fbb judges vb against every tap (vb_tap_step_fbb, vb_tap_step_fbb_corner).
   * - 2
     - Forward bias at code 0 above 0.3 V at ff_1v98_125 when the LSB is a current times a resistor.
     - high
     - Forward taps are a resistor ratio of V_R.
     - forward_bias row (fbb) at 125 C, 1.62 V and 1.98 V.
   * - 3
     - The NMOS folding stack does not fit under 0.55 V at 125 C.
     - high
     - Sinks and cascodes sized at ff_1v98_125, with three cascode fingers a side. The folding node sits at 0.37 V there.
     - f3db, hd3 and function at ff_1v98_125, and filter_ac, which prints the number of folding devices out of saturation and the least Vds - Vdsat at every corner (none out of saturation at any corner in the CI run recorded in the README).
   * - 4
     - Thermal noise near 160 uV with C1 = 3 pF.
     - high
     - C1 = 6 pF, C2 = 12 pF, G = 256 uS.
     - noise row at every corner, with thermal and flicker parts printed by filter_noise.
   * - 5
     - With a pure width imbalance the tail conductance sets the floor, and an eq. 4 model misses by 20 dB.
     - high
     - The floor turned out to be the wider device's own drain charge, not the tail (R3.1). A series resistor on Cc lines the trim up with it.
     - cc_benefit at tt (ota_trim). model_agreement (the model bench): the exact nodal model with the drain-charge terms agrees with the transistors within 0.75 dB at code 8, tt, and its closed-form tests include the floor e g_ss / (2 (1 + eta)) (tests/test_rejection_model.py).
   * - 6
     - Body tied to source is no fault that any row catches.
     - high
     - Planted fault "Cc returned to vss" instead.
     - [[fault]] cc_to_vss in signoff/itaki.toml, on the drawing and the schematic together. It keeps code 0 at tt and fails best_code.
   * - 7
     - Three CMFB loops share node 1, so breaking one reads the wrong margin.
     - medium
     - Each OTA has its own CMFB sense pins. itaki_core drives the OTA-output side of a node and senses its load side, so one probe pair between the sides breaks every loop through the node.
     - cmfb_margin (cmfb_loop) at every corner.
   * - 8
     - Power-up forward-biases every pair well while vb charges.
     - medium
     - A PMOS holds vb at vdd until rdy.
     - forward_bias row, both ramps.
   * - 9
     - A 100 mVpp CM tone takes the tail out of saturation at ss and swings the forward bias at 125 C.
     - medium
     - Tail of 6 x 48/4 um, Vdsat 0.11 V at ss_1v62_m40.
     - `make cmtone` at ss_1v62_m40 and ff_1v98_125, codes 0, 8 and 15 (R3.6).
   * - 10
     - f-3dB at the passive-against-transistor crossings fills the row's window.
     - medium
     - tt target 4.77 MHz.
     - `make crossings`, recorded in doc/crossings.md; f3db holds at every crossing.
   * - 11
     - The trim search takes NaN for a valid reading.
     - medium
     - Missing, repeated, non-finite, negative or unparsed readings are errors.
     - tests/test_trim.py.
   * - 12
     - Stepping codes with reset costs about 300 CPU-minutes a CI run.
     - medium
     - Codes stepped with alter on the trim sources in one run.
     - itaki/trim.py; the README records the time of one search and of the CI run.
   * - 13
     - A 1 % imbalance can cross a model bin edge.
     - medium
     - Pair fingers of 4 um, mid-bin between 3 and 5 um.
     - tests/test_netlist.py; ota_trim prints the finger width.
   * - R2.1
     - Power-up at a forward code with rst_n high: rdy rises while vdd is low and releases vb before the follower can hold it.
     - high
     - The hold PMOS is released only when rdy is high and a copy of the replica at code 6 carries 3/4 of its current, which needs vdd above V_R plus the source's Vdsat (1.24 to 1.46 V over the corners). The string's top end stays open until then.
     - fbb ramps both supplies (1 us and 100 us) with rst_n high and trim at code 0, then steps every code. The worst was 0.22 V at 125 C in the CI run recorded in the README.
   * - R2.2
     - An ABBA pair cannot have mirror-image parasitics, and 0.1 fF of gate-and-source-to-drain asymmetry uses up the trim range.
     - high
     - The drawn core must be two exact mirror halves (A on one side, B on the other), with the extracted coupling difference budgeted at 0.02 fF.
     - layout/ota.py draws the halves as mirrors, and `make coupling` checks every mirror pair of the extracted core against 0.02 fF (all agree to 1e-5 fF).
   * - R3.1
     - The trim never reaches the null. The readings span 1.9 to 3.7 dB, the quadrature part keeps its sign at every code, and the in-phase part sets the kept code.
     - high
     - The floor is the wider device's own drain charge, which the code cannot reach, against a body-effect term turned by the cs node (doc/failures/null_floor.md). A 2 k res_high_po in series with each Cc lines the two up. The tail is 6 x 48/4 um, whose drain capacitance makes C_s grow at ss -40 C where eta is largest. ota_trim prints the in-phase and quadrature parts, the sign change and the depth, and the search flags an open end (open_end).
     - ota_trim on the extracted core at every corner; doc/null_budget.md; doc/attempts/ota_null.md.
   * - R3.2
     - Cc's met3 bottom plate on cs adds about 13 fF that no MIM ratio follows.
     - high
     - Top plates on cs, bottom plates on the gate side behind the series resistor. A sensitivity run with 0.1 fF of one-sided coupling or 10 fF on cs is recorded.
     - LVS of the drawn core; doc/null_budget.md (the 0.1 fF case moves the code by 3 to 8, over the aim of 2, and is listed in signoff/pending).
   * - R3.3
     - f3db is judged only at code 8, but the code moves the pairs' gm by about 5 %.
     - high
     - The OTAs' reference in `bias` is scaled by the selected code (doc/failures/f3db_code.md).
     - Own rows f3db_code0 and f3db_code15 at every corner (filter_ac), and hd3 and noise at codes 0 and 15.
   * - R3.4
     - vb stays held at vdd in 2 of 10 mismatch samples at ss, because the release threshold sat within 10 % of its signal.
     - high
     - Threshold at a quarter of the sentinel's current (doc/failures/vb_release_margin.md).
     - Own rows vb_tap_step_fbb (every code, both ramps, 125 C), vb_tap_step_function and vb_tap_step_trim (40 samples at ss_1v62_m40), which replaced the vb_tap rows (R4.5).
   * - R3.5
     - A reversed decoder, a hold that never releases or a follower that cannot reach its tap passes every row.
     - medium
     - function ends at code 12 and judges vb against tap 12. fbb judges vb against the tap of each code. The follower now reaches the top taps at 125 C (doc/failures/vb_top_taps.md).
     - vb_tap_step_function and vb_tap_step_fbb at every corner (R4.5).
   * - R3.6
     - The saturation printout leaves out the tail, the pair and the CMFB tails, and a 100 mVpp CM tone at ss leaves the tail 69 mV.
     - medium
     - filter_ac prints every device of those groups at codes 0, 8 and 15. The tail's Vdsat fell from 0.155 V to 0.11 V at ss_1v62_m40.
     - filter_ac at every corner; `make cmtone` (results in signoff/pending where the 100 mV aim is missed).
   * - R3.7
     - The replica misses zero bias by 43 to 49 mV at code 6, 125 C, and the output CM sits 20 to 40 mV above vcm at ss and ff.
     - medium
     - Not fixed. The replica copies G1, whose gate is at vcm, while G2 to G4 sit at the nodes' CM, which the CMFB's systematic offset lifts by 20 to 30 mV. The forward-bias budget takes the lift, and the forward_bias row holds with 0.06 V to spare at 125 C.
     - filter_ac prints out_cm_mv and node1_cm_mv at every corner; forward_bias row.
   * - R4.1
     - The null follows temperature. At tt, 125 C the in-phase part never changes sign and the search ends at code 15 with 9.9 dB of depth. ss at 125 C, 1.62 V ends at code 15 with 7.6 dB and ff at -40 C keeps 2.0 dB. A tt part trimmed at 27 C reads 82 dB at 125 C.
     - high
     - Not fixed. The model at -40 and 125 C names the moving term: the width imbalance's effective body-effect ratio (dgmb + dgds) / dgm goes from 0.934 to 1.020 of eta while the capacitance ratio that it must match stays put (doc/null_kinds.md). Three attempts (capacitance ratio, R_c and Cc in the model, a second trim on R_c, the pair's inversion level and length) did not hold the null (doc/attempts/null_kinds.md). The datasheet now gives the rejection after one trim at 27 C and 1.8 V over temperature and supply instead of about 100 dB.
     - Own rows best_code_temp, depth_temp and cc_benefit_temp on ota_trim at -40 and 125 C and both supplies at every corner, listed in signoff/pending with their best figures; `make overtemp` for the datasheet's table.
   * - R4.2
     - The trim serves the width test vehicle only. With 2 mV in series with one side's gates the kept codes are 13, 2 and 0 at tt, ss and ff with 2.6 to 5.1 dB of depth, and under the kit's mismatch the kept code beats code 8 by a median 1.3 dB.
     - high
     - Partly fixed. The model now takes the threshold case (2 mV in series with one side's gates) and agrees with the transistors within 0.1 dB at tt. ota_offset runs the trim search on that case, filter_trim prints each sample's rejection at code 8 beside the kept code's, and doc/filter_mismatch.md shows that G1's pair threshold sets the filter's CM-to-DM gain under the kit's mismatch, 27 dB above any other kind, with 2.5 dB back from the trim. No capacitance ratio, R_c, Cc or pair sizing places both nulls, because the two kinds need ratios 14 % apart (doc/null_kinds.md, three attempts in doc/attempts/null_kinds.md), so the cells are unchanged.
     - Own rows best_code_offset, depth_offset and ota_rejection_offset on ota_offset at every corner, model_agreement_offset on the model bench at tt and filter_trim_gain over the 40 samples at ss_1v62_m40. ota_rejection_offset and model_agreement_offset are met. The others are in signoff/pending with their best figures. `make filtermismatch` on commit 7b9977a.
   * - R4.3
     - The external procedure follows the tester. A 0.1 % amplitude imbalance between the two 50 ohm drives moves the kept code from 12 to 0 and a 0.057 degree skew to 1, with 14 to 15 dB lost.
     - high
     - The trim search takes each reading twice, the second time with the drive leads exchanged, and keeps the magnitude of the mean of the two complex readings (`exchange` in itaki/trim.py). The datasheet's procedure reads that way and states the balance that a single reading would need (2.75 ppm and 0.093 mdeg at tt) and that the fixture beyond the exchange is not cancelled.
     - tests/test_trim.py and tests/test_tester.py (known leak that cancels, both orders, missing and garbled second readings); `make tester` on commit 7b9977a, where both exchanged searches kept code 12 with nothing lost (doc/tester.md).
   * - R4.4
     - No rejection row can fail on a dead trim. With Cc removed the OTA still reads 62.9 to 66.6 dB, above the 50 dB row, and cc_benefit is judged at tt only.
     - medium
     - Own rows depth (the largest reading over the kept one) and cc_benefit_corners (the kept rejection over the one with Cc removed) at every corner, and the same figures at four temperature and supply points of each corner and with the gate offset.
     - depth and cc_benefit_corners on ota_trim at every corner in CI, 21.1, 15.9 and 20.2 dB and 38.3, 29.6 and 38.8 dB at tt, ss and ff in the CI run of commit e14ff63; depth_temp, cc_benefit_temp and depth_offset, which are in signoff/pending (R4.1, R4.2).
   * - R4.5
     - The vb_tap rows cannot tell code 15 from code 14 at ss, -40 C, 1.62 V, where the tap step is 18.2 mV and vb sat 13.6 mV under tap 15 against a 20 mV limit. fbb swept the codes only at 125 C.
     - medium
     - The rows judge |vb - tap| over the tap step on vb's side against 0.5 (vb_tap_step_fbb, vb_tap_step_fbb_corner, vb_tap_step_function, vb_tap_step_trim). The follower's input devices are 16/3 um, its load 64/5 um and its output 70/5 um, so vb holds code 15 there (doc/failures/vb_step_share.md).
     - fbb at 125 C and at each corner's own temperature and supply, function at every corner and filter_trim over 40 samples at ss_1v62_m40, in CI. `signoff sim` of fbb at ss_1v62_m40 on commit f9e53b7 read 0.289 at -40 C and 0.282 worst at 125 C.
   * - R5.1
     - The 30 MHz figure of the width test vehicle is a notch. In the model at tt, code 8, it reads 76.5 dB at 1 MHz, 77.7 dB at 10 MHz and 63.7 dB at 100 MHz, because R_c cancels the width kind's in-phase part at 30 MHz alone. No row reads below 30 MHz.
     - high
     - Partly fixed. The in-phase knob and the two-step search are built, and R_c is removed in the in-place runs. There the committed cell reads 87.3 dB or more at 1, 10 and 30 MHz for the width kind at all three corners once each corner has its own Cc (a probe, attempt 11); with one Cc for all corners (x1.9, attempt 9) the width kind's 30 MHz figure falls to 76.9 dB at ff, where the V_B code runs to an end (doc/inphase_trim.md). R_c is still in the drawn core, because the knob is not yet in it.
     - In-place runs of spice/inphase.spice on the extracted core at the three corners (`make knob`, doc/attempts/inphase_trim.md). The rows ota_rejection_band and ota_rejection_band_offset are not built yet and are listed in signoff/pending.
   * - R5.2
     - On the mismatch of real parts the rejection is an in-phase floor that no V_B code reaches: the threshold case reads 67.4, 67.9 and 72.4 dB at 1, 10 and 30 MHz at tt, and 16 mismatch samples of the filter at ss have a median of 59.9 dB at 1 MHz after the trim.
     - high
     - Partly fixed. The second trim reads a 1 MHz tone first (`run_two_step_search`, `make trim`); in place the threshold kind keeps 82.6 to 107.2 dB at 1 MHz at the three corners over attempts 4 to 11. filter_trim does not run it yet.
     - tests/test_trim_two_step.py (synthetic two-knob response, ties, both orders, missing and garbled readings in either step). filter_rejection_band is not built yet and is listed in signoff/pending.
   * - R5.3
     - A capacitance at the common source moves only the quadrature part of r, so a second trim on C_s cannot reach the in-phase floor. A conductance at the common source can.
     - high
     - The knob is a negative conductance at the common source: a sense finger on vcm in the pair's well, mirrored back into cs in binary-weighted units, 0 to about -49 uS at tt, -34 uS at ss and -57 uS at ff (spice/inphase.spice).
     - `make knob` at the three corners; the model's knob (model/rejection.py, tests/test_knob_model.py).
   * - R5.4
     - The background-trim plan compares the master with the slaves' least reading, which for a threshold imbalance sits on a flat floor.
     - medium
     - Not built yet: it belongs to the background trim, which comes after the in-phase trim.
     - Not run yet (the background trim).
   * - R5.5
     - The tail's gate is a diode node whose pole lies in the band, so the in-phase null moves 10 to 20 uS between 1 and 30 MHz.
     - high
     - Partly fixed. 300 kOhm between the tail's diode and the six fingers' gates puts the pole near 80 kHz (estimated from the fingers' gate area). In place, attempt 2 (no hold) kept 66 to 71 dB at 30 MHz and attempt 4 (the resistor) 80 dB or more at 1, 10 and 30 MHz at every corner. The resistor is not yet in the ota cell or the drawing.
     - In-place runs with `--bt-res` and `--bt-cap` (doc/attempts/inphase_trim.md, attempts 2 to 4).
   * - Q1
     - The in-phase knob moves the V_B code's quadrature null, about 0.7 code per uS with a plain conductance.
     - high
     - Partly fixed. Each bit switches a MIM capacitor off cs as it adds conductance, about 21 fF a code, through a switch as wide as the capacitor is large, so every bit carries the same conductance a unit at 30 MHz (doc/failures/knob_switch_resistance.md). With Cc x2.2 at tt the sign change moves 1.9 codes (width) and 2.9 codes (threshold) over the in-phase range. The capacitance that holds it scales with Cc, and each corner needs its own Cc (x1.6 at ss, x2.4 at ff), so the sign change moves 3.1 to 6.4 codes there.
     - `make knob` prints the sign change against the in-phase code (attempts 4 to 7). The vb_null_shift row is not built yet and is listed in signoff/pending.
   * - Q2
     - The background master's deliberate offset puts a DC differential current into the detector thousands of times its quadrature signal per code.
     - high
     - Not built yet: it belongs to the background trim.
     - Not run yet (the background trim).
   * - Q3
     - A gate-driven knob that shares the common source takes a share of the tail current that follows the V_B code, and the full range would need more current than the budget.
     - medium
     - The sense finger's current is returned to cs by the mirror's base units, and each added unit's current is taken out again by its own sink on ib, so the knob's net DC current out of cs stays within -0.46 to +0.31 uA at in-phase and V_B codes 0, 8 and 15 at the three corners (0.5 % of the tail). Its code 15 draws at most 9.3 uA more supply than its code 0 in the one-OTA bench (ff).
     - `python3 -m itaki.knob ... --dc` at the three corners (doc/inphase_trim.md). f3db, hd3 and noise at the four end combinations of both codes are not run yet, because the knob is not in the core; listed in signoff/pending.
   * - Q4
     - The V_B code moves the threshold kind's in-phase null, so the knob's setting moves with temperature.
     - medium
     - Not fixed; the production record re-runs both searches at each temperature point. In place at tt, 125 C, 1.62 V the width kind reads 78.5 dB at 1 MHz with the 27 C codes against 83.5 dB searched there.
     - One point run in place (doc/inphase_trim.md). The over-temperature table at 1 MHz is not run yet; listed in signoff/pending.
   * - Q5
     - A second 16-code pass per filter_trim sample would take CI past 30 minutes.
     - medium
     - Both steps run in one ngspice run, the second step's codes set by the run's own control lines (`build_two_step_deck` in itaki/trim.py).
     - tests/test_trim_two_step.py. filter_trim does not run the two-step search yet, so the time of one two-step sample in CI is not measured; listed in signoff/pending.
   * - R6.1
     - A ramp under 1 us, or inputs and vcm ahead of vdd, forward-bias G1's pair over 0.3 V at 125 C.
     - medium
     - The datasheet's power-up steps and pin table state both conditions.
     - No bench runs either case.
   * - R6.2
     - f-3dB reaches 7.07 MHz at ff, -40 C, 1.98 V: I0 follows vdd and 1/R falls with temperature.
     - medium
     - Attempt 5 (doc/attempts/f3db_supply.md): the core resistor as eight short res_high_po pieces, whose heads halve its temperature slope; cascodes on every mirror from the core to the OTAs; C1 and C2 5.8 % larger to centre the span. Attempts 3 and 4 had taken res_xhigh_po's flat temperature response from ngspice, which drops that resistor's temperature coefficient; on silicon it falls about 20 % over the range.
     - f3db_temp, f3db_code0_temp, f3db_code15_temp at -40 and 125 C with 1.62 and 1.98 V, codes 0, 8 and 15, met in the CI run of commit 67d5ba9 (3.609 to 6.304 MHz); scratch runs of all 16 codes and of 0, -10, 27 and 80 C at the binding points found no figure beyond those ends.
