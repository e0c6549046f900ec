# vb held at vdd in some mismatch samples

In mismatch runs of the filter at ss_1v62_m40, 2 of 10 samples kept vb held at vdd (1.615 V) at code 8, so the trim did nothing. No bench could see it: every row was judged at the default code or on forward bias alone.

Cause: the headroom sentinel released the hold once its replica finger carried 3/4 of its I0/2. At 1.62 V and -40 C the finger's own source has about 0.25 V, so it carries only about 0.9 of that current, and the 1:1 NMOS mirror's mismatch decided whether the comparison went through. In a scratch sweep of 12 samples (bias, V_B generator and decoder alone, at the operating point) the comparison node sat anywhere from 0.07 V to 0.65 V, right at the NOR gate's threshold.

Fix: the threshold is now I0/8, a quarter of the sentinel's current, so the comparison has a 4:1 margin and the mirror's mismatch has no say. In the same kind of scratch sweep over 20 samples at ss_1v62_m40 the comparison node sat at 13 to 17 mV and vb was released in every one, 4 to 10 mV from its tap. The release now happens at a slightly lower supply in a ramp, and in the CI run recorded in the README the forward_bias row still holds (0.20 to 0.24 V at 125 C). fbb, function and filter_trim now print |vb - tap|, so a hold that never releases fails a row.
