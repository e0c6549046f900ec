# Constant-gm current followed the supply

The first constant-gm core had no cascodes. Across 1.62 to 1.98 V at tt its current moved from 5.21 to 6.00 uA, and the pair-equivalent gm from 247 to 274 uS. Together with the resistor corner this would have put the slow corner's gm 8 % below 1/R tracking, taking the filter corner frequency close to the low end of its row.

The wide device (eight lvt fingers at L=0.6) saw its Vds grow with vdd while the diode-connected gm device kept a fixed Vds. Channel-length modulation then raised the current with the supply. A cascode on the NMOS mirror alone changed little.

A diode-connected lvt device now sits under the gm device and biases an identical cascode on the wide device, so the wide device's drain follows pgate and its Vds no longer depends on vdd. The current now moves by 6 % over the supply range, and gm by 4 %. These figures are for the present core, whose devices have L=1 like the pair.
