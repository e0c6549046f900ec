# itaki-filter datasheet

itaki-filter is a fully differential second-order Butterworth low-pass filter for SKY130 SoCs, placed in front of an ADC. Its -3 dB frequency is about 5 MHz. Common-mode interference from nearby logic stays common mode up to 30 MHz, where the OTA's CM-to-DM rejection after a one-time production trim is about 100 dB at the trim temperature and supply and at least 65 dB from -40 to 125 C at either supply (`make overtemp`, tables below), against the specification's 50 dB.

The filter is a gm-C loop of four folded-cascode OTAs. Each OTA's pfet_01v8_lvt input pair sits in its own n-well, with the bodies on a DC bias vb instead of on the common source. A capacitor Cc (637 fF, with a 2 k resistor in series) runs from each gate to the pair's common source. Where the body effect eta matches the capacitances at the common source, the common-mode current into the tail node cancels, and with it the CM-to-DM current that a mismatched pair would otherwise produce. vb comes from a 16-tap resistor string, one tap per trim code, so the production trim sets eta for all four OTAs at once. The filter capacitors are reduced by Cc, so the differential response does not depend on Cc.

## Block diagram

```
              vcm                      trim0..3, inphase0..3, rst_n
               |                              |
 inp --Rs--+--[G1]--+--node1--+--[G3]--+--node2--+-- outp
 inn --Rs--+        |  C1     |        |  C2     |-- outn
                    +--[G2]---+        |         |
                    +--[G4]------------+---------+
   [bias] --I0--> each OTA, vbgen         [trim_decoder] --sel--> [vbgen] --vb--> every pair well
```

G1 drives node 1, G2 damps it, G3 integrates into node 2 and G4 closes the loop. With equal transconductances and C2 = 2 C1 the response is Butterworth with unity DC gain. The bias block is a constant-gm reference on res_high_po with its own start-up. Its resistor is eight short pieces, which halves its rise with temperature, and its mirrors are cascoded, so the OTAs' current hardly follows the supply. It scales the OTAs' current slightly with the trim code, so the -3 dB frequency does not follow the body bias. The V_B generator is a replica of the input pair, the resistor string, a one-hot transmission-gate multiplexer, a follower and a 23.6 pF bypass. Its wells are held at vdd until the supply and the bias are up.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one analog supply |
| inp, inn | input | CM 0.55 V | characterised with 50 ohm per side. Apply the inputs' common mode and vcm together with vdd or after it. Ahead of the supply, they forward-bias the pair of G1 by more than 0.3 V at 125 C. |
| outp, outn | output | CM 0.55 V | 0.5 pF per side to vss is part of C2, so that is the load the response was characterised with |
| vcm | input | 0.55 V | CM reference for the CMFB and the replica, gates only; order at power-up as for inp, inn |
| trim0 to trim3 | input | CMOS, vdd | trim code, trim0 is the LSB, static in use |
| inphase0 to inphase3 | input | CMOS, vdd | in-phase trim code, inphase0 is the LSB; in this release the pins reach the decoder only and have no effect on the filter, so tie them to a fixed level (the in-phase trim is not yet in the OTAs) |
| rst_n | input | CMOS, vdd | low selects code 8 for both codes whatever trim0 to trim3 and inphase0 to inphase3 hold |

## Electrical characteristics

The table below is written by `make tables` from the last `signoff run` of each configuration, and its captions name the run. The tables now in this file come from `.ci/run` on a clean clone of commit 67d5ba9, whose verdict for signoff/itaki.toml is OPEN: the six rows marked missed are our own rows on the null over temperature and with a threshold imbalance and the trim gain in the filter, each listed in signoff/pending with its reason. Min and max are taken over the three corners (tt_1v80_27, ss_1v62_m40 and ff_1v98_125, each with its own process, supply and temperature) and over the conditions listed beside each row. Typ is tt_1v80_27. In every analog row the OTA is the extracted drawn core, and the bias, V_B generator, decoder and filter capacitors are schematic. The rows whose names end in code0 or code15 hold the filter at the ends of the trim range, since the trim may keep any code. The model_agreement rows compare the rejection model with the transistors, with the width imbalance and with a 2 mV gate offset.

