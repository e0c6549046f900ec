* corner shifts
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.015}
.param sw_vth0_sky130_fd_pr__pfet_01v8_lvt = {0.0+corner_factor*0.02} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,5e-09,1)
