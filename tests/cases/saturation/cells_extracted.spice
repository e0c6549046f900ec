* numbered devices, as extraction writes ota, with a few of each group and a dummy
.subckt ota vdd vss inp inn outp outn vb vcm ib senp senn
X0 vdd bt bt vdd sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=4
X1 cs inp fn vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X2 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 cs bt vdd vdd sky130_fd_pr__pfet_01v8 ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=4
X4 xcm_ta xcm_ib vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1.5
X5 fp ib vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.5
X6 outp vcn fp vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.6
X7 vb vb vb vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X8 cs cca sky130_fd_pr__cap_mim_m3_1 l=17.7 w=17.7
X9 inp cca vss sky130_fd_pr__res_high_po_0p69 l=3
X10 vdd vcp tp vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1.5
Cw1 cs vss 1e-15
.ends ota
