* cmfb stand-in: a pair on inp and inn of the kit's lvt device, which the vehicle must leave alone
.subckt cmfb vdd vss inp inn ctl
xca ctl inp t vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xcb ctl inn t vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends cmfb
