# itaki-filter

itaki-filter is a trimmed anti-alias filter hard macro for SKY130 mixed-signal SoCs. It is a fully differential second-order Butterworth gm-C low-pass near 5 MHz, meant to sit in front of an ADC beside noisy logic. Each OTA's pfet_01v8_lvt input pair sits in its own n-well on a DC body bias V_B, and a capacitor Cc from each gate to the pair's common source nulls the common-mode current into the tail node. Common-mode interference from nearby logic then stays common mode up to 30 MHz. One shared production trim of V_B sets the null for all four OTAs.

```
              vcm                      trim0..3, inphase0..3, rst_n
               |                              |
 inp --Rs--+--[G1]--+--node1--+--[G3]--+--node2--+-- outp
 inn --Rs--+        |  C1     |        |  C2     |-- outn
                    +--[G2]---+        |         |
                    +--[G4]------------+---------+
   [bias] --I0--> each OTA, vbgen         [trim_decoder] --sel--> [vbgen] --vb--> every pair well
```

G1 feeds node 1, G2 damps it, G3 integrates into node 2 and G4 closes the loop. With equal G and C2 = 2 C1 the response is Butterworth with unity DC gain. Every analog block is kit transistors, resistors and capacitors, and the decoder is synthesised to sky130_fd_sc_hd cells and simulated as transistors. One OTA with its CMFB is drawn (`make layout`), and every bench simulates its extraction in all four OTAs. The rest of the filter stays schematic. A Python model of the pair predicts the rejection against code from parameters simulated at each corner. The datasheet for an SoC integrator is doc/datasheet.md.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one analog supply |
| inp, inn | in | CM 0.55 V | 50 ohm per side in the testbenches |
| outp, outn | out | CM 0.55 V | 0.5 pF per side to vss, counted in C2 |
| vcm | in | 0.55 V | CMFB reference and replica gate, gates only |
| trim0 to trim3 | in | CMOS | trim code, static |
| inphase0 to inphase3 | in | CMOS | in-phase trim code, static; reaches the decoder only for now, because the knob is not yet in the ota core (doc/inphase_trim.md) |
| rst_n | in | CMOS | low selects code 8 for both codes whatever the trim pins hold |

## Blocks

| Cell | File | Content |
|---|---|---|
| `ota` | spice/ota.spice, layout/ota.py | Folded cascode with a 6-finger pfet_01v8_lvt pair (4/1.0 um fingers) in its own well on vb, Cc = 637 fF from the common source to each gate through a 2 k res_high_po, tail of 6 x 48/4 um pfet_01v8, NMOS sinks of 8/3 um units for low flicker noise, two of five steered by the CMFB. Drawn as two mirror halves, 91 x 112 um |
| `cmfb` | spice/cmfb.spice | Differential-difference pair, PMOS lvt, driving the steered sinks |
| `bias` | spice/bias.spice | Constant-gm core on res_high_po with start-up and a supply-qualified rdy. The core resistor is eight short pieces, whose heads halve its rise with temperature, and every mirror from the core to the OTAs is cascoded, so that I0 and the OTAs' current hardly follow vdd. The four OTA outputs come from their own reference, whose per-code branches are sized for +12 % to -7 % of I0 so that f-3dB does not move with the code |
| `vbgen` | spice/vbgen.spice | Pair replica, res_high_po string with the replica at tap 6, one-hot transmission-gate mux, NMOS-input follower with long devices (16/3 um inputs, 64/5 um lvt load) so vb holds the top taps at ss, -40 C, 24 pF bypass, hold PMOS released once a sentinel copy of the replica carries a quarter of its current |
| `trim_decoder` | rtl/trim_decoder.sv | Combinational 4-to-16 one-hot decoder with its complement for the V_B code, and the in-phase code's bits with their complements (ip, ip_n), both forced to code 8 while rst_n is low, synthesised by `make decoder` into build/rtl/trim_decoder.spice |
| `inphase` | spice/inphase.spice | The in-phase knob's first cut: a sense finger on vcm in the pair's well, an NMOS mirror and binary-weighted PMOS units switched back into the common source, DC-return sinks on ib, and MIM capacitors switched off the common source as the conductance rises (Q1). Simulated in place on the extracted core by `make knob`; not yet instanced in `ota` (doc/inphase_trim.md) |
| `itaki_core` | spice/itaki_core.spice | The four OTAs, C1 and C2, bias, vbgen and decoder, with the loop-break points brought out |
| `itaki_filter` | spice/itaki_filter.spice | The macro, which ties the break points of itaki_core |

