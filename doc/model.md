# Rejection model

The model (`model/rejection.py`) predicts the OTA's CM-to-DM transconductance, its rejection at ftone and fhigh and the null code, for every trim code. It is the exact nodal solution of one OTA's input pair driven in common mode through the source resistance, after Blakiewicz, "Technique to improve CMRR at high frequencies in CMOS OTA-C filters", Section 2.1 (eqs. 1 and 2). We solve the network numerically instead of using the paper's approximations, because its eq. 4 has A = 0 for a pure width imbalance and says nothing about where our null sits.

## Network

Each side of the pair (p on inp, n on inn) is the sum of its six fingers. Its channel current into the drain is

    I = gm (v_g - v_s) - gmb v_s + gds (v_d - v_s)

with the body at AC ground. The charge currents are s C_xy v_y into terminal x, where C_xy = dQ_x/dV_y are the charge derivatives that ngspice reports for the BSIM4 device (cgg, cgs, cgd, csg, css, csd, cdg, cds, cdd), plus the source and drain junctions to the body. We use the full set and not the reciprocal Cgs and Cgd of the paper. In saturation the drain charge follows the gate (C_dg is about -5 fF a finger, against 0.001 fF for C_gd), and with a width imbalance that term, not C_gd, sets the quadrature part that the body bias must cancel.

Around the pair:

| Element | Between | Taken from |
|---|---|---|
| R_c | gate and inner Cc plate | the Cc resistor's instance alone, AC source at ftone, real part of 1/Y |
| Cc | inner plate and cs | the MIM instance alone, imaginary part of Y at ftone |
| g_ss + s C_tail | cs and AC ground | 0 V probe in series with the tail fingers, i/v(cs) at ftone |
| g_f + s C_f | each drain and AC ground | 0 V probe between the pair's drains and the folding node, -i/v(fn) at ftone |
| R_source | each gate and its drive | the bench's rsrc (50 ohm) |
| wiring | any two model nodes | every capacitor of the netlist between gates, plates, cs and drains |

Nets outside the model (vdd, vss, vb, bt, ctl, the outputs and the bias lines) count as AC ground. The unknowns are the two gates, the two plates, cs and the two drains, so each frequency and drive is one 7 x 7 complex solve. The output of a side is the current into its folding load. The rejection is the differential output for 0.5 V a side of DM drive over the differential output for 1 V of CM drive, the same ratio ota_trim takes at the OTA's outputs.

## Parameters

The `model` bench (`benches/model.py`) runs the ota_trim testbench (one OTA with the real bias, V_B generator and decoder, outputs held at vcm) on the netlist that signoff simulates at the corner, with the pair width scaled by 1.01 on one side as ota_trim does it. The probes are 0 V sources in a copy of that netlist, and the wiring capacitors from a drain to another model node move to the pair's side of the drain probe, so the probe sees the folding load alone. One ngspice run steps the 16 codes and, at each, reads the fingers' operating point, the probe currents and the transistors' own CM-to-DM output. A second run with DM drive gives the transistors' DM transconductance at each code. The bench writes `parameters.json` in its run folder, and the model reads only that file. `make model CORNER=...` runs the bench and prints the model's table against code.

On the extracted core of commit 0dfa2f6 the netlist has 40 wiring capacitors between model nodes. The largest are cs to vdd (29 fF) and to bt (26 fF), the plates to vss (8.0 fF) and each gate to its own drain (1.6 fF).

## Agreement

`signoff sim signoff/itaki.toml model --corner C` on commit 0dfa2f6 at each corner (the tt figures agree with the model bench of the CI run of commit bd89b4e, which the README records). Extracted OTA core, imbalance on each side in turn, rejection at ftone in dB.

| Corner | Wide side | Code 8, model | Code 8, transistors | Null code, model | Null code, transistors | Error at the kept code |
|---|---|---|---|---|---|---|
| tt_1v80_27 | p | 92.5 | 92.6 | 12 | 12 | 0.4 dB |
| tt_1v80_27 | n | 92.5 | 92.2 | 12 | 12 | -0.8 dB |
| ss_1v62_m40 | p | 81.7 | 81.5 | 4 | 4 | -1.6 dB |
| ss_1v62_m40 | n | 81.7 | 81.5 | 4 | 4 | -0.7 dB |
| ff_1v98_125 | p | 97.5 | 98.0 | 7 | 7 | -1.6 dB |
| ff_1v98_125 | n | 97.5 | 98.4 | 7 | 7 | -3.3 dB |

