* ota stand-in: two fingers a side on the pair, one device off the pair
.subckt ota vdd vss inp inn outp outn vb vcm ib senp senn
xpa0 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa1 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtl0 cs ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1
.ends ota
