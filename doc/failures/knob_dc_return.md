# Knob current reaching the main pair

After the in-phase knob's sense finger was widened from 2 to 2.6 um (doc/attempts/inphase_trim.md, attempt 5), `python3 -m itaki.knob ... --dc` showed the knob pushing up to 2.0 uA (tt), 0.9 uA (ss) and 2.8 uA (ff) of net DC current into the common source at in-phase code 15, which the main pair then carries on top of its tail current (about 3 % at ff).

Cause: each added unit of the PMOS mirror carries a tenth of the sense current into cs, and its DC-return sink on ib takes a fixed share of I0 back out. The sinks (0.42/6.3 um, I0/40) had been sized for the 2 um finger's current, about a quarter of I0, so with the wider finger every unit left about 0.12 uA behind at tt.

Fix: sinks of 0.42/4.75 um, a tenth of the 2.6 um finger's current at tt. The net DC current out of cs is now -0.46 to +0.31 uA at in-phase and V_B codes 0, 8 and 15 at the three corners, within 0.5 % of the tail (attempt 7's sizes, in place on the extracted core).
