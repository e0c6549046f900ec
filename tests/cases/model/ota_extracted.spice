* ota pair, tail and Cc in the form extraction writes them
.subckt ota vdd vss inp inn outp outn vb vcm ib senp senn
X0 vdd bt bt vdd sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=4
X2 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 vdd bt cs vdd sky130_fd_pr__pfet_01v8 ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=4
X13 cs bt vdd vdd sky130_fd_pr__pfet_01v8 ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=4
X14 inn ccb vss sky130_fd_pr__res_high_po_0p69 l=3
X18 cs inp fn vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X23 inp cca vss sky130_fd_pr__res_high_po_0p69 l=3
X30 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X31 cs cca sky130_fd_pr__cap_mim_m3_1 l=17.7 w=17.7
X33 cs ccb sky130_fd_pr__cap_mim_m3_1 l=17.7 w=17.7
X44 cs inn fp vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X50 fn vcn outn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.6
Cw21 bt cs 2.63623e-14
Cw35 cca cs 3.18926e-15
Cw42 cca vss 7.38896e-15
Cw50 ccb vss 7.39059e-15
Cw66 cs fn 2.61829e-15
Cw70 cs inp 1.66019e-15
Cw92 fn fp 4.1269e-16
Cw95 fn inp 1.60465e-15
Cw99 fn vss 2.67316e-15
Cw120 outn vss 6.75319e-15
.ends
