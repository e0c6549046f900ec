* cmfb: differential-difference pair steering the folding sinks
.subckt cmfb vdd vss outp outn vcm ctl ib

* tails, I0 each
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit PMOS diode, same as the OTA's
xta ta ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtb tb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sense pairs, each in its own well at its tail
* PMOS because 0.55 V leaves an NMOS tail no room at ss -40 C; lvt keeps the tails saturated at 1.62 V
xa1 dm outp ta ta sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, 8 fF on each output
xa2 ctl vcm ta ta sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 dm outn tb tb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 ctl vcm tb tb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads
* the reference halves sum into ctl, whose copies in the OTA are twice this diode
xnc ctl ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps ctl near 0.6 V, under the sense sources at ff 125 C
xnm dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the drain voltage of the ctl side
.ends cmfb