We departed from the plan in these places.
- Each OTA has two CMFB sense pins (senp, senn) and vbgen has a follower sense pin (vbs), and `itaki_core` brings node 1, node 2 and vb out split into their driving and load sides. The CM loops and the follower loop can then be broken in a testbench, while `itaki_filter` keeps the macro's ports.
- The pair uses 6 fingers of 4/1.0 um a side instead of a shorter gate, because the shorter gate put HD3 over its limit at ss, -40 C (doc/failures/hd3_cold.md).
- There is no MIM Cs. With a width imbalance the trimmed floor is set by the wider device's own drain charge, not by the tail, so each Cc has a series resistor that lines the trim up with that term (doc/failures/null_floor.md). C_s is the tail's drain and its wiring, whose growth at ss -40 C keeps the null inside the codes at all three corners (doc/null_budget.md).
- `bias` scales the OTAs' current with the code, because the body bias moves the pairs' gm by -7 % to +5 % (doc/failures/f3db_code.md). It takes sel0 to sel7 and seln9 to seln15 from the decoder.
- C1 and C2 are 6.35 and 12.7 pF per side, 5.8 % above the 6 and 12 pF of the noise budget. Over the supply and temperature ranges f-3dB spans 1.75 to 1 (CI run of commit 67d5ba9), and the larger capacitors put that span in the middle of the 3.5 to 6.5 MHz window without changing the OTAs' current, on which the null depends (doc/failures/f3db_supply.md).
- The in-phase trim of the plan's next step is built up to its own cell, the pins and the two-step search. Its knob (spice/inphase.spice) is simulated in place on the extracted core but is not yet in the drawn `ota` core, so R_c, Cc and the tail are as before and the inphase pins have no effect; the choices and the eleven recorded attempts are in doc/inphase_trim.md. In place with R_c removed and the tail's gate held, the knob and the two-step search give 87 dB or more at 1, 10 and 30 MHz for both kinds of imbalance at all three corners when each corner has its own Cc, and no one Cc does that yet; that and the items still open are in `signoff/pending`.

## Trim

The trim code is a pin and the search is product code (`itaki/trim.py`). It drives a common-mode tone through 50 ohm per side, steps all 16 codes with `alter` on the trim-pin sources in one ngspice run, reads the differential output at each code and keeps the least. Ties go to the code nearest 8, and between two codes equally far from 8 to the higher one. A missing, repeated, non-finite, negative or unparsed reading, or fewer than 16 codes, is an error and never a code.

When the kept code is 0 or 15 and the readings still fall toward it over the last two steps, the search reports `open_end = 1`: the null lies outside the range. ota_trim also prints the in-phase and quadrature parts of each reading, the code where the quadrature part changes sign, and the depth (the largest reading over the kept one).

A tester's two drives are never balanced well enough for a reading at the null, so the search can take each reading twice, the second time with the drive leads exchanged, and average the two complex readings before the magnitude is taken (`run_search` with `leads` and `exchange`). The source's imbalance then cancels. `make tester` records what an imbalanced drive does to the search with and without the exchange (doc/tester.md).

The null that the code sets serves the width imbalance at the trim temperature. A threshold imbalance needs a ratio of capacitances at the common source 14 % away from the width imbalance's, and the width imbalance's own ratio moves with temperature, so neither gets a deep null from the one code (doc/null_kinds.md). After one trim at 27 C and 1.8 V the OTA still keeps 65.4 dB or more from -40 to 125 C at both supplies with either kind (`make overtemp`, tables in doc/datasheet.md). The rows that ask for the null itself in those cases are open in `signoff/pending`.

The in-phase trim is the second code, for the floor that the V_B code cannot reach (doc/inphase_trim.md). Its search is product code beside the first (`run_two_step_search` in itaki/trim.py): the 16 in-phase codes are read with the CM tone at 1 MHz and V_B at code 8, the least is applied, and the 16 V_B codes are then read at 30 MHz beside it. Both steps keep the tie, open-end and error rules above and take the lead exchange, and both run in one ngspice run, the kept codes set by the run's own control lines. A search whose readings lie more than 200 dB under the passband gain is an error, because its least reading is solver noise and not a null. The knob is not yet in the ota core, so the in-phase readings do not move with the code and the search says so; the benches of the rows still run the one-step search.