The -3 dB frequency stays within the specification's 3.5 to 6.5 MHz over the supply and temperature ranges. At the points simulated (the three process corners, each with its own passives, at -40 and 125 C with 1.62 and 1.98 V, and the three locked corners, each at codes 0, 8 and 15) it spans 3.61 MHz (slow, 125 C, 1.62 V, code 15) to 6.30 MHz (fast, -40 C, 1.98 V, code 15), 3 % inside the window at each end (rows f3db_temp, f3db_code0_temp and f3db_code15_temp, CI run of commit 67d5ba9). Scratch runs of all 16 codes and of temperatures between the ends at the binding points found no figure beyond those two. With the process's resistors and capacitors at the opposite corner (fast transistors with high passives, slow with low) the window is not held at every temperature and supply: 3.44 MHz at fast, high passives, 125 C, 1.62 V and 6.53 MHz at slow, low passives, -40 C, 1.98 V, code 15 (doc/crossings.md). How the bias and capacitors were chosen is in doc/failures/f3db_supply.md.

<!-- make tables: begin -->
Generated by `make tables` (itaki/tables.py) from the last `signoff run` of each configuration. Edit the generator, not this block.

### signoff/itaki.toml

Run `signoff run signoff/itaki.toml`, verdict OPEN, on the sources of commit 67d5ba9.

