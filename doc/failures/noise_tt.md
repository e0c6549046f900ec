# Noise at tt over the plan's 150 uV aim

The CI run recorded in the README gave 153.5 uV rms at tt_1v80_27 (141.4 at ss, 172.5 at ff), inside the 200 uV row but over the plan's 150 uV aim at tt. filter_noise prints the split, and at tt the thermal part dominates.

Cause: the pair change for HD3 (doc/failures/hd3_cold.md) roughly doubled I0. The folding sinks now carry about 58 uA a side at tt, and with the kit's noise model each sink adds about 2.3 times 4kT gm, so the sinks' share of the thermal noise grew.

Fix: open. Lower sink gm (longer L at the same headroom, or less current in the PMOS sources so the sinks carry less) is the first thing to try.
