* ota pair, sinks, CMFB sense devices and Cc in the form extraction writes them
.subckt ota vdd vss inp inn outp outn vb vcm ib senp senn
X2 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X14 inn ccb vss sky130_fd_pr__res_high_po_0p69 l=3
X15 cs inp fn vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X18 inp cca vss sky130_fd_pr__res_high_po_0p69 l=3
X19 cs inn fp vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X21 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X24 cs cca sky130_fd_pr__cap_mim_m3_1 l=17.7 w=17.7
X26 ctl vcm xcm_tb xcm_tb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.6
X27 cs ccb sky130_fd_pr__cap_mim_m3_1 l=17.7 w=17.7
X30 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=56.115 ps=404.39999 w=8 l=3
X31 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=3
X32 xcm_ta vcm ctl xcm_ta sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.6
X36 fn ib vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X38 vss ib ib vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X39 xcm_dm senp xcm_ta xcm_ta sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.6
X43 fp ctl vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.5
X45 vss ib fn vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X48 fp ib vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X50 vss ib fn vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X57 vss ctl fp vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.5
X58 xcm_tb senn xcm_dm xcm_tb sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.6
X63 vss ctl fn vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.5
X64 fn ctl vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.5
X66 vss ib fp vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X71 fp ib vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X80 vss ctl ctl vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1.5
Cw2 bp ctl 3.2216e-16
Cw36 cca cs 3.18926e-15
Cw39 cca inp 1.0161e-16
Cw43 ccb cs 3.18926e-15
Cw46 ccb inn 1.0161e-16
.ends