| Row | Parameter | Min | Typ | Max | Unit | Limit | Status | Conditions | Source |
|---|---|---|---|---|---|---|---|---|---|
| ota_rejection | OTA rejection (gm over CM-to-DM transconductance) at ftone, imbalance in pair width, after trim, extracted core | 84.79 | 103.1 | 103.9 | dB | at least 50 | met | every corner | extracted ota, schematic elsewhere |
| filter_rejection | Share of mismatch samples whose filter rejection at ftone after the shared trim is at least rej_min_db | 1 |  | 1 |  | at least 0.9 | met | ss_1v62_m40, mean of 40 samples | extracted ota, schematic elsewhere |
| best_code | Trim code with the least OTA CM-to-DM output at ftone, imbalance in pair width | 2 | 12 | 12 |  | 1 to 14 | met | every corner | extracted ota, schematic elsewhere |
| f3db | Filter -3 dB frequency | 3.796 | 4.728 | 5.768 | MHz | 3.5 to 6.5 | met | every corner | extracted ota, schematic elsewhere |
| hd3 | HD3 at fhd3 with vout_pp differential output | -63.97 | -55.99 | -48.42 | dBc | at most -40 | met | every corner | extracted ota, schematic elsewhere |
| noise | Input-referred noise from fnoise_lo to fnoise_hi, from .noise | 119 | 132.6 | 151.1 | uV | at most 200 | met | every corner | extracted ota, schematic elsewhere |
| supply_current | Supply current, V_B generator included | 0.9868 | 0.9868 | 0.9868 | mA | at most 1.6 | met | tt_1v80_27 | extracted ota, schematic elsewhere |
| forward_bias | Largest source-to-body forward bias of any input pair or the replica, over both supply ramps and every code, at 125 C | 0.1978 | 0.2141, 0.2205 | 0.2314 | V | at most 0.3 | met | every corner, at temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| function_typical | Whole circuit from power-up in a transient: passband gain at fhd3 | 0.003025 | 0.003025 | 0.003025 | dB | -1 to 1 | met | tt_1v80_27 | extracted ota, schematic elsewhere |
| function | Whole circuit from power-up in a transient: passband gain at fhd3 | -0.01955 | 0.003025 | 0.003025 | dB | -1 to 1 | met | every corner | extracted ota, schematic elsewhere |
| cmfb_margin | Phase margin of the CM loop at each filter node, every CMFB loop through the node broken together, worst node | 81.7 | 81.7 | 83.31 | deg | at least 45 | met | every corner | extracted ota, schematic elsewhere |
| vb_margin | Phase margin of the V_B follower with its wells and bypass | 82.95 | 85.39 | 87.67 | deg | at least 45 | met | every corner | extracted ota, schematic elsewhere |
| startup | Bias current within 5% of its final value, after the supply ramp ends | 0 | 0, 0 | 0.125 | us | at most 10 | met | every corner, at ramp_us=1; ramp_us=100 | extracted ota, schematic elsewhere |
| model_agreement | Model against transistors on OTA rejection at ftone, code 8 | 0.421 | 0.421 | 0.421 | dB | at most 3 | met | tt_1v80_27 | model against transistors (extracted ota, schematic elsewhere) |
| logic_bench | Failures of the self-checking trim-logic bench | 0 | 0 | 0 |  | at most 0 | met | no analog corner | RTL and its synthesised cells, Verilator and Icarus |
| logic_reset | Unknown outputs in the reset test | 0 | 0 | 0 |  | at most 0 | met | no analog corner | RTL and its synthesised cells, Verilator and Icarus |
| flow_setup | Worst setup slack at the slow corner, 5% derate | 9.758 | 9.758 | 9.758 | ns | at least 0 | met | no analog corner | decoder routed by the stock flow, slow and fast Liberty |
| flow_hold | Worst hold slack at the fast corner, 5% derate | 0.3779 | 0.3779 | 0.3779 | ns | at least 0 | met | no analog corner | decoder routed by the stock flow, slow and fast Liberty |
| flow_violations | Routing and DRC violations of the routed trim logic | 0 | 0 | 0 |  | at most 0 | met | no analog corner | decoder routed by the stock flow, slow and fast Liberty |
| ota_rejection_fhigh | OTA rejection at fhigh after trim, extracted core | 60.83 | 63.78 | 65.99 | dB | at least 40 (stretch) | stretch, not gated | every corner | extracted ota, schematic elsewhere |
| cc_benefit | OTA rejection at ftone, trimmed, less the same with Cc removed | 38.07 | 38.07 | 38.07 | dB | at least 15 (stretch) | stretch, not gated | tt_1v80_27 | extracted ota, schematic elsewhere |
| best_code_temp | Trim code kept with the 1 % width imbalance (worse side) at -40 and 125 C and 1.62 and 1.98 V, extracted core | 1 | 1, 13, 15, 15 | 15 |  | 1 to 14 | missed | every corner, at temp=-40 vdd=1.62; temp=-40 vdd=1.98; temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| depth_temp | Largest of the 16 CM-to-DM readings over the kept one (shallower side), width imbalance, at -40 and 125 C and both supplies | 1.633 | 5.01, 11.71, 9.979, 10.14 | 19.78 | dB | at least 10 | missed | every corner, at temp=-40 vdd=1.62; temp=-40 vdd=1.98; temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| cc_benefit_temp | Trimmed rejection over the trimmed rejection with both Cc removed (worse side), at -40 and 125 C and both supplies | 11.15 | 16.9, 26.53, 20.14, 17.95 | 37.18 | dB | at least 15 | missed | every corner, at temp=-40 vdd=1.62; temp=-40 vdd=1.98; temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| depth | Largest of the 16 CM-to-DM readings over the kept one (shallower side), width imbalance, extracted core | 12.63 | 20.71 | 20.71 | dB | at least 10 | met | every corner | extracted ota, schematic elsewhere |
| cc_benefit_corners | Trimmed rejection over the trimmed rejection with both Cc removed (worse side), width imbalance, extracted core | 23.25 | 38.07 | 38.07 | dB | at least 15 | met | every corner | extracted ota, schematic elsewhere |
| best_code_offset | Trim code with the least OTA CM-to-DM output at ftone, 2 mV gate offset on side p, the worse of +2 and -2 mV | 0 | 13 | 13 |  | 1 to 14 | missed | every corner | extracted ota, schematic elsewhere |
| depth_offset | Largest OTA CM-to-DM reading over the 16 codes against the kept one, 2 mV gate offset on side p, the shallower of +2 and -2 mV | 2.64 | 2.64 | 4.595 | dB | at least 10 | missed | every corner | extracted ota, schematic elsewhere |
| ota_rejection_offset | OTA rejection (gm over CM-to-DM transconductance) at ftone after trim, 2 mV gate offset on side p, the worse of +2 and -2 mV, extracted core | 69.57 | 72.88 | 79.75 | dB | at least 50 | met | every corner | extracted ota, schematic elsewhere |
| model_agreement_offset | Model against transistors on OTA rejection at ftone, code 8, with 2 mV in series with the inp gates (worse sign) | 0.086 | 0.086 | 0.086 | dB | at most 3 | met | tt_1v80_27 | model against transistors (extracted ota, schematic elsewhere) |
| vb_tap_step_trim | \|v(vb) - v(tap of the kept code)\| over the tap step on vb's side, at the operating point after the kept code is applied again | 0.0146 |  | 0.3558 |  | at most 0.5 | met | ss_1v62_m40, 40 samples | extracted ota, schematic elsewhere |
| filter_trim_gain | Share of mismatch samples whose filter rejection at ftone at the kept code is at least 6 dB above that at code 8 | 0.025 |  | 0.025 |  | at least 0.525 | missed | ss_1v62_m40, mean of 40 samples | extracted ota, schematic elsewhere |
| f3db_code0 | Filter -3 dB frequency at trim code 0, reset released | 3.902 | 4.805 | 5.772 | MHz | 3.5 to 6.5 | met | every corner | extracted ota, schematic elsewhere |
| f3db_code15 | Filter -3 dB frequency at trim code 15, reset released | 3.714 | 4.741 | 5.897 | MHz | 3.5 to 6.5 | met | every corner | extracted ota, schematic elsewhere |
| f3db_temp | Filter -3 dB frequency at code 8 (reset held) at -40 and 125 C and 1.62 and 1.98 V | 3.669 | 4.664, 4.852, 4.483, 4.599 | 6.11 | MHz | 3.5 to 6.5 | met | every corner, at temp=-40 vdd=1.62; temp=-40 vdd=1.98; temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| f3db_code0_temp | Filter -3 dB frequency at trim code 0 at -40 and 125 C and 1.62 and 1.98 V | 3.805 | 4.74, 4.865, 4.598, 4.68 | 6.077 | MHz | 3.5 to 6.5 | met | every corner, at temp=-40 vdd=1.62; temp=-40 vdd=1.98; temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| f3db_code15_temp | Filter -3 dB frequency at trim code 15 at -40 and 125 C and 1.62 and 1.98 V | 3.609 | 4.611, 4.953, 4.446, 4.654 | 6.304 | MHz | 3.5 to 6.5 | met | every corner, at temp=-40 vdd=1.62; temp=-40 vdd=1.98; temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| hd3_code0 | HD3 at fhd3 with vout_pp differential output, trim code 0, reset released | -65.73 | -58.69 | -51.35 | dBc | at most -40 | met | every corner | extracted ota, schematic elsewhere |
| hd3_code15 | HD3 at fhd3 with vout_pp differential output, trim code 15, reset released | -62.56 | -54.49 | -47.38 | dBc | at most -40 | met | every corner | extracted ota, schematic elsewhere |
| noise_code0 | Input-referred noise from fnoise_lo to fnoise_hi, from .noise, trim code 0, reset released | 122.9 | 137 | 155.8 | uV | at most 200 | met | every corner | extracted ota, schematic elsewhere |
| noise_code15 | Input-referred noise from fnoise_lo to fnoise_hi, from .noise, trim code 15, reset released | 118.5 | 129.2 | 145.2 | uV | at most 200 | met | every corner | extracted ota, schematic elsewhere |
| vb_tap_step_function | Whole circuit from power-up with the pins at code 12 after reset, \|v(vb) - v(tap12)\| over the last period, over the tap step on vb's side | 0.0711 | 0.0711 | 0.1315 |  | at most 0.5 | met | every corner | extracted ota, schematic elsewhere |
| vb_settle | Whole circuit from power-up, time from the step of the pins from code 8 to code 12 until vb stays within 5 mV of its final value | 0.9671 | 1.385 | 1.709 | us | at most 5 | met | every corner | extracted ota, schematic elsewhere |
| vb_tap_step_fbb | Largest \|v(vb) - v(tap)\| over the 16 codes as a share of the tap step on vb's side, each read at the end of its settled window, at 125 C | 0.2183 | 0.2533, 0.3127 | 0.3678 |  | at most 0.5 | met | every corner, at temp=125 vdd=1.62; temp=125 vdd=1.98 | extracted ota, schematic elsewhere |
| vb_tap_step_fbb_corner | Largest \|v(vb) - v(tap)\| over the 16 codes as a share of the tap step on vb's side, each read at the end of its settled window, at the corner's own temperature and supply | 0.1707 | 0.1707 | 0.3678 |  | at most 0.5 | met | every corner | extracted ota, schematic elsewhere |

