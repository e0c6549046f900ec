# In-phase null that moves with frequency

With the in-phase knob on the extracted core's common source, R_c shorted and no other change, the two-step search nulled the in-phase part at 1 MHz and the rejection then fell by 15 to 20 dB by 30 MHz at every corner: 90.2, 77.2 and 71.0 dB at 1, 10 and 30 MHz at tt with the width kind, 78.0, 72.2 and 67.7 dB with the threshold kind (doc/attempts/inphase_trim.md, attempt 2).

Cause: the tail's gate bt is the node of its own diode (48/4 um at I0), whose pole, set by the diode's gm over the seven 48/4 um gates, lies between 1 and 30 MHz. The tail fingers' gate-drain capacitance couples v_s into bt, so below the pole bt holds and the tail's output conductance is its gds, and above it bt follows and the tail's conductance at cs changes. The conductance that nulls the in-phase part at 1 MHz is then 10 to 20 uS away from the one that nulls it at 30 MHz (the design review of the architecture, R5.5).

Fix (in place, not yet in the cell): 300 kOhm between the diode and the six fingers' gates, which puts the fingers' gate pole near 80 kHz by an estimate from their gate area. With it and Cc x1.6 (attempt 4) the same search read 100.7, 98.9 and 90.7 dB (width) and 90.4, 88.6 and 84.4 dB (threshold) at tt, and 80 dB or more at 1, 10 and 30 MHz at ss and ff. An ideal 1 nF from bt to vdd (attempt 3) gave the same flattening. The resistor carries no DC current, so the tail's operating point is unchanged.
