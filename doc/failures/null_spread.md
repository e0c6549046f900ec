# CM null spreads over the whole trim range across corners

Seen in scratch sweeps of one OTA with ideal bias (doc/attempts/ota_null.md): the vb that nulls the CM-to-DM current is about 0.25 V forward of the pair source at ss, -40 C and about 0.7 V reverse at ff, 125 C, against 0.15 V reverse at tt.

Cause: eta of the lvt pair and the intrinsic gate and junction parts of C_i and C_s move with process and temperature, while the MIM parts do not. The forward end of the string is limited by the forward-bias row at 125 C, so the forward range cannot simply be widened.

Fix: the MIM Cs is gone. C_s is now the drain capacitance of a 6 x 48/4 um tail and its wiring, which grows as ss -40 C squeezes the tail's Vsd, where eta is largest. On the extracted core the null sits at codes 10.9, 5.3 and 6.0 at tt, ss and ff (doc/null_budget.md). The same capacitance follows the supply, so at ss with 1.98 V and at ff with 1.62 V the null leaves the codes again, and Cc, being MIM, follows the cap corner while C_s does not, which moves the null at the passive crossings. Both are listed in signoff/pending.