### signoff/ota.toml

Run `signoff run signoff/ota.toml`, verdict PASS, on the sources of commit 67d5ba9.

| Row | Parameter | Min | Typ | Max | Unit | Limit | Status | Conditions | Source |
|---|---|---|---|---|---|---|---|---|---|
| ota_gm | Differential transconductance at 1 MHz, outputs held at vcm, I0 from the bench, zero body bias | 215.1 | 258.6 | 306 | uS | 150 to 450 | met | every corner | extracted ota alone |
<!-- make tables: end -->

On the extracted core the trim search keeps codes 11 and 12 at tt, 4 at ss and 6 and 7 at ff with one pair 1 % wider than the other (side p wide, side n wide), and 13, 2 and 0 with 2 mV in series with one side's gates. Over 40 mismatch samples at ss_1v62_m40 the filter rejection after the trim was at least 95.3 dB (filter_rejection counts the samples at or above 50 dB). The trim adds little of that. The kept code beats code 8 by a median of 1.4 dB, and by 6 dB or more in only 2 of the 40 samples (row filter_trim_gain, open), because under the kit's mismatch the filter's CM-to-DM gain is set by the threshold imbalance of the first OTA's input pair, which the code cannot null (doc/filter_mismatch.md). The test conditions are the specification's: ftone = 30 MHz, fhigh = 100 MHz, HD3 at 1 MHz with 100 mVpp differential output, noise from 1 kHz to 5 MHz.

