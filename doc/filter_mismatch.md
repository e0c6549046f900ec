# The filter under one mismatch at a time

Under the kit's random mismatch the filter's trim buys little. In the 40 filter_trim samples at ss_1v62_m40 the kept code beats code 8 by a median of 1.4 dB, and 2 of them by 6 dB or more (row filter_trim_gain, `make mc VDD=1.62` on commit 7b9977a). To see which imbalance sets the filter's CM-to-DM gain, we ran the whole filter with one imbalance at a time, each at its one-sigma size from the kit's own mismatch model, and repeated the trim search for each.

## How the runs are made

`make filtermismatch` runs the bench filter_mismatch at ss_1v62_m40 with the extracted OTA core and the kit's random mismatch switched off (`--samples 0`), so the only imbalance is the one placed. For an imbalance in one OTA the bench gives that OTA its own copy of the core, so the other three stay balanced. Each run does the trim search on the filter's CM-to-DM gain at 30 MHz and then reads the gain again at the kept code and at code 8, beside the passband DM gain at each.

The sizes come from the kit's expressions at the device's own W and L. The threshold figures are the sigma of delvto in the continuous models, the current factor is the sigma of the toxe slope of the ss bin in the discrete models, taken as a share of W, and the MIM capacitors use the sigma of their area term. With n devices a side, the difference between the sides is sqrt(2 / n) times the sigma of one device.

| Kind | Device | W x L (um) | Devices a side | One sigma a device | Side p less side n |
|---|---|---|---|---|---|
| pair threshold | pfet_01v8_lvt | 4 x 1 | 6 | 5.45 mV | 3.14 mV |
| pair current factor | pfet_01v8_lvt | 4 x 1 | 6 | 0.84 % | 0.49 % of W |
| fixed folding sinks, threshold | nfet_01v8 | 8 x 3 | 3 | 0.69 mV | 0.57 mV |
| steered folding sinks, threshold | nfet_01v8_lvt | 4 x 1.5 | 2 | 2.23 mV | 2.23 mV |
| CMFB sense pair, threshold | pfet_01v8_lvt | 4 x 0.6 | 1 | 7.03 mV | 9.94 mV |
| Cc, side p against side n | cap_mim_m3_1 | 17.7 x 17.7 | 1 | 0.026 % | 0.038 % of W |
| C1, side p against side n | cap_mim_m3_1 | 27 x 27 | 3 | 0.017 % | 0.014 % of W |
| C2, side p against side n | cap_mim_m3_1 | 27.5 x 27.5 | 7 | 0.017 % | 0.009 % of W |

The pair threshold runs cover all four OTAs. The other device kinds were run in G1, whose gates take the CM tone straight from the inputs, and in G3, which sits inside the loop.

## Results

The run was `make filtermismatch` on the sources of commit 7b9977a (33 searches, 28 minutes with two ngspice runs at once). The CM-to-DM gain is in dB of the tone at the inputs. The span is the largest of the 16 readings over the least.

| Imbalance | In | Kept code | CM-to-DM at kept (dB) | at code 8 (dB) | Span (dB) |
|---|---|---|---|---|---|
| none | - | 0 | -154.2 | -149.3 | 7.5 |
| pair threshold +3.14 mV | G1 | 2 | -103.7 | -101.2 | 4.9 |
| pair threshold -3.14 mV | G1 | 2 | -103.9 | -101.5 | 4.8 |
| pair current factor +0.49 % | G1 | 4 | -133.8 | -123.3 | 16.3 |
| pair current factor -0.49 % | G1 | 4 | -132.1 | -123.3 | 14.6 |
| steered sinks, either sign | G1 | 10 | -141.3 to -136.1 | -135.4 to -134.4 | 16.5 to 21.6 |
| steered sinks, either sign | G3 | 0 | -131.5 to -131.3 | -131.0 to -129.6 | 0.8 to 1.7 |
| fixed sinks, either sign | G1, G3 | 0 to 13 | -158.0 to -139.3 | -147.8 to -137.1 | 1.4 to 28.3 |
| pair threshold, either sign | G2, G3 | 5 to 15 | -150.7 to -143.3 | -146.2 to -143.3 | 1.6 to 6.0 |
| pair threshold, either sign | G4 | 0 | -154.3 to -154.2 | -149.5 to -149.0 | 7.2 to 7.7 |
| pair current factor, either sign | G3 | 0, 15 | -160.2 to -143.2 | -152.2 to -140.6 | 3.1 to 16.9 |
| CMFB sense pair, either sign | G1, G3 | 0, 2 | -158.2 to -151.6 | -149.4 to -149.2 | 4.5 to 11.8 |
| Cc, either sign | G1, G3 | 0, 1 | -158.7 to -151.3 | -150.3 to -148.1 | 5.3 to 11.3 |
| C1, C2, either sign | - | 0 to 9 | -154.5 to -150.1 | -150.1 to -148.5 | 6.9 to 9.0 |

The bench's own table, with every run on its own line and the rejection (passband gain over CM-to-DM gain) beside each figure, is printed on stderr and kept in build/filtermismatch/summary.txt.

## What limits the filter

The threshold imbalance of G1's input pair sets the filter's CM-to-DM gain. At one sigma it gives -104 dB at the kept code, 27 dB above the next (the steered sinks of G3 at -131 dB, G1's current factor at -132 to -134 dB) and 30 dB or more above the rest. The trim gives it back only 2.5 dB against code 8, because its readings span under 5 dB: this is the threshold case of doc/null_kinds.md, whose in-phase part lies off the line that the code moves along. The current factor behaves like the width imbalance that the design was set for, and the trim takes 10 dB off it.

G1 dominates because its gates carry the full input CM tone. G2 to G4 see only what the loop and the CMFB leave of it, so even a one-sigma threshold in their pairs stays under -143 dB.

So the filter's rejection under mismatch, about 100 dB at ss_1v62_m40, comes from G1's pair threshold, and the trim would only help it once one code nulls the threshold kind as well as the width kind. Larger pair devices would lower the threshold sigma as the square root of their area, which moves the rejection but not the trim gain.

## What was not run

One corner (ss_1v62_m40) and one sigma of each kind, one kind at a time, so interactions between kinds are not shown. The bias, the V_B generator and the decoder carried no mismatch, and the tail and the cascodes of the OTA were not given an imbalance.