`make trim NETLIST=... FINPHASE=1e6 FTONE=30e6` runs the two-step search on a netlist and prints both steps' 16 readings and the kept codes. The default netlist is the width test vehicle, the schematic filter at tt with side p of every OTA pair 1 % wider (build/trim/width_p.spice, written by itaki/width_vehicle.py), because the balanced filter reads only solver noise. On the vehicle the V_B step runs to code 15 with open_end = 1, because the schematic ota lacks the drawn wiring capacitance at the common source that the extracted core has (doc/failures/null_floor.md), and the in-phase step reports that its readings do not move; one run took 70 s at tt. A netlist written by `make mc` carries its own corner, temperature, supply and mismatch seed, so `make trim NETLIST=build/mc/seed07.spice FTONE=30e6` repeats that sample's search. `make size FC=5e6` prints G, C1, C2, Cc and each drawn capacitor from the design equations (the netlists use FC=4.77e6).

## Verification

`signoff` is the project's sign-off tool and must be on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. There are two configurations. `signoff/ota.toml` (kind analog) checks the drawn core: DRC in KLayout and Magic, LVS, capacitance extraction, one row on the OTA alone (its transconductance, bench ota_gm) and a planted well-tap fault. `signoff/itaki.toml` (kind models) includes the locked `signoff/itaki.limits.toml`, lists the leaf cells, gives `ota` its layout so that every bench simulates the extracted core, and holds every bench, our own rows, two planted circuit faults and one logic fault. Open items are in `signoff/pending`, which CI prints.

