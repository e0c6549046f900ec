# vb short of the top taps at 125 C

Once fbb judged |vb - tap| at every code, it failed at 125 C and 1.62 V: 39.5 mV (tt), 37.3 mV (ss) and 45.2 mV (ff) at code 15, against the 20 mV row. The error grew from code 12 up and did not settle away, so it was static.

Cause: tap15 sat 0.12 V under vdd, and the follower's PMOS output device (two fingers of 4/2.5 um at I0/2) needs more than that to stay saturated at 125 C.

Fix: two changes in vbgen.
- The follower's load and output devices are now 16/2.5 um, which halves their Vdsat.
- The three string units above tap15 are 5/3 as long, so tap15 is V_R + 9/14 of vdd - V_R and sits 0.19 V under vdd at 1.62 V, 125 C. The reverse steps shrink by 12/14.

In the CI run recorded in the README, fbb gave 10.1 mV (tt), 10.9 mV (ss) and 11.0 mV (ff) worst over the codes and both supplies, and vb_margin stayed at 90 degrees.
