Design review table
===================

The plan was reviewed before design work by reading it against the requirements, and again in a second round on two further cases. Each row keeps the failing case, its severity, the fix and what covers it now. "Not run yet" names the part that will bring the check.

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
     - C_s mostly MIM (Cs = 150 fF against an estimated 60 fF of junction and intrinsic parts), string from vdd to vss with the replica at tap 6.
     - ota_trim best_code at all three corners; the fbb bench prints every tap against vb.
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
     - Long-L tail (L = 1.5 um), Cs = 150 fF of MIM.
     - cc_benefit at tt (ota_trim). The model and its closed-form test are not built yet (pending).
   * - 6
     - Body tied to source is no fault that any row catches.
     - high
     - Planted fault "Cc returned to vss" instead.
     - Not built yet (pending, with the other planted faults).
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
     - Long-L tail with Vds well above Vdsat at ss_1v62_m40.
     - Not run yet: the recorded CM-tone transient (make target, pending).
   * - 10
     - f-3dB at the passive-against-transistor crossings fills the row's window.
     - medium
     - tt target 4.77 MHz.
     - Not run yet: the crossing runs (pending).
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
     - Not built yet: the drawn core (pending).
