* SKY130 Spice File.
.param sky130_fd_pr__pfet_01v8_lvt__toxe_slope=4.000e-03
.param sky130_fd_pr__pfet_01v8_lvt__toxe_slope2=1.600e-02
.param sky130_fd_pr__pfet_01v8_lvt__vth0_slope=1.200e-02
