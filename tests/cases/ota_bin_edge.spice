* ota whose pair fingers sit 2.3 % below the 3 um bin edge

.subckt ota vdd vss inp inn outp outn vb vcm ib
xmp0 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmp1 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmp2 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmp3 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmp4 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmp5 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmp6 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmp7 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn0 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn1 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn2 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn3 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn4 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn5 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn6 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xmn7 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=2.93 l=0.6 nf=1 as=0.85 ad=0.85 ps=6.44 pd=6.44
xcc1 inp cs sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc2 inn cs sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
