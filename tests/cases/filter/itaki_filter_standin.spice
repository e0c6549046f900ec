* Stand-in for itaki_filter: an RC low-pass per side, the V_B code picks the capacitor on outn and the in-phase code drives nothing
* tap k sits at (k + 1)/17 of the supply, and vb a quarter step above tap 10
.subckt standin_vbgen vdd vss vb
rstring0 vss tap0 1k
rstring1 tap0 tap1 1k
rstring2 tap1 tap2 1k
rstring3 tap2 tap3 1k
rstring4 tap3 tap4 1k
rstring5 tap4 tap5 1k
rstring6 tap5 tap6 1k
rstring7 tap6 tap7 1k
rstring8 tap7 tap8 1k
rstring9 tap8 tap9 1k
rstring10 tap9 tap10 1k
rstring11a tap10 vb 250
rstring11b vb tap11 750
rstring12 tap11 tap12 1k
rstring13 tap12 tap13 1k
rstring14 tap13 tap14 1k
rstring15 tap14 tap15 1k
rstring16 tap15 vdd 1k
.ends standin_vbgen

.subckt standin_core vdd vss vb
xvbgen vdd vss vb standin_vbgen
.ends standin_core

.subckt itaki_filter vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3
xdec trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 ip0 ip1 ip2 ip3 ipn0 ipn1 ipn2 ipn3 vdd vss trim_decoder

xrp inp outp vss sky130_fd_pr__res_high_po_0p35 l=5.25
xrn inn outn vss sky130_fd_pr__res_high_po_0p35 l=5.25
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.361 l=22.361
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.361 l=22.361

* outp holds 10.2 units more than the base, so code 10 matches it best
xcx outp vss sky130_fd_pr__cap_mim_m3_1 w=10.344 l=10.344
xs0 outn sel0 cs0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc0 cs0 vss sky130_fd_pr__cap_mim_m3_1 w=2.236 l=2.236
xd0 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1 outn sel1 cs1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc1 cs1 vss sky130_fd_pr__cap_mim_m3_1 w=3.873 l=3.873
xd1 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2 outn sel2 cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc2 cs2 vss sky130_fd_pr__cap_mim_m3_1 w=5.000 l=5.000
xd2 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3 outn sel3 cs3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc3 cs3 vss sky130_fd_pr__cap_mim_m3_1 w=5.916 l=5.916
xd3 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4 outn sel4 cs4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc4 cs4 vss sky130_fd_pr__cap_mim_m3_1 w=6.708 l=6.708
xd4 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs5 outn sel5 cs5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc5 cs5 vss sky130_fd_pr__cap_mim_m3_1 w=7.416 l=7.416
xd5 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs6 outn sel6 cs6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc6 cs6 vss sky130_fd_pr__cap_mim_m3_1 w=8.062 l=8.062
xd6 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs7 outn sel7 cs7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc7 cs7 vss sky130_fd_pr__cap_mim_m3_1 w=8.660 l=8.660
xd7 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs8 outn sel8 cs8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8 cs8 vss sky130_fd_pr__cap_mim_m3_1 w=9.220 l=9.220
xd8 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs9 outn sel9 cs9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc9 cs9 vss sky130_fd_pr__cap_mim_m3_1 w=9.747 l=9.747
xd9 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs10 outn sel10 cs10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc10 cs10 vss sky130_fd_pr__cap_mim_m3_1 w=10.247 l=10.247
xd10 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs11 outn sel11 cs11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc11 cs11 vss sky130_fd_pr__cap_mim_m3_1 w=10.724 l=10.724
xd11 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs12 outn sel12 cs12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc12 cs12 vss sky130_fd_pr__cap_mim_m3_1 w=11.180 l=11.180
xd12 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs13 outn sel13 cs13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc13 cs13 vss sky130_fd_pr__cap_mim_m3_1 w=11.619 l=11.619
xd13 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs14 outn sel14 cs14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc14 cs14 vss sky130_fd_pr__cap_mim_m3_1 w=12.042 l=12.042
xd14 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs15 outn sel15 cs15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc15 cs15 vss sky130_fd_pr__cap_mim_m3_1 w=12.450 l=12.450
xd15 outp vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

xcore vdd vss vb standin_core
.ends itaki_filter
