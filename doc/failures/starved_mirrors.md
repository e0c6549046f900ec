# Headroom check passed while the mirrors were still starved

With pfet_01v8 mirrors in `bias` and `vbgen`, the 100 us ramp at ff_1v98_125 released vb at 1.19 V of supply with V_R at 0.68 V, against 0.91 V once settled. At 125 C on the fast corner the pfet_01v8 mirror diodes need about 1.16 V of Vsg, so below about 1.4 V the NMOS that feeds each diode was in triode and every copy carried less than I0.

The headroom check compares the sentinel's current with three quarters of the same mirror, so it passed even though the whole chain ran short. V_B then followed V_R upwards for another 60 us.

All current mirrors in both cells now use pfet_01v8_lvt at L=3. The chain is biased from well under 1 V, so the check compares currents that are close to final. In the 100 us ramp with code 0 the release now comes at these supplies:

| Corner | vdd at release | Core current at release | V_R at release, settled |
|---|---|---|---|
| tt_1v80_27 | 1.35 V | 93 % | 1.211 V, 1.182 V |
| ss_1v62_m40 | 1.46 V | 76 % | 1.341 V, 1.292 V |
| ff_1v98_125 | 1.24 V | 91 % | 1.048 V, 1.067 V |

V_R is higher at release than settled where the held well still reverse-biases the replica. At every corner the forward bias during the ramp stays within 1 mV of the settled value.
