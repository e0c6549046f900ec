* Schematic-like ota: 8 + 8 pair fingers, two Cc and Cs

.subckt ota vdd vss inp inn outp outn vb vcm ib
* input pair
xmp0 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp1 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp2 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp3 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp4 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp5 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp6 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp7 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn0 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn3 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn4 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn5 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn6 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn7 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* tail
xmt cs pt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Cc and Cs
xcc1 inp cs sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc2 cs inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* folding sinks
xms1 fp ctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xms2 fn ctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcmfb vdd vss outp outn vcm ctl ib cmfb
.ends

.subckt cmfb vdd vss outp outn vcm ctl ib
* an lvt gate on a net named inp outside ota must be left alone
xmc1 ctl inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc2 ctl inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
