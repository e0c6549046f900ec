* itaki_core: the filter with its CM-loop and follower-loop break points brought out
* The parent itaki_filter ties n1a to n1b, n2a to outp/outn and vbs to vb. Only the loop-gain
* testbenches keep them apart.
.subckt itaki_core vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n n1ap n1an n1bp n1bn n2ap n2an vb vbs inphase0 inphase1 inphase2 inphase3

* integrators
* G2 and G4 are wired with crossed outputs, so they subtract
* outputs drive the a side of each node, the CMFBs sense its b side
xg1 vdd vss inp inn n1ap n1an vb vcm ib1 n1bp n1bn ota
xg2 vdd vss n1bp n1bn n1an n1ap vb vcm ib2 n1bn n1bp ota
xg3 vdd vss n1bp n1bn n2ap n2an vb vcm ib3 outp outn ota
xg4 vdd vss outp outn n1an n1ap vb vcm ib4 n1bn n1bp ota

* node 1, 4.772 pF drawn: C1 = 6.35 pF less 1.58 pF of OTA loads (make size FC=4.77e6)
xc1p0 n1bp vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1p1 n1bp vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1p2 n1bp vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1n0 n1bn vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1n1 n1bn vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05
xc1n2 n1bn vss sky130_fd_pr__cap_mim_m3_1 w=28.05 l=28.05

* node 2, 11.415 pF drawn: C2 = 12.7 pF less 1.29 pF of OTA loads and output load (make size FC=4.77e6)
xc2p0 outp vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2p3 outp vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2p4 outp vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2p5 outp vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2p6 outp vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2n0 outn vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2n3 outn vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2n4 outn vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2n5 outn vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40
xc2n6 outn vss sky130_fd_pr__cap_mim_m3_1 w=28.40 l=28.40

* bias, body bias and trim
xbias vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 seln9 seln10 seln11 seln12 seln13 seln14 seln15 ib1 ib2 ib3 ib4 ibs ibr rdy bias
xvbgen vdd vss vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 ibs ibr rdy vb vbs vbgen
* ip and ipn reach the in-phase units once the knob is in the ota core, and are open until then
xdec trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 ip0 ip1 ip2 ip3 ipn0 ipn1 ipn2 ipn3 vdd vss trim_decoder

* wire loads, estimated
cw1ap n1ap vss 20f
cw1an n1an vss 20f
cw2ap n2ap vss 20f
cw2an n2an vss 20f
cwvb vb vss 30f
.ends itaki_core
