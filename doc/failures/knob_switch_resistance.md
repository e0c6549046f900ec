# Upper bits of the in-phase knob moving the V_B null

With the knob's switched capacitors sized to hold the V_B code's quadrature null (21 fF a code), the sign change at 30 MHz held within 0.1 code a step over the two low bits at tt but fell 0.6 code at bit 2 and 2.5 codes at bit 3 (doc/attempts/inphase_trim.md, attempts 6 and 7). At 1 MHz every code added -3.4 uS; at 30 MHz bit 0 added -3.43 uS a unit and bit 3 -4.13 uS a unit, and code 0 itself read +12.6 uS.

Cause: each bit's capacitor reaches vdd through its PMOS switch, and every switch was the same 0.84/0.15 um device. A capacitor C behind a switch of on-resistance R puts a conductance of about (w C)^2 R on cs at frequency w, positive and growing as the square of C. While a bit is off its capacitor is switched in and adds that conductance; when the bit turns on the capacitor floats and the conductance goes with it. For the 8-unit capacitor at 30 MHz that is about 3 to 4 uS, so bit 3 took away more conductance at 30 MHz than it added at 1 MHz. An earlier guess, the mirror units' gate-drain capacitance, did not fit: the excess followed the bit, not the number of units on.

Fix: each switch's width scales with its capacitor (0.84, 1.68, 3.36 and 6.72 um), so every capacitor has the same RC and the conductance it carries is proportional to its weight, and the total at code 0 is small. Attempt 9 at tt then gave -3.09 to -3.45 uS a step at 30 MHz over all 15 steps (bit 3's step -3.09 uS, against -7.42 uS before), and +5.2 uS at code 0 against +12.6 uS before.