## Typical curves

Each plot names the run that made it in its footnote.

![Differential response at the three corners](plots/response.png)

![OTA and filter rejection against frequency, trimmed and untrimmed, at tt](plots/rejection.png)

The OTA curves are one OTA with its pair 1 % wider on the inp side. The filter curves are one mismatch sample at tt, with the passband gain over the CM-to-DM gain at each frequency. The null of the trim is narrow, at ftone, and the filter's own roll-off raises its rejection above the passband.

![OTA rejection at 30 MHz against code, model and transistors, at tt](plots/model.png)

The model (`model/rejection.py`, described in doc/model.md) solves the pair's small-signal network with every parameter simulated at the same corner. At tt, in the CI run of commit e14ff63, it agreed with the transistors within 0.42 dB at code 8 with the width imbalance and within 0.09 dB with the 2 mV gate offset, and found the null codes of both within one code.

![Input-referred noise density at the three corners](plots/noise.png)

## Rejection over temperature and supply

A part is trimmed once and then runs from -40 to 125 C on either supply. The tables give the OTA rejection at 30 MHz (gm over the CM-to-DM transconductance, extracted core) at each temperature and supply, with the code kept by a search at 27 C and 1.8 V, beside the rejection that a search at that point would give. Each table keeps its corner's process models and takes the temperature and supply of each line. The width columns have one pair 1 % wider on either side, the threshold columns have 2 mV in series with one side's gates, of either sign. Each figure is the worse of the two sides or signs, and the codes in parentheses are those the two searches keep.

