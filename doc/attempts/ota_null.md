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

With the same ideal bias at ss (-40 C, 1.62 V, 4.5 uA, nominal caps) the null moved to 0.25 V of forward bias or beyond, and at ff (125 C, 1.98 V, 9 uA) to about 0.7 V of reverse bias. That span is nearly the whole range of the V_B string, so best_code at the corners is at risk. See doc/failures/null_spread.md.
