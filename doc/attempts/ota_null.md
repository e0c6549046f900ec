# Placing the OTA's CM null

The null sits where C_s = eta C_i. We set Cs (MIM, common source to vss) and swept Cc (MIM, gate to common source) with one OTA whose pair had W +1 % on one side, its bias current from an ideal 5.25 uA source, its outputs held at 0.55 V through ammeters, a CM tone through 50 ohm per side, and vb from an ideal source stepped around the zero-bias source voltage. The figure is gm over the CM-to-DM transconductance at 30 MHz. These were scratch runs of the schematic at tt, 27 C, 1.8 V (`.lib ... tt`, ngspice 45), not sign-off runs.

| Cs | Cc | no Cc | best | vb - V_S at best |
|---|---|---|---|---|
| 80 fF (6.2 um) | 10 um | 76 dB | 87 dB | +0.15 V |
| 80 fF | 12 um | 76 dB | 100 dB | +0.5 V |
| 150 fF (8.5 um) | 13 um | 73 dB | 89 dB | +0.1 V |
| 150 fF | 14 um | 73 dB | 95 dB | +0.3 V |
| 150 fF | 13.3 um | 73 dB | 90 dB | +0.15 V |

The null deepens as it moves to reverse bias, so a larger Cs raises the benefit of Cc mostly by lowering the untrimmed figure. We kept Cs = 150 fF and Cc = 13.3 um (362 fF), which puts the tt null near 0.15 V of reverse bias, about code 8.

With the same ideal bias at ss (-40 C, 1.62 V, 4.5 uA, nominal caps) the null moved to 0.25 V of forward bias or beyond, and at ff (125 C, 1.98 V, 9 uA) to about 0.7 V of reverse bias. That span is nearly the whole range of the V_B string, so best_code at the corners is at risk. See doc/failures/null_spread.md and doc/failures/shallow_null.md.

## Second pair (6 fingers of 4/1.0 um)

The pair was changed for HD3 (doc/failures/hd3_cold.md), which moved the null. With Cc = 13.3 um every corner searched to code 0. We then ran the ota_trim bench itself (`signoff sim` on copies of the cells that differ only in Cc, real bias, V_B generator and decoder, 1 % width imbalance) over Cc:

| Cc | tt code, rejection | ss code, rejection | ff code, rejection |
|---|---|---|---|
| 15 um | 0, 81.8 dB | | |
| 16.5 um | 8, 79.3 dB | 4, 72.0 dB | 0, 83.2 dB |
| 17 um | 14, 79.2 dB | 5, 71.3 dB | 2, 80.9 dB |
| 17.4 um | 15, 78.8 dB | 5, 70.6 dB | 14, 80.5 dB |
| 18 um | 15, 77.8 dB | | |

The CM-to-DM reading changes by less than a factor of two across the 16 codes, so the kept code jumps with small changes of Cc. We kept 17 um, the only value tried whose codes all lie inside 1 to 14. After the later sink and cascode resize for saturation at ff, `signoff sim signoff/itaki.toml ota_trim` gave codes 13, 5 and 3 at tt, ss and ff, with 79.0, 71.1 and 84.6 dB. The tt code misses the plan's aim of 6 to 9, and the benefit of Cc at tt (13.8 dB) misses the stretch row's 15 dB.

## Third cut: a null that the trim reaches

The review of the first cut found that the quadrature part never changed sign at any corner and that the readings spanned under 4 dB (doc/failures/null_floor.md). These scratch runs used the ota_trim testbench in a script of our own (real bias, V_B generator and decoder, W +1 % on the inp side, outputs held at vcm, CM tone through 50 ohm, all 16 codes by alter in one run), at the three corners with the kit's continuous models. They were not sign-off runs. "Crossing" is the code where the quadrature part changes sign, "kept" is the least reading, and "depth" is the largest reading over the least.

### Attempt 1: a longer tail

The plan's budget asked for a tail with Vdsat under 0.1 V at ss_1v62_m40 and g_ss under a tenth of w C_s.

| Tail (6 fingers) | tt crossing | ss crossing | ff crossing | kept |
|---|---|---|---|---|
| 8/1.5 um (landed) | none | none | none | 13, 5, 3 |
| 24/4 um | 9.7 | about 23 | about -0.5 | 0 at all three |
| 48/4 um | about -5 | 1.5 | about -31 | 0 at all three |

Crossings outside 0 to 15 are extrapolated. Cc and Cs unchanged. The long tail lowers g_ss about two-fold, yet the in-phase part at the quadrature crossing stayed near 3e-8 A/V at tt, as large as the untrimmed reading. An ideal tail current left it too, which showed that g_ss was not the floor.

### Attempt 2: capacitors that follow eta

MOS capacitors of the pair's kind (pfet_01v8, pfet_01v8_hvt and pfet_01v8_lvt, 4 fingers of 5/2 or 6 fingers of 4/1 um a side, gate on the input, channel on cs, body on vb) were meant to make C_s / C_i follow eta over the corners. Each moved the quadrature part by +2.2e-8 to +3.4e-8 A/V alike at tt, ss and ff, mostly through their junctions on cs, and flattened the code's effect. No tracking.

### Attempt 3: Cc and Cs with the 48/4 um tail

A grid of Cs (5, 6.5, 8 um) and Cc (15, 17, 19 um) put the crossing inside the codes at some corners (Cs 6.5, Cc 17: tt 7.6, ss 9.3, ff none), but the least reading sat at code 0 in most cells of the grid, because the in-phase part grew with the code. That would fail best_code.

### Attempt 4: a resistor in series with Cc (kept)

A resistor between each gate and its Cc gives C_i an in-phase part. At tt, with the landed tail and an ideal 2 k, the least reading moved onto the crossing (kept 8, crossing 7.2, depth 14.7 dB). A res_high_po of w = 0.69, l = 3 um then went into the cell. With it, the 48/4 um tail and Cs over 4 to 7.5 um, Cs = 4.5 um gave:

| Corner | Kept | Crossing | Depth | Rejection |
|---|---|---|---|---|
| tt_1v80_27 | 10 | 9.0 | 18.3 dB | 102 dB |
| ss_1v62_m40 | 3 | 4.4 | 15.6 dB | 90 dB |
| ff_1v98_125 | 8 | 6.2 | 17.3 dB | 102 dB |

The corner spread comes out right because the long tail's drain capacitance on cs grows as ss -40 C squeezes its Vsd, where eta is largest. The same capacitance follows the supply, so at the other supply of a corner the null moves (doc/null_budget.md).