Written by `make overtemp` (itaki/overtemp.py, from the transistor figures of the model bench at each point) on a work tree of commit 67d5ba9, whose netlists differed from the commit in comments only.

| tt_1v80_27 | Width, trimmed at 27 C and 1.8 V | Width, searched here (codes) | Threshold, trimmed at 27 C and 1.8 V | Threshold, searched here (codes) |
|---|---|---|---|---|
| -40 C, 1.62 V | 76.3 dB | 80.4 dB (1, 1) | 66.6 dB | 67.5 dB (4, 4) |
| -40 C, 1.8 V | 88.1 dB | 88.2 dB (11, 11) | 71.1 dB | 71.1 dB (12, 12) |
| -40 C, 1.98 V | 90.3 dB | 91.5 dB (13, 13) | 72.3 dB | 72.3 dB (13, 13) |
| 27 C, 1.62 V | 83.1 dB | 93.8 dB (3, 3) | 69.8 dB | 70.0 dB (9, 9) |
| 27 C, 1.8 V | 103.1 dB | 103.1 dB (11, 12) | 72.9 dB | 72.9 dB (13, 13) |
| 27 C, 1.98 V | 93.8 dB | 97.8 dB (13, 14) | 73.9 dB | 74.0 dB (14, 14) |
| 125 C, 1.62 V | 83.9 dB | 84.7 dB (14, 15) | 74.9 dB | 75.5 dB (5, 4) |
| 125 C, 1.8 V | 81.7 dB | 83.5 dB (15, 15) | 77.2 dB | 77.4 dB (9, 9) |
| 125 C, 1.98 V | 81.4 dB | 83.5 dB (15, 15) | 78.2 dB | 78.3 dB (10, 10) |

| ss_1v62_m40 | Width, trimmed at 27 C and 1.8 V | Width, searched here (codes) | Threshold, trimmed at 27 C and 1.8 V | Threshold, searched here (codes) |
|---|---|---|---|---|
| -40 C, 1.62 V | 71.7 dB | 84.8 dB (2, 2) | 65.4 dB | 69.6 dB (1, 1) |
| -40 C, 1.8 V | 88.1 dB | 88.1 dB (15, 15) | 79.1 dB | 79.1 dB (12, 12) |
| -40 C, 1.98 V | 83.1 dB | 83.1 dB (15, 15) | 83.3 dB | 84.1 dB (14, 14) |
| 27 C, 1.62 V | 82.3 dB | 90.8 dB (8, 8) | 71.6 dB | 73.1 dB (3, 3) |
| 27 C, 1.8 V | 81.0 dB | 81.0 dB (15, 15) | 80.6 dB | 80.6 dB (12, 12) |
| 27 C, 1.98 V | 79.6 dB | 79.6 dB (15, 15) | 83.9 dB | 84.1 dB (13, 13) |
| 125 C, 1.62 V | 77.4 dB | 77.4 dB (15, 15) | 79.4 dB | 80.6 dB (5, 5) |
| 125 C, 1.8 V | 75.5 dB | 75.5 dB (15, 15) | 86.8 dB | 87.2 dB (10, 10) |
| 125 C, 1.98 V | 75.4 dB | 75.4 dB (15, 15) | 91.4 dB | 91.5 dB (11, 11) |

