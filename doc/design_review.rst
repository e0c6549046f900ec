Design review table
===================

The plan was reviewed before design work by reading it against the requirements, again in a second round on two further cases, and a third time on the first cut of the circuits (rows R3.1 to R3.7). Each row keeps the failing case, its severity, the fix and what covers it now. "Not run yet" names the part that will bring the check.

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
     - ota_trim best_code at all three corners on the extracted core; fbb judges vb against every tap (vb_tap_fbb).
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
     - Own rows vb_tap_fbb (every code, both ramps, 125 C), vb_tap_function and vb_tap_trim (40 samples at ss_1v62_m40).
   * - R3.5
     - A reversed decoder, a hold that never releases or a follower that cannot reach its tap passes every row.
     - medium
     - function ends at code 12 and judges vb against tap 12. fbb judges vb against the tap of each code. The follower now reaches the top taps at 125 C (doc/failures/vb_top_taps.md).
     - vb_tap_function and vb_tap_fbb at every corner.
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
