* inphase: negative conductance at the pair's common source, set by the in-phase code
* First cut, simulated in place on the extracted ota core by make knob (doc/inphase_trim.md);
* not yet instanced in ota.
.subckt inphase vdd vss cs vb vcm ib ip0 ip1 ip2 ip3 ipn0 ipn1 ipn2 ipn3

* sense finger
* A pair finger cut to 2.6 um, gate on vcm, in a well on vb. It shares the pair's Vsg and body bias,
* so its current (about a third of I0) follows the pair's at every V_B code, and it draws
* (gm + gmb) v_s out of cs. 2.6 um rather than 2 gives 3.4 uS a code at tt and 2.6 uS at ss, so
* code 15 reaches the -30 uS that the threshold kind needs at ss.
xsense kn vcm cs vb sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ about 0.33 I0

* NMOS mirror, 1:1
xnd kn kn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L keeps both diode poles well above 30 MHz (estimated from gm and gate area, not simulated alone)
xnm kp kn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror back into cs, in units of 0.42/0.5 um
* Ten units return the sense current to cs, so code 0 leaves cs as it was. Bit k adds 2^k units,
* a tenth of the sense current each, so code n gives -(n / 10)(gm + gmb) of the sense finger: about
* -3.4 uS a code at tt in place. Units rather than scaled widths keep the bits binary.
xdiode0 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode1 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode2 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode3 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode4 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode5 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode6 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode7 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode8 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdiode9 kp kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase0 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase1 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase2 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase3 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase4 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase5 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase6 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase7 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase8 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbase9 cs kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout0_0 po0 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout1_0 po1 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout1_1 po1 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout2_0 po2 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout2_1 po2 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout2_2 po2 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout2_3 po2 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_0 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_1 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_2 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_3 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_4 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_5 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_6 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout3_7 po3 kp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswo0 po0 ipn0 cs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswo1 po1 ipn1 cs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswo2 po2 ipn2 cs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswo3 po3 ipn3 cs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DC return
* Each bit's extra output current is taken out of cs again by sinks on ib, one a unit, so the main
* pair keeps its tail current at every pair of codes: the knob's net DC current into cs stays within
* 0.46 uA of zero (0.5 % of the tail) at codes 0, 8 and 15 of both trims at the three corners.
* L = 4.75 um sets a unit's sink to a tenth of the sense current at tt. The sinks carry no signal.
xsink0_0 ps0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink1_0 ps1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink1_1 ps1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink2_0 ps2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink2_1 ps2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink2_2 ps2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink2_3 ps2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_0 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_1 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_2 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_3 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_4 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_5 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_6 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink3_7 ps3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsws0 cs ipn0 ps0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsws1 cs ipn1 ps1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsws2 cs ipn2 ps2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsws3 cs ipn3 ps3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* capacitance held with the conductance
* A negative conductance at cs moves the V_B code's quadrature null unless the capacitance at cs
* falls with it (Q1), so each bit's capacitor is on cs only while the bit is off: about 21 fF a code,
* 6.3 fF for each uS of knob conductance at 30 MHz, close to what Cc x2.2 needs at tt. A capacitor C
* behind a switch of resistance R adds (w C)^2 R of conductance at cs, so each switch is as wide as
* its capacitor is large and every bit then carries the same conductance a unit at 30 MHz
* (doc/failures/knob_switch_resistance.md). Top plates on cs.
xcomp0 cs pc0 sky130_fd_pr__cap_mim_m3_1 w=3.58 l=3.58 $ 1 unit
xcomp1 cs pc1 sky130_fd_pr__cap_mim_m3_1 w=5.07 l=5.07 $ 2 units
xcomp2 cs pc2 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15 $ 4 units
xcomp3 cs pc3 sky130_fd_pr__cap_mim_m3_1 w=10.13 l=10.13 $ 8 units
xswc0 pc0 ip0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ width scales with the capacitor: the same RC in every bit
xswc1 pc1 ip1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswc2 pc2 ip2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xswc3 pc3 ip3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends inphase
