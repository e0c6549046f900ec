# Hold PMOS leakage offset vb at 125 C

After the hold PMOS became an lvt device (W=4, L=0.4) so that vb follows a fast ramp, the settled vb at ff_1v98_125 sat 34 mV above its tap, against 7 mV before. Each device leaked about 0.9 uA with its gate at vdd, and the follower's output resistance turned that into the offset.

The hold now uses four lvt devices at L=0.9, which leak about 40 nA each at 125 C. The offset is back to 9 mV, in the reverse direction, and vb still follows a 1 us ramp.
