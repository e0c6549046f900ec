# Drawn OTA core

`layout/ota.py` draws the cell `ota` of spice/ota.spice, with the devices of its `cmfb` inside it, as one flat GDS cell on klayout.db. It reads every device size and count from spice/ota.spice and spice/cmfb.spice, so a resize in the schematic needs no edit here. The script refuses a schematic that it cannot draw as two mirror halves, for example a side B device whose nets are not the mirror of its side A partner, an odd tail finger count, a device with `nf` other than 1, or an ideal element.

## Floorplan

The vertical axis at x = 0 splits the core into side A (inp, cca, fn, outn, tn, senn) on the left and side B (inn, ccb, fp, outp, tp, senp) on the right. From the top down the rows are:

| Row | Devices | Well |
|---|---|---|
| tail, with the PMOS sources and cascodes beside its top | xpdt (two fingers on the axis), xtl (three a side), xtpn, xtpp, xcpn, xcpp | vdd |
| input pair, with its Cc resistor and Cc on either side | xpa, xpb, xrcca, xrccb, xcca, xccb | own well on vb, n-tap ring, p-tap guard ring |
| folding sinks | xsfn, xscn, xsfp, xscp | substrate |
| NMOS cascodes | xncn, xncp | substrate |
| bias diodes and CMFB loads | xnd, xnbp, xnvcp, xnbt, xncm, xnvcn, xcm.xnc, xcm.xnm | substrate |
| CMFB sense pairs | xcm.xb1 xcm.xb2, then xcm.xa2 xcm.xa1 | one well each, on its tail |
| PMOS diodes and CMFB tails | xpd, xpvcn, xpvcp, xcm.xpd, xcm.xta, xcm.xtb | vdd |

Everything from the NMOS cascode row up is drawn once and mirrored, devices, wires and vias alike, so every coupling on side A has an exact twin on side B. The two bottom rows are not mirrored, and we keep them below the cascodes so that they stay away from the pair. Each row ends in a dummy whose terminals are all tied to the well or substrate net. In the CMFB the two sensing devices sit outside and the two reference devices inside, so both sets share one centroid on the axis. The two CMFB loads sit opposite each other in the bias row.

Each schematic device is one finger, with one exception. The tail diode xpdt is drawn as two fingers of half its width on either side of the axis, with their drains (bt) facing each other, and LVS merges them back into one device. This keeps the tail row symmetric while each tail finger keeps the drain area of the schematic (ad = 0.29 w). The 48 um fingers are taller than the latch-up rule allows between the taps above and below the row, so n-tap posts run up the axis and both ends of the tail row.

Each Cc resistor is a straight res_high_po body placed between the guard ring and its Cc plate, drawn with the layers and dimensions of Magic's own 0.69 um generator. The gate line enters at its top contact, and the bottom contact drops to the met3 tab of the Cc bottom plate (cca or ccb), so the plate nets stay on their own side and never come near the opposite drains. The body sits on field oxide over the substrate. Magic extracts it as `sky130_fd_pr__res_high_po_0p69 l=3`, which LVS matches against the schematic's `res_high_po w=0.69 l=3`.

Routing is met1 on the sources and drains and along the gate contacts, met2 across the rows, and met3 between rows. The bias nets bp, bt, vcn and vcp, the supply and the outputs run in met3 lines outside the Cc plates, on both sides. cs runs in met4 on the axis from the pair to the bottom of the tail row and along the top edge of both Cc plates. Each Cc has its met3 bottom plate on the resistor and the top plate (capm) on cs. The script still draws a Cs above the pair, with its bottom plate on vss, when the schematic has one.

The capacitor top plates get one met4 strap each instead of a full cover. Magic counts met4 over capm as met4-to-met3 overlap although the capm sits between them, and a full cover added about 29 fF across each Cc in the extraction.

## Commands

| Command | Result |
|---|---|
| `make layout` | build/layout/ota.gds and doc/ota_layout.png |
| `signoff run signoff/ota.toml --only drc,lvs,pex` | DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction |
| `make coupling` | extracts build/extracted/ota.spice and prints the wiring capacitance of cs, fn, fp, inp, inn, cca and ccb |

`layout/coupling.py` exits non-zero when a side A coupling of inp, cca or cs to a drain differs from its mirror on side B by more than 0.02 fF.

## Results

These come from the final schematic (series resistors, Cc of 17.7 um, no Cs, 48/4 um tail, 8/3 um devices on ib), through `signoff run signoff/ota.toml` and `make coupling` on commit 0dfa2f6.

| Check | Result |
|---|---|
| Size | 91.36 um x 112.42 um (signoff's area figure 10271 um2) |
| DRC, KLayout and Magic | no violation (5 s) |
| LVS | match (2 s) |
| Extraction | capacitance only (2 s) |

| Net | Wiring capacitance (fF) |
|---|---|
| cs | 78.07 |
| fn | 16.632 |
| fp | 16.632 |
| inp | 7.585 |
| inn | 7.583 |
| cca | 12.948 |
| ccb | 12.950 |

The mirror pairs C(inp, fn) and C(inn, fp) (1.603 fF each), C(inp, fp) and C(inn, fn) (0.015 fF each), C(cca, fn) and C(ccb, fp) (0.0065 fF each), and C(cs, fn) and C(cs, fp) (2.618 fF each) are equal to the last digit that Magic writes. Neither plate couples to the opposite drain. Note that C(inp, fn) and C(inp, fp) are not a mirror pair. Their difference is the gate-to-drain wiring of each half, and a common-mode input meets it on both halves alike.

Most of the wiring on cs belongs to the tail itself (28.5 fF to vdd and 26.2 fF to bt in the first drawing of this tail). Magic gives every 48 um finger 4.0 fF from its drain contact strip to the gate and 3.2 fF from the strip to the well, and this grows with the total tail width. It is part of C_s, so the null was centred on the extracted core: the first drawing, with a 4.5 um Cs and Cc of 17 um, kept code 0 at tt_1v80_27 where the schematic kept 12. Without Cs and with Cc of 17.7 um, the extracted core keeps codes 12, 4 and 7 at tt, ss and ff (doc/null_budget.md).

## Planted faults

Each patch changes the drawing and, for a circuit fault, the schematic in the same way, so LVS still matches and the simulation of the extracted core sees the slip. Every patch applies to the tree with `patch -p1`, and `make decoder layout` and LVS pass in the patched copy except where LVS is the check.

| Patch | Slip | Check |
|---|---|---|
| tests/faults/well_tap_vdd.patch | pair well tap strapped to vdd | LVS (signoff/ota.toml), vdd and vb shorted |
| tests/faults/cc_to_vss.patch | both Cc top plates on vss instead of cs | best_code (signoff/itaki.toml) |
| tests/faults/cmfb_sense_swapped.patch | CMFB sense and reference gates exchanged | cmfb_margin (signoff/itaki.toml) |

With cmfb_sense_swapped the CM loop is positive, the outputs settle at a rail, and at tt_1v80_27 the loop gain of node 1 is 0.0035 at 1 kHz, so the loop measurement finds no unity crossing and cmfb_margin has no value. With cc_to_vss, ota_trim keeps code 0 (open end) at tt_1v80_27 with 0.6 dB of null depth, against code 12 with 21 dB on the unfaulted core.
