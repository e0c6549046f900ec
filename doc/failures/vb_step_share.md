# vb more than half a tap step from code 15 at ss, -40 C, 1.62 V

The vb_tap rows judged |vb - tap| against 20 mV, which was meant to be half of every tap step. It is not. The string's steps run from 18 to 72 mV over the corners and temperatures that fbb runs, and at ss_1v62_m40 the step from tap 14 to tap 15 is 18.2 mV. There vb sat 13.6 mV under tap 15, three quarters of the way to tap 14, and the worst of the 40 filter_trim samples read 17.0 mV, so the rows passed a follower that could not tell code 15 from code 14. fbb swept the codes only at 125 C, so nothing read the cold corner code by code.

Cause: at code 15 on the cold slow corner the follower's input pair sees 0.15 V less on its tap side, and its 4/1.5 um devices moved their current with it. The 16/2.5 um output devices had about 0.1 V of Vsd and carried less than the diode load at the same Vsg.

Fix:
- The rows now divide |vb - tap| by the tap step on vb's side and allow 0.5 (vb_tap_step_fbb at 125 C, vb_tap_step_fbb_corner at each corner's own temperature and supply, vb_tap_step_function, vb_tap_step_trim).
- The follower's input devices are 16/3 um and its load 64/5 um, so the pair's current barely follows its drain voltage. The output devices are 70/5 um, 70/64 of the load, which gives back most of what they lose at 0.09 V of Vsd.

`signoff sim signoff/itaki.toml fbb --corner ss_1v62_m40` on the schematic then gave 0.289 at the corner's own temperature and 0.282 worst at 125 C. The wider output devices hold vb above its tap elsewhere, by up to 12 mV at ff and 125 C, which is 0.36 of the step there (CI run of commit e14ff63). With the output devices as wide as the load (64/5 um), a run of fbb at all three corners on commit 3863aa3 gave 0.19 worst at 125 C but 0.47 at ss_1v62_m40, so the 70/64 ratio stays. vb_loop, startup and function at the three corners gave a margin of 82.9 degrees or more, settling within 0.14 us and vb_tap_step_function at most 0.132.