The row (model_agreement, code 8 at tt, at most 3 dB) reads the worse side, 0.34 dB. The null code agrees at every corner. At the kept code the error stays within the 3 dB aim except on the n side at ff_1v98_125, where the null is 105 dB deep.

The model is symmetric: it gives the same figure with either side wide. The transistors are not, by a code-independent part that half the sum of the two sides' outputs shows (residual_code8_av: 1.9e-10, 4.9e-10 and 1.9e-10 A/V at tt, ss and ff). It is there with no imbalance at all. On the core of commit ddcf8e6 it was 4.8e-10 A/V at tt, and scratch runs of the ota_trim testbench at code 8, tt, on that run's netlists gave 1.4e-10 + 4.6e-10j A/V on the extracted core against 7e-19 + 9e-19j A/V on the schematic OTA. That core coupled the tail gate bt to outp with 0.745 fF and to outn with 0.388 fF, and those capacitors carry current straight into the outputs, outside the pair's network. With the two bt capacitors set equal in the extracted netlist, the residual fell to 1.9e-10 - 0.2e-10j A/V. The difference lies in the lower part of the drawing, below the NMOS cascodes, where the bias-diode and CMFB rows are not mirrored. A Magic extraction of that drawing with the band from y = -39 to -10 um cut away, which leaves that part of bt unconnected to its label, gave bt equal coupling, 0.214 fF, to both outputs. The redrawn core of commit 0dfa2f6, with taller bias and sink rows, couples bt to outp with 0.518 fF and to outn with 0.365 fF, and vcn to outn with 1.72 fF and to outp with 1.26 fF. Near the null this part adds to one side's imbalance current and subtracts from the other's, which is the spread between the p and n rows above. doc/attempts/model_agreement.md records the four attempts at the kept-code aim.

With both Cc returned to vss (the cc_to_vss patch, applied to a copy of the sources of commit 71c7732, whose circuits are those before the 8/3 um ib devices), the model's null moves from code 12 to code 0 at tt, the rejection at code 8 falls from 92.2 to 64.7 dB, and the model still agrees with the transistors within 0.07 dB at every code.

## Threshold imbalance

Real pairs mismatch mostly in threshold, which shifts current from one side to the other and moves gm, gmb and gds without scaling the capacitances. The bench runs the same testbench on the netlist without the width imbalance and with 2 mV in series with the inp drive, each sign in turn. The Cc branch carries no DC, so every device sits where a source in series with the inp pair gates would put it (the ota_offset bench puts the source there), and the model again takes each side's parameters from the fingers' own operating point. `parameters.json` holds these cases under `offset` beside the width cases, and the model's table prints them after the width cases.

`signoff sim signoff/itaki.toml model` on the working tree of commit 2aa92d9 (cells of 307c401), extracted core, rejection at ftone with 2 mV up on the inp gates (the other sign agrees within 0.1 dB):

| Point | Code 8, model | Code 8, transistors | Null code, model | Null code, transistors |
|---|---|---|---|---|
| tt_1v80_27 | 72.40 | 72.49 | 14 | 13 |
| tt_1v80_27 at 125 C | 77.49 | 77.58 | 10 | 9 |
| tt_1v80_27 at -40 C | 70.62 | 70.79 | 13 | 12 |
| ss_1v62_m40 | 69.18 | 69.06 | 2 | 2 |
| ff_1v98_125 | 76.71 | 76.72 | 0 | 0 |
| ff_1v98_125 at -40 C | 68.04 | 68.07 | 13 | 14 |

The row model_agreement_offset (code 8, tt, at most 3 dB) read 0.09 dB, and the error stayed under 0.26 dB (0.251 dB at -40 C, 1.98 V) at the nine temperature and supply points of tt in `make overtemp` on a work tree of commit 67d5ba9, against 0.24 dB on 7b9977a. The threshold null is shallow: its readings span 2.7 dB at tt. doc/null_kinds.md explains why with the model's own parameters.

## Limits of the model

- The tail and folding-load admittances and the Cc parts are read at ftone. At fhigh the model uses them as a conductance and a capacitance, which gave 63.7 dB at the tt null code against ota_trim's 63.7 dB on the core of commit ddcf8e6.
- Couplings from nets outside the model into the outputs are left out, as described above.
- The pair's mismatch is the 1 % width imbalance and the 2 mV gate offset. Capacitor and resistor mismatch and mismatch outside the pair are not in the model.
