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
