* three bins in the form of the discrete models
.param sky130_fd_pr__pfet_01v8_lvt__toxe_slope_spectre = 0.0
.subckt  sky130_fd_pr__pfet_01v8_lvt d g s b
.param  l = 1 w = 1 nf = 1.0 mult = 1
msky130_fd_pr__pfet_01v8_lvt d g s b sky130_fd_pr__pfet_01v8_lvt__model l = {l} w = {w} nf = {nf}
.model sky130_fd_pr__pfet_01v8_lvt__model.0 pmos
+ lmin = 1e-06 lmax = 1.5e-06 wmin = 3e-06 wmax = 5e-06
+ level = 54
*(mismatch parameter sky130_fd_pr__pfet_01v8_lvt__toxe_slope_spectre)
+ toxe = {4.384395e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.384395e-09*(sky130_fd_pr__pfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))}
+ vth0 = {-0.54483+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__pfet_01v8_lvt__vth0_slope/sqrt(l*w*mult))}
.model sky130_fd_pr__pfet_01v8_lvt__model.1 pmos
+ lmin = 5e-07 lmax = 1e-06 wmin = 3e-06 wmax = 5e-06
+ level = 54
+ toxe = {4.384395e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.384395e-09*(sky130_fd_pr__pfet_01v8_lvt__toxe_slope2/sqrt(l*w*mult)))}
+ vth0 = {-0.54483+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__pfet_01v8_lvt__vth0_slope/sqrt(l*w*mult))}
.model sky130_fd_pr__pfet_01v8_lvt__model.2 pmos
+ lmin = 1e-06 lmax = 1.5e-06 wmin = 5e-06 wmax = 7e-06
+ level = 54
+ toxe = {4.384395e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.384395e-09*(sky130_fd_pr__pfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)+sky130_fd_pr__pfet_01v8_lvt__toxe_slope2/sqrt(l*w*mult)))}
.ends sky130_fd_pr__pfet_01v8_lvt
