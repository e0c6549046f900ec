* two devices in the form of the continuous models

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} nf = {nf}
* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8
+ delvto = {swx_vth*(0.008*8/l+0.992)}

.model nshort_model nmos level = 54 lmin = 1E-7 lmax = 1E-4
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_lvt