| ff_1v98_125 | Width, trimmed at 27 C and 1.8 V | Width, searched here (codes) | Threshold, trimmed at 27 C and 1.8 V | Threshold, searched here (codes) |
|---|---|---|---|---|
| -40 C, 1.62 V | 76.1 dB | 76.2 dB (2, 2) | 65.9 dB | 66.1 dB (9, 9) |
| -40 C, 1.8 V | 78.0 dB | 79.6 dB (9, 9) | 68.1 dB | 68.1 dB (13, 13) |
| -40 C, 1.98 V | 78.4 dB | 80.7 dB (9, 9) | 68.8 dB | 68.8 dB (13, 13) |
| 27 C, 1.62 V | 80.3 dB | 80.3 dB (0, 0) | 68.3 dB | 68.4 dB (10, 10) |
| 27 C, 1.8 V | 83.4 dB | 83.4 dB (0, 0) | 70.0 dB | 70.0 dB (14, 14) |
| 27 C, 1.98 V | 84.1 dB | 84.6 dB (6, 6) | 70.7 dB | 70.7 dB (14, 15) |
| 125 C, 1.62 V | 89.5 dB | 93.7 dB (2, 2) | 73.4 dB | 76.9 dB (0, 0) |
| 125 C, 1.8 V | 85.6 dB | 99.0 dB (6, 6) | 74.8 dB | 78.8 dB (0, 0) |
| 125 C, 1.98 V | 84.2 dB | 103.9 dB (7, 7) | 75.5 dB | 79.7 dB (0, 0) |

After one trim at 27 C and 1.8 V the width imbalance keeps at least 71.7 dB and the threshold imbalance at least 65.4 dB anywhere in the range, so the specification's 50 dB holds with either kind. The null itself does not. Away from the trim point the width null leaves the codes (the search keeps 14 or 15 at 125 C on tt and 15 at most points of ss), and a threshold imbalance never has a null deeper than a few dB, because the two kinds need different ratios of capacitance at the common source and the ratio that nulls one moves with temperature (doc/null_kinds.md). A search at each point would gain under 5 dB at 22 of the 27 width points and at every threshold point, and 8.5 to 19.7 dB where the width null lies deep at that point (tt at 27 C and 1.62 V, ss at -40 C and at 27 C with 1.62 V, ff at 125 C with 1.8 and 1.98 V). The own rows that ask for a null at those points are open in signoff/pending.

## Trim procedure

The trim is done once, in production test, and the code is stored outside the macro (fuses or NVM). Every rejection figure in this datasheet is judged after a trim at the same corner. The pins inphase0 to inphase3 have no effect in this release and are held at a fixed level; the two-tone procedure of the in-phase trim comes with the knob in the OTAs. The tester applies the following.

1. Power the macro up as described below, with rst_n low.
2. Drive both inputs from 50 ohm sources at 0.55 V DC with the same tone, 100 mVpp at 30 MHz and in phase on inp and inn, with no differential signal. 100 mVpp is the amplitude at which the tail's headroom and the forward body bias were checked (`make cmtone`).
3. Take rst_n high and set the trim pins to code 0.
4. For each code from 0 to 15: set the pins, wait at least 5 us for vb to settle (row vb_settle), then read the differential output at 30 MHz as a complex value against the drive's phase. Exchange the two drive leads at the fixture, read again, and take the mean of the two complex readings. The reading of the code is the magnitude of that mean.
5. Keep the code with the least reading. On a tie, keep the code nearest 8, and between two codes equally far from 8 the higher one.
6. Store the code, and apply it to the pins at every power-up after rst_n goes high.

