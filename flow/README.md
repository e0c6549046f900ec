# Trim decoder in the stock flow

The trim decoder (rtl/trim_decoder.sv) is combinational, so its only timing is from the pins trim[3:0] and rst_n to the 32 outputs sel and sel_n. We take it through the stock OpenROAD-flow-scripts (ORFS) flow on sky130hd, from synthesis to the routed and filled GDS, with `flow/trim_decoder/config.mk` and `flow/trim_decoder/constraint.sdc`. ORFS reads the SystemVerilog through Yosys's slang frontend.

The timing is judged against a virtual clock, because the decoder has no clock of its own. Its period is the settling budget of the trim pins. The code is static in use, and during the trim search the tester holds each code for microseconds while vb settles. 20 ns is under 1 % of one step, so a decoder that meets it never lengthens the search, and the period leaves wide room.

| Setting | Value |
|---|---|
| Virtual clock period | 20 ns |
| Input delay, max and min | 4 ns (a fifth of the period), 0.1 ns |
| Output delay, max and min | 4 ns, 0 ns |
| Input transition, max and min | 0.5 ns, 0.1 ns |
| Output load | 50 fF on every sel and sel_n |
| Derate | 0.95 early, 1.05 late, cells and nets |
| Corners of the flow | slow: sky130_fd_sc_hd__ss_100C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 (the PDK's Liberty, since the platform ships only the typical one) |
| Hold slack margin of the flow | 0.05 ns |
| Die and core | 42 x 42 um and 34 x 34 um, 44 % utilisation after routing |
| Port buffers | sky130_fd_sc_hd__buf_2 |

Each sel line drives the gates of one tap switch pair in vbgen (at most about 8 fF for the 0.5 x 1.8 um pfet) and for half the codes a current switch in bias. The 50 fF load covers those gates and a few hundred micrometres of route across the macro. The hold check is real. Every pin-to-output path is timed at its fastest, with the earliest input change 0.1 ns after the edge, against a receiver with no hold time of its own. The die is set by the stock power grid, whose first met4 and met5 straps sit 13.6 um inside the core and need 28.8 um of core width. The decoder is only 46 cells.

## Running it

`make flow` runs the bench through `signoff sim signoff/itaki.toml flow --corner tt_1v80_27`. `python3 benches/flow.py` runs the same steps by itself in build/flow/. The bench calls the ORFS Makefile under `$FLOW_HOME` (default /opt/orfs/flow) with NUM_CORES = 2, and make runs in the work folder, so nothing is written under `$FLOW_HOME`. It then opens the routed database twice in OpenROAD (flow/timing.tcl), once with the slow Liberty for setup and once with the fast Liberty for hold. Each session reads the committed SDC and the flow's extracted SPEF.

| Figure | Row | Source |
|---|---|---|
| setup_slack_ns | flow_setup, at least 0 | worst endpoint of report_checks -path_delay max, slow corner |
| hold_slack_ns | flow_hold, at least 0 | worst endpoint of report_checks -path_delay min, fast corner |
| violations | flow_violations, at most 0 | detailed-route DRC report (5_route_drc.rpt) plus the nets that check_antennas flags on the final database |

The bench exits non-zero and prints no figure if the flow fails or if a report or result is missing or unreadable. It also fails if check_setup finds a port without its delay, if any output ends no timed path, or if the SPEF leaves a driver without parasitics. The parsing is in itaki/flow.py with its tests in tests/test_flow.py.

## Results

The flow bench in `.ci/run` on a clean clone of commit 8c277af, whose decoder carries the in-phase code beside the V_B code, gave the following. Run alone with `make flow`, the bench took about 62 s of wall time on 2 cores on commit bd89b4e, before the in-phase outputs; it was not timed alone since.

| Figure | Value | Worst endpoint |
|---|---|---|
| setup_slack_ns | 9.7582 | sel_n[8] |
| hold_slack_ns | 0.3779 | ip_n[3] |
| violations | 0 | |

The parasitics come from OpenRCX with the platform's single set of rules, not from the minimum and maximum RC corners. The KLayout DRC deck was not run on the GDS (`make drc` of ORFS), and the flow's LVS was not run either.
