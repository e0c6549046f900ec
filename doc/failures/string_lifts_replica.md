# Resistor string forward-biases the replica early in a ramp

The first `fbb` runs on the whole filter at tt_1v80_27, 125 C, gave 0.27 V of forward bias in the 1 us ramp and 0.22 V in the 100 us ramp, against 0.17 V once settled. The worst point was at 0.45 to 0.6 V of supply, on the replica.

The string runs from vdd to vss with V_R at tap 6, so before the replica carries any current it divides the supply and puts V_R at 0.57 vdd. At that supply the hold PMOS is barely on and vb is still near 0 V, so the replica's source junction is forward-biased by the divider alone.

The upper end of the string now goes to vdd through a PMOS switch that opens while the hold is on. An inverter skewed towards its lvt pull-up keeps the switch open while the release line is still undefined. The switch adds about 0.4 % to the upper segment. After this change the worst forward bias over both ramps equals the settled value at code 0 at each corner.
