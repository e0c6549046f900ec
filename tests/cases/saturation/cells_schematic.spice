* named devices, as signoff writes the schematic of ota
.subckt ota vdd vss inp inn outp outn vb vcm ib senp senn
xpa0 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xtl0 cs bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4
.ends ota
