# Bias block over its 60 uA budget

The plan gives the bias block 60 uA. A block-level run of `bias` at tt (build scratch deck, ngspice 45) drew 113 uA with its six outputs, and 182 uA at ff_1v98_125.

Cause: the pair moved to 6 fingers of 4/1.0 um (doc/failures/hd3_cold.md), which lowers gm/Id, so the constant-gm loop sets I0 near 11.6 uA at tt instead of 5.25 uA. Every block takes I0, so the six outputs alone carry 70 uA.

Fix: open. The macro's supply current stays inside its row. Outputs at I0/2 with the block diodes scaled to match would bring the bias block back near 60 uA.
