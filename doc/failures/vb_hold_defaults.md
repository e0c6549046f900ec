# vb hold released while the supply was still low

The first power-up runs of `bias` and `vbgen` with a stand-in pair at ff_1v98_125 showed up to 0.49 V of forward bias during a 1 us ramp. The hold PMOS was off for most of the ramp, and vb stayed near 0 V while the pair source rose with the bias currents.

The ready chain was built from ordinary inverters and a NAND. Below about 0.8 V of supply their inputs were undriven and sat low, so each inverted stage came out high. Both rdy and the hold gate then followed vdd and let vb go. Weak always-on pull-ups on those inputs did not help, because they hardly conduct in that range. Once the chain was fixed, a standard-Vt hold PMOS still left vb near 0 V up to about 0.9 V of supply, since pfet_01v8 needs about 0.8 V of Vsg at 125 C on the fast corner, and the run still reached 0.26 V.

We reworked the chain so that only a mirror current can assert it:

- In `bias`, the node behind rdy has no pull-up other than a copy of the current that a dummy output delivers into a diode. An NMOS driven by the start-up node holds it low while the core is off, and a 200 fF MIM capacitor keeps it low against coupling from vdd in a fast ramp.
- In `vbgen`, the node that releases vb is pulled up only through an I0/4 mirror source, in series with switches for rdy and the headroom check.
- The hold PMOS and the inverter pull-ups that must be high early use pfet_01v8_lvt, and a 200 fF MIM capacitor holds the release line low in a fast ramp.
- The last driver of the hold gate has a standard-Vt pull-up. An lvt device there leaked the line up to 0.3 V at 0.5 V of supply and 125 C, which let the replica source get 0.17 V ahead of vb.

With these changes vb follows vdd to within 10 mV from 0.4 V of supply at ff_1v98_125.
