* ota whose pair is pfet_01v8, not pfet_01v8_lvt

.subckt ota vdd vss inp inn outp outn vb vcm ib
xmp0 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp1 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp2 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp3 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp4 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp5 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp6 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp7 fp inp cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn0 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn3 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn4 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn5 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn6 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn7 fn inn cs vb sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