At the kept code the differential output is under 2 uVpp for the 100 mVpp tone (the filter rejection after the trim was at least 95.3 dB, with a median of 104.4 dB, in the mismatch run), so the reading must be narrowband, for example a long coherent ADC record and an FFT. If the kept code is 0 or 15 and the readings still fall toward it, the null lies outside the range. The part is then kept at the end code. In the mismatch run 6 of 40 samples kept an end code, and every one of them met 50 dB.

The drive's own imbalance is a differential input, which the filter passes at 30 MHz with its differential gain there of about 0.03, while the null it must find is a CM-to-DM gain under 1e-6. Read once per code, the kept code at tt holds only while the two sources agree within 2.75 ppm in amplitude and 0.093 mdeg (9 fs) in phase. A 0.1 % amplitude difference moves the kept code from 12 to 0 and a 0.057 degree skew moves it to 1, and either costs 14 to 15 dB (`make tester`, doc/tester.md). The lead exchange in step 4 cancels the sources' imbalance, and in the same bench both exchanged searches kept code 12. It does not cancel an imbalance between the exchange point and the pins, so the exchange must be made as close to the pins as the fixture allows, and the paths beyond it must match within the figures above.

The procedure is the product code in `itaki/trim.py` (with `exchange` for step 4's two readings), which the benches use on the simulated macro.

## Power-up

1. Apply the inputs' common mode and vcm together with vdd or after it. Ahead of the supply, they forward-bias the pair of G1 by more than 0.3 V at 125 C.
2. Hold rst_n low and ramp vdd from 0 to its final value in 1 us or longer. A faster ramp (100 ns, say) forward-biases the input pairs by more than 0.3 V at 125 C while the hold lifts the vb bypass. Ramps of 1 us and 100 us were simulated. The bias current is within 5 % of its final value 0.14 us or less after the ramp ends (row startup).
3. While the supply is low the V_B generator holds the pair wells at vdd. It releases them once the supply qualifier and a copy of the replica both say the bias is up. The largest source-to-body forward bias over both ramps and every code is 0.23 V at 125 C (row forward_bias, limit 0.3 V).
4. With rst_n low the decoder selects code 8. Take rst_n high after the supply has settled (2 us after a 1 us ramp in the function bench) and apply the stored code.
5. vb then settles to within 5 mV of its tap in 0.9 to 1.9 us over the corners (row vb_settle) and stays nearer its own tap than either neighbour, at most 0.36 of the tap step away (rows vb_tap_step_function, vb_tap_step_fbb and vb_tap_step_fbb_corner).

## Area

Only the OTA is drawn. It measures 91.36 x 112.42 um (10,271 um2), including its CMFB, Cc and the resistors, and four of them make 0.041 mm2. The rest of the macro is schematic, so its area is not characterised. The MIM plates alone take 26,700 um2 (C1 4,370 um2, C2 10,600 um2, the vb bypass 11,700 um2), and the decoder routed by the stock flow fits a 42 x 42 um die. Together with the OTAs that is a lower bound of 0.070 mm2 before the bias, the V_B generator and the routing.

![Drawn OTA core](ota_layout.png)

## Not characterised

- The macro's own layout: only the OTA with its CMFB is drawn and extracted. The bias, the V_B generator, the filter capacitors and the decoder are simulated as schematic, and the wiring between blocks is not extracted.
- The routed decoder's netlist is timed by the flow but is not the one simulated in the filter. The filter benches simulate the synthesised netlist of the same RTL.
- Mismatch other than the 1 % pair-width imbalance and the 2 mV gate offset, except in the 40-sample filter_trim run at ss_1v62_m40 and the one-at-a-time runs of doc/filter_mismatch.md.
- Supply rejection, input impedance, loads other than 0.5 pF per side, and common-mode tones above 100 mVpp.
- The filter's rejection with a code trimmed at one temperature or supply and kept at another. The OTA's is in the tables above.
- Noise in a transient. The noise rows come from ngspice's .noise, an estimate.
- The crossings beyond the three corners are recorded in doc/crossings.md, with the cases where the trim keeps an end code.
