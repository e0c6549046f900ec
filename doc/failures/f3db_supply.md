# f-3dB above 6.5 MHz at the fast, cold, high-supply corner

Symptom: filter_ac at ff with 1.98 V and -40 C reads 6.85, 6.76 and 7.07 MHz at codes 8, 0 and 15 against the window's 6.5 MHz (`signoff sim signoff/itaki.toml filter_ac` on the sources of commit 5951ed0). The locked fast corner is hot with 1.98 V, where the supply and temperature slopes partly cancel, and the crossing runs never took the fast process cold or at 1.98 V below 125 C, so no row saw it. The rows f3db_temp, f3db_code0_temp and f3db_code15_temp now judge every corner at -40 and 125 C with 1.62 and 1.98 V, and they miss.

Cause: over the binding points f-3dB runs from 3.62 MHz (ss, 125 C, 1.62 V, code 15) to 7.07 MHz, a ratio of 1.95 against the window's 1.86, so no centre fits.
- Supply: G1's tail current rises 9.4 % (ff) to 14.0 % (ss) from 1.62 to 1.98 V at -40 C. The bias core gives 3.3 to 6.6 % of it: its gm-side NMOS sink sits at vdd less two PMOS Vsg, 0.17 V at ss, -40 C, 1.62 V (0.05 V over its Vdsat), against 0.75 V on its diode-connected partner. The OTA reference's I0 sink and its PMOS outputs, whose drains follow vdd, give 2.9 to 3.5 %. The OTA's own mirrors give 3.2 to 3.6 %, and the V_B string's upper taps, which step by (vdd - V_R)/14, add about 3 % more at code 15.
- Temperature: res_high_po rises 9 % from -40 to 125 C, and f-3dB, which follows 1/R, falls with it.

Fix (attempt 5 in doc/attempts/f3db_supply.md), in spice/bias.spice, spice/itaki_core.spice and itaki/sizing.py:
- The core resistor is eight res_high_po pieces of 0.35 x 0.5 um. Their heads, about half of each piece, do not follow temperature as the body does, so R rises 4.6 % from -40 to 125 C instead of 8.9 %.
- Every NMOS of the core sits under a cascode on vnc, so the gm side's sink and the wide side's diode see the same Vds at any supply; the wide device's PMOS cascode takes its gate from its own replica branch, with a second start-up device on it. The OTA reference's sink and pmirror's sink are cascoded too, and the reference's diode and the four ib outputs have PMOS low-voltage cascodes.
- C1 and C2 are 6.35 and 12.7 pF per side instead of 6 and 12 pF, which puts f-3dB in the middle of the new span without changing the OTAs' current, on which the null depends.

The span over the binding points is then 3.61 to 6.30 MHz, 3 % inside the window at each end (CI run of commit 67d5ba9). Code 15 still rises about 7 % over the supply range at ff, -40 C, because the V_B string's upper taps step by (vdd - V_R)/14, and that is left as it is: the null needs the wider reverse range at high supply.

Earlier attempts 3 and 4 took the core resistor to res_xhigh_po, whose flatness over temperature in the combined models is ngspice dropping the resistor's temperature coefficient; on silicon it falls about 20 % over the range. The tool notes warn of it, and the fix above uses res_high_po alone.
