# Drawn OTA core

`layout/ota.py` draws the cell `ota` of spice/ota.spice, with the devices of its `cmfb` inside it, as one flat GDS cell on klayout.db. It reads every device size and count from spice/ota.spice and spice/cmfb.spice, so a resize in the schematic needs no edit here. The script refuses a schematic that it cannot draw as two mirror halves, for example a side B device whose nets are not the mirror of its side A partner, an odd tail finger count, or a device with `nf` other than 1.

## Floorplan

The vertical axis at x = 0 splits the core into side A (inp, fn, outn, tn, senn) on the left and side B (inn, fp, outp, tp, senp) on the right. From the top down the rows are:

| Row | Devices | Well |
|---|---|---|
| PMOS cascodes | xcpn, xcpp | vdd |
| tail and PMOS sources | xtl (half a side), xtpn, xtpp | vdd |
| Cs, above the pair | xcs | |
| input pair, Cc on either side | xpa, xpb, xcca, xccb | own well on vb, n-tap ring, p-tap guard ring |
| folding sinks | xsfn, xscn, xsfp, xscp | substrate |
| NMOS cascodes | xncn, xncp | substrate |
| bias diodes and CMFB loads | xnd, xnbp, xnvcp, xncm, xnvcn, xcm.xnc, xcm.xnm | substrate |
| CMFB sense pairs | xcm.xb1 xcm.xb2, then xcm.xa2 xcm.xa1 | one well each, on its tail |
| PMOS diodes and CMFB tails | xpd, xpvcn, xpvcp, xcm.xpd, xcm.xta, xcm.xtb | vdd |

Everything from the NMOS cascode row up is drawn once and mirrored, devices, wires and vias alike, so every coupling on side A has an exact twin on side B. The two bottom rows are not mirrored, and we keep them below the cascodes so that they stay away from the pair. Each row ends in a dummy whose terminals are all tied to the well or substrate net. In the CMFB the two sensing devices sit outside and the two reference devices inside, so both sets share one centroid on the axis.

Routing is met1 on the sources and drains and along the gate contacts, met2 across the rows, and met3 between rows. The bias nets bp, vcn and vcp, the supply and the outputs run in met3 lines outside the Cc plates, on both sides. cs runs in met4 on the axis and along the top edge of both Cc plates. Each Cc has its met3 bottom plate on its gate and the top plate (capm) on cs, and Cs has its bottom plate on vss.

The capacitor top plates get one met4 strap each instead of a full cover. Magic counts met4 over capm as met4-to-met3 overlap although the capm sits between them, and a full cover added about 29 fF across each Cc in the extraction.

## Commands

| Command | Result |
|---|---|
| `make layout` | build/layout/ota.gds and doc/ota_layout.png |
| `signoff run signoff/ota.toml --only drc,lvs,pex` | DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction |
| `make coupling` | extracts build/extracted/ota.spice and prints the wiring capacitance of cs, fn, fp, inp and inn |

`layout/coupling.py` exits non-zero when a side A coupling of inp, inn or cs to a drain differs from its mirror on side B by more than 0.02 fF.

## Results

These come from the sizes of spice/ota.spice with xcca and xccb drawn as cs (top) to inp and inn, and were run in a copy of the project whose spice/ota.spice had its estimated wire loads (`cw*`) taken out, because LVS refuses ideal capacitors.

| Check | Result |
|---|---|
| Size | 85.8 um x 75.8 um |
| DRC, KLayout and Magic | no violation (4 to 5 s) |
| LVS | 62 devices and 11 ports match (1 to 2 s) |
| Extraction | 430 fF of wiring (1 s) |
| Fault well_tap_vdd | caught by LVS, vdd and vb shorted |

| Net | Wiring capacitance (fF) |
|---|---|
| cs | 37.64 |
| fn | 13.853 |
| fp | 13.854 |
| inp | 17.513 |
| inn | 17.513 |

The mirror pairs C(inp, fn) and C(inn, fp) (1.607 fF each), C(inp, fp) and C(inn, fn) (0.015 fF each), and C(cs, fn) and C(cs, fp) (2.618 fF each) are equal to the last digit that Magic writes. Note that C(inp, fn) and C(inp, fp) are not a mirror pair. Their difference of 1.59 fF is the gate-to-drain wiring of each half, and a common-mode input meets it on both halves alike, because C(inp, fn) + C(inn, fn) equals C(inp, fp) + C(inn, fp).
