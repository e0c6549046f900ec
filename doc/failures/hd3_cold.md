# HD3 over the limit at ss, -40 C

The first whole sign-off run of the schematic (`signoff run signoff/itaki.toml`, 2026-12-23, before the pair change) gave HD3 of -39.6 dBc at ss_1v62_m40 against the -40 dBc limit, with -45.8 dBc at tt and -52.8 dBc at ff. The same run gave an f-3dB of 3.43 MHz at ss_1v62_m40, under its 3.5 MHz limit.

Cause: the pair had 8 fingers of 4/0.6 um a side at about 2.6 uA a finger. Cold and slow, that is close to weak inversion (gm/Id about 14), so the overdrive was near 0.14 V and the third-order term of the pair grew. The constant-gm bias holds gm, so the current does not rise to help.

Fix: 6 fingers of 4/1.0 um a side, carrying 3 I0, with the bias core's gm device changed alike (2 fingers of 4/1.0 um at I0) so the pair still sits at the core's current density. At the same gm this lowers gm/Id by roughly a sixth. The core resistor was shortened to raise G by 10 %, which also centres f-3dB in its window. Scratch runs with `signoff sim` on copies of the changed cells gave HD3 of -46.6 dBc at ss_1v62_m40 and f-3dB of 5.00, 3.61 and 5.54 MHz at tt, ss and ff. Those runs came before the later sink and cascode resize. The CI run recorded in the README, on the final cells, gave -47.2 dBc at ss_1v62_m40 and f-3dB of 4.97, 3.64 and 6.28 MHz.

The new L of 1 um lies on a pfet_01v8_lvt model bin edge. The 1 % imbalance scales W only, so every run takes the same bin, and the move off the edge is listed in signoff/pending.
