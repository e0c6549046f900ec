# V_B follower stuck below its tap at ss_1v62_m40

In the first block runs of `vbgen`, vb stopped near 1.13 V at ss_1v62_m40 for every code from 4 upwards, up to 0.39 V short of the selected tap. At tt it stopped near 1.39 V, from code 11 upwards.

The follower's PMOS mirror load was pfet_01v8. At -40 C on the slow corner that device needs about 1.24 V of Vsg at I0, so the mirror node sat at 0.38 V and left the NMOS input device on the diode side with 7 mV across it. The input pair then had no gain, and the output could not climb.

We moved the load and output devices to pfet_01v8_lvt (W=4, L=2.5). The input pair now keeps its gain, and vb follows the tap to within 40 mV at code 15 on the slow corner and within 6 mV for the forward codes.
