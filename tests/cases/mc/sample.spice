* itaki_filter at ss_1v62_m40, seed 7
* ss_1v62_m40 sample 7
.param MC_MM_SWITCH=1
.option seed=7
.temp -40
.param vdd=1.62
.param vcm=0.55
.param rsrc=50
.include /kit/sky130_fd_sc_hd.spice

.subckt itaki_filter vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3
.ends itaki_filter