| Bench | Kind | Rows |
|---|---|---|
| ota_trim | command | ota_rejection, best_code, ota_rejection_fhigh, cc_benefit, depth, cc_benefit_corners, and best_code_temp, depth_temp, cc_benefit_temp at -40 and 125 C with 1.62 and 1.98 V |
| ota_offset | command | best_code_offset, depth_offset, ota_rejection_offset (2 mV in series with the side p gates, each sign) |
| filter_trim | command | filter_rejection, vb_tap_step_trim, filter_trim_gain (40 mismatch samples at ss_1v62_m40) |
| filter_ac | deck, post | f3db, f3db_code0, f3db_code15, the same three at -40 and 125 C with 1.62 and 1.98 V (f3db_temp, f3db_code0_temp, f3db_code15_temp), and a printout of the output CM and of the saturation margin of the pairs, tails, CMFB tails and folding devices at codes 0, 8 and 15 |
| filter_hd3 | deck, post | hd3, hd3_code0, hd3_code15 |
| filter_noise | deck, post | noise, noise_code0, noise_code15, with thermal and flicker parts |
| supply | deck | supply_current |
| fbb | deck, post | forward_bias, vb_tap_step_fbb (125 C), vb_tap_step_fbb_corner (each corner's own temperature and supply) |
| function | deck, post | function_typical, function, vb_tap_step_function, vb_settle |
| cmfb_loop | deck, post | cmfb_margin |
| vb_loop | deck | vb_margin |
| startup | deck | startup |
| model | command | model_agreement (width imbalance), model_agreement_offset (2 mV gate offset), with the model's and the transistors' rejection at every code and both null codes of each case (doc/model.md) |
| logic | command, no corners | logic_bench (Verilator testbench against a reference decode, all 16 codes with rst_n high and low), logic_reset (Icarus, trim pins at x and z with rst_n low, on the RTL and on the synthesised cells) |
| flow | command, no corners | flow_setup, flow_hold, flow_violations: the decoder through the stock ORFS flow on sky130hd, timed at slow and fast Liberty with a 5 % derate against a 20 ns virtual clock (flow/README.md) |
| ota_gm (signoff/ota.toml) | deck | ota_gm |
| cm_tone | deck | none (recorded by `make cmtone`) |
| tester | command | none (recorded by `make tester`) |
| response, rejection_sweep | deck, command | none (curves recorded by `make plots`) |
| filter_mismatch | command | none (recorded by `make filtermismatch`, doc/filter_mismatch.md) |

The rows f3db_code0 to noise_code15, the four vb_tap_step rows, vb_settle, the null rows of ota_trim and ota_offset beyond best_code, filter_trim_gain and model_agreement_offset are our own. vb_settle holds the 5 us that the trim procedure gives each code. The trim may keep any code, so the filter's rows hold at codes 0 and 15 as well as at the default code 8. The vb_tap_step rows divide |vb - tap| by the tap step on vb's side and allow 0.5, so a reversed decoder, a hold that never releases or a follower that lands nearer a neighbouring tap fails them. depth (the largest of the 16 readings over the kept one) and cc_benefit_corners (the kept rejection over the one with Cc removed) fail on a trim that does nothing, which the 50 dB rejection rows do not, and the _temp and _offset rows ask the same of the null at -40 and 125 C and with a gate offset in place of the width imbalance. f3db_temp, f3db_code0_temp and f3db_code15_temp hold the window at -40 and 125 C with both supplies, because the locked fast corner is hot with 1.98 V, where the supply and temperature slopes of f-3dB partly cancel; they miss at ff, -40 C, 1.98 V (doc/failures/f3db_supply.md). filter_trim_gain counts the mismatch samples whose kept code beats code 8 by 6 dB or more. signoff has no median statistic, so the row asks for 21 of 40 (a mean of at least 0.525), which puts the median at 6 dB or more.

| Planted fault | Configuration | Caught by |
|---|---|---|
| pair well tap drawn to vdd | ota.toml | LVS |
| both Cc returned to vss, in the drawing and the schematic | itaki.toml | best_code |
| CMFB sense and reference gates exchanged, in the drawing and the schematic | itaki.toml | cmfb_margin |
| decoder outputs in reversed order (code k drives sel[15-k]) | itaki.toml | logic_bench |

The Cc fault also moves the model: on a patched copy of the sources of commit 71c7732 (the circuits before the 8/3 um ib devices) at tt the model's null goes from code 12 to code 0 and its rejection at code 8 from 92.2 to 64.7 dB, within 0.07 dB of the transistors (doc/model.md).

## Results

Every figure in the two tables below comes from one run of `.ci/run` on a clean clone of commit 67d5ba9 (2026-12-25, 8 cores, empty HOME, the clone beside the project so that both configurations compared the lock, 34 min 49 s of wall time), read from `build/signoff/itaki/spec/values.csv`. The same run fills the tables of doc/datasheet.md (`make tables`). The OTA is the extracted drawn core in every analog row. `signoff run signoff/ota.toml` gave SIGNOFF PASS (lock, DRC, LVS, extraction, ota_gm and the well-tap fault). `signoff run signoff/itaki.toml` gave SIGNOFF OPEN: the lock check passed, 37 of the 43 row items were met, the six missed are our own rows listed in `signoff/pending` (best_code_temp, depth_temp, cc_benefit_temp, best_code_offset, depth_offset, filter_trim_gain), and the three planted faults were caught. Every locked row is met. Commit 67d5ba9 changed the bias (a core resistor of eight short pieces and cascodes on its mirrors), raised C1 and C2 by 5.8 % and gave cmfb_loop 1000 Newton iterations (doc/attempts/f3db_supply.md, attempt 5), so the figures moved from those of the CI run of 3c0faea: f-3dB now meets its rows at -40 and 125 C with both supplies, and at ss_1v62_m40 the null moved from code 4 to 2 with the OTAs' higher current there. The trim table and the paragraph after the tables were read from the run folders of this run. The wall time grew from 22 min 45 s (3c0faea) to 34 min 49 s; the spec check took 1699 s against 1159 s, and the faults 224 s against 46 s.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|---|
| ota_rejection (dB) | at least 50 | 103.1 | 84.8 | 103.9 |
| filter_rejection (share of 40 samples at or above 50 dB) | at least 0.9 | | 1.0 | |
| best_code | 1 to 14 | 12 | 2 | 7 |
| f3db (MHz) | 3.5 to 6.5 | 4.73 | 3.80 | 5.77 |
| hd3 (dBc) | at most -40 | -56.0 | -48.4 | -64.0 |
| noise (uV rms) | at most 200 | 132.6 | 119.0 | 151.1 |
| supply_current (mA) | at most 1.6 | 0.987 | | |
| forward_bias at 125 C, 1.62 V and 1.98 V (V) | at most 0.3 | 0.214, 0.220 | 0.228, 0.231 | 0.198, 0.211 |
| function_typical (dB) | -1 to 1 | 0.003 | | |
| function (dB) | -1 to 1 | 0.003 | -0.020 | -0.015 |
| cmfb_margin (deg) | at least 45 | 81.7 | 81.8 | 83.3 |
| vb_margin (deg) | at least 45 | 85.4 | 87.7 | 83.0 |
| startup after 1 us and 100 us ramps (us) | at most 10 | 0, 0 | 0.125, 0 | 0, 0 |
| model_agreement (dB) | at most 3 | 0.42 | | |
| logic_bench, logic_reset | at most 0 | 0, 0 (no analog corner) | | |
| flow_setup, flow_hold (ns) | at least 0 | 9.758, 0.378 (slow and fast Liberty) | | |
| flow_violations | at most 0 | 0 | | |
| ota_rejection_fhigh (dB, stretch) | at least 40 | 63.8 | 60.8 | 66.0 |
| cc_benefit (dB, stretch) | at least 15 | 38.1 | | |

Our own rows, at the same run:

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_125 |
|---|---|---|---|---|
| f3db_code0, f3db_code15 (MHz) | 3.5 to 6.5 | 4.80, 4.74 | 3.90, 3.71 | 5.77, 5.90 |
| hd3_code0, hd3_code15 (dBc) | at most -40 | -58.7, -54.5 | -51.3, -47.4 | -65.7, -62.6 |
| noise_code0, noise_code15 (uV rms) | at most 200 | 137.0, 129.2 | 122.9, 118.5 | 155.8, 145.2 |
| vb_tap_step_fbb at 125 C, 1.62 V and 1.98 V | at most 0.5 | 0.25, 0.31 | 0.22, 0.28 | 0.31, 0.37 |
| vb_tap_step_fbb_corner | at most 0.5 | 0.17 | 0.33 | 0.37 |
| vb_tap_step_function | at most 0.5 | 0.07 | 0.12 | 0.13 |
| vb_settle (us) | at most 5 | 1.38 | 1.71 | 0.97 |
| vb_tap_step_trim (worst of 40 samples) | at most 0.5 | | 0.36 | |
| depth (dB) | at least 10 | 20.7 | 12.6 | 19.8 |
| cc_benefit_corners (dB) | at least 15 | 38.1 | 23.3 | 37.2 |
| best_code_temp at -40 C with 1.62 and 1.98 V, 125 C with 1.62 and 1.98 V | 1 to 14 | 1, 13, 15, 15 (missed) | 2, 15, 15, 15 (missed) | 2, 9, 2, 7 |
| depth_temp (dB), same points | at least 10 | 5.0, 11.7, 9.98, 10.1 (missed) | 12.6, 8.7, 8.1, 7.2 (missed) | 1.6, 2.3, 12.2, 19.8 (missed) |
| cc_benefit_temp (dB), same points | at least 15 | 16.9, 26.5, 20.1, 18.0 | 23.3, 19.4, 14.1, 11.2 (missed) | 11.2, 14.3, 27.9, 37.2 (missed) |
| best_code_offset | 1 to 14 | 13 | 1 | 0 (missed) |
| depth_offset (dB) | at least 10 | 2.6 (missed) | 4.6 (missed) | 4.5 (missed) |
| ota_rejection_offset (dB) | at least 50 | 72.9 | 69.6 | 79.7 |
| model_agreement_offset (dB) | at most 3 | 0.09 | | |
| filter_trim_gain (share of 40 samples with 6 dB or more) | at least 0.525 | | 0.025 (missed) | |
| f3db_temp at -40 C with 1.62 and 1.98 V, 125 C with 1.62 and 1.98 V (MHz) | 3.5 to 6.5 | 4.66, 4.85, 4.48, 4.60 | 3.80, 3.97, 3.67, 3.76 | 5.89, 6.11, 5.61, 5.77 |
| f3db_code0_temp (MHz), same points | 3.5 to 6.5 | 4.74, 4.86, 4.60, 4.68 | 3.90, 4.02, 3.80, 3.87 | 5.94, 6.08, 5.64, 5.77 |
| f3db_code15_temp (MHz), same points | 3.5 to 6.5 | 4.61, 4.95, 4.45, 4.65 | 3.71, 4.00, 3.61, 3.77 | 5.87, 6.30, 5.61, 5.90 |

The trim on the extracted core, from ota_trim's and ota_offset's printouts:

| Corner | Kept code, side p and side n wide | Quadrature sign change | Depth | Kept code, +2 mV and -2 mV | Quadrature sign change | Depth |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 11, 12 | 10.7, 11.0 | 20.7, 21.9 dB | 13, 13 | 13.0, 12.8 | 2.6, 2.7 dB |
| ss_1v62_m40 | 2, 2 | 4.6, 4.8 | 13.0, 12.6 dB | 1, 1 | 5.2, 5.1 | 4.7, 4.6 dB |
| ff_1v98_125 | 7, 7 | 6.3, 6.6 | 19.8, 20.7 dB | 0, 0 | 9.4, 9.1 | 4.5, 4.7 dB |

The model bench at tt put the width null at code 11 with side p wide in the model and the transistors alike, and with side n wide at 11 in the model and 12 in the transistors. The threshold null was at 14 in the model and 13 in the transistors with either sign of the 2 mV. Over the 40 mismatch samples at ss_1v62_m40 the filter rejection ran from 93.6 dB, with a median of 102.0 dB, and 7 samples kept an end code (four at 0, three at 15). The kept code beat code 8 by a median of 1.3 dB and by 6 dB or more in 1 sample. filter_ac printed an output CM 15 to 18 mV above vcm, no device out of saturation at codes 0, 8 and 15 at the three corners, a least folding margin of 19.5 mV there (an NMOS folding device of G3 at ff, code 0), and an f-3dB spread over codes 0, 8 and 15 of 1.6 %, 5.0 % and 2.2 % at tt, ss and ff; at the f3db rows' point ff, 125 C, 1.62 V, 16 NMOS folding devices sit 3.3 mV out of saturation. filter_noise split the tt noise into 123 uV thermal and 52 uV flicker. Startup reads 0 or a fraction of a microsecond because the bias current is inside its 5 % band at or just after the end of the ramp. The six missed rows and the misses of the plan's aims (best code 6 to 9 at tt, f-3dB spread of 2 %, the null at the other supply of a corner, the crossings, the CM-tone tail margin, the model within 3 dB at the kept code, the width and threshold nulls within one code) are listed in `signoff/pending`.

## Set-up and commands

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45, Yosys, Magic, netgen, KLayout (its binary and its Python module), Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`:

```
make bench CORNER=tt_1v80_27    # every bench at one corner
make test                       # unit tests, the decoder and the drawn core from source, then both sign-off runs
```

| Command | What it does |
|---|---|
| `make layout` | draws the OTA core into build/layout/ota.gds and its picture doc/ota_layout.png |
| `make coupling` | extracts the core and checks every mirror pair of its wiring capacitance against 0.02 fF |
| `make size FC=5e6` | G, C1, C2, Cc and each drawn filter capacitor from the design equations |
| `make trim NETLIST=... FINPHASE=1e6 FTONE=30e6` | the two-step trim search on a netlist (default: the width test vehicle), with both steps' 16 readings |
| `make mc VDD=1.62` | the 40 mismatch samples of filter_trim at ss_1v62_m40, one netlist a seed in build/mc/seedNN.spice and a summary |
| `make cmtone` | a 100 mVpp CM tone at ftone at ss_1v62_m40 and ff_1v98_125, codes 0, 8 and 15: tail margin, peak forward bias, vb ripple |
| `make crossings` | filter_ac, filter_hd3, ota_trim and ota_offset at the corners the specification's ranges allow beyond the locked three, and ota_offset at -40 and 125 C with 1.62 and 1.98 V at each locked corner |
| `make overtemp` | the model bench's transistor figures at nine temperature and supply points of each locked corner's process: the rejection after one trim at 27 C and 1.8 V against a search at each point, for the datasheet |
| `make tester` | the trim search on the whole filter at tt under a 0.1 % and a 0.057 degree drive imbalance, each without and with the lead exchange |
| `make filtermismatch` | the filter's trim search at ss_1v62_m40 with one one-sigma imbalance at a time, sized from the kit's mismatch parameters |
| `make model CORNER=...` | the model bench at one corner, then the model's table against code (`python3 -m model.rejection` also takes `--rc`, `--cc-scale` and a knob file, `--knob`) |
| `make knob CORNER=... KNOB_CASE=p KNOB_OPTIONS=...` | the model bench, then spice/inphase.spice in place on the extracted core's common source at every pair of codes from 1 to 100 MHz, with the two-step codes, the rejection there and the V_B sign change against the in-phase code (doc/inphase_trim.md) |
| `make logic` | the Verilator testbench and the Icarus reset test of the decoder |
| `make flow` | the decoder through the stock flow, with its slacks and violations |
| `make tables` | the electrical-characteristics tables of doc/datasheet.md, from the last `signoff run` of both configurations |
| `make plots` | the datasheet's curves in doc/plots/, each from its own `signoff sim` run |

`.ci/run` installs the Python packages (pytest, numpy and matplotlib, and make and git where they are missing), checks for the tools it cannot install, and calls `make test`. `make mc`, `make cmtone`, `make crossings`, `make overtemp`, `make tester` and `make filtermismatch` are records outside CI.
