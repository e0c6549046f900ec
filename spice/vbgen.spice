* vbgen: trimmed body bias V_B that tracks the pair source through a replica
.subckt vbgen vdd vss vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 ibs ibr rdy vb vbs

* replica current, 3*I0
xibr ibr ibr vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ own diode for ibr, bias mirror unit
xibrcopy pref ibr vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ I0 into the PMOS diode
xprefa pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ four units per I0, as in bias
xprefb pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xprefc pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xprefd pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource0 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ Vdsat 0.14 V at ss_1v62_m40 under 0.24 V of headroom at code 15
xsource1 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource2 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource3 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource4 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource5 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource6 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource7 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource8 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource9 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource10 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsource11 tap6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* replica of one pair side
* The drain diode keeps Vds near 0.6 V at tt, against about 0.9 V on the pairs, which moves V_R by about 5 mV.
* The replica copies G1, whose gates sit at vcm. G2 to G4 sit at their nodes' CM, which the CMFB's offset lifts
* 20 to 30 mV above vcm, so their sources are that much higher and code 6 forward-biases them by about as much.
xreplicaa rdrain vcm tap6 vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ the pair's finger and count, own well on vb
xreplicab rdrain vcm tap6 vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreplicac rdrain vcm tap6 vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreplicad rdrain vcm tap6 vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreplicae rdrain vcm tap6 vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xreplicaf rdrain vcm tap6 vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdraina rdrain rdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide and short for a low diode voltage
xdrainb rdrain rdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrainc rdrain rdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdraind rdrain rdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdraine rdrain rdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdrainf rdrain rdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* string
* tap6 is V_R. Below it 32 units to vss give V_R (1 - j/32), above it 9 double units and three of 10/3
* to the top switch give V_R + i (vdd - V_R)/14. tap15 then stays 0.19 V under vdd at 1.62 V, 125 C,
* where the follower can still reach it. The net string current into V_R stays within 1.5 uA of zero
* against 3*I0, which moves V_R by under 10 mV.
xlow0 low1 vss vss sky130_fd_pr__res_high_po w=0.69 l=41 $ 19.9 k unit, 1.9 uA at tt
xlow1 low2 low1 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow2 low3 low2 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow3 low4 low3 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow4 low5 low4 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow5 low6 low5 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow6 low7 low6 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow7 low8 low7 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow8 low9 low8 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow9 low10 low9 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow10 low11 low10 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow11 low12 low11 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow12 low13 low12 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow13 low14 low13 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow14 low15 low14 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow15 low16 low15 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow16 low17 low16 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow17 low18 low17 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow18 low19 low18 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow19 low20 low19 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow20 low21 low20 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow21 low22 low21 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow22 low23 low22 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow23 low24 low23 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow24 low25 low24 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow25 tap0 low25 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow26 tap1 tap0 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow27 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow28 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow29 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow30 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=41
xlow31 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=41
xhigh0 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=82.5 $ two units in one
xhigh1 tap8 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh2 tap9 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh3 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh4 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh5 tap12 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh6 tap13 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh7 tap14 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh8 tap15 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=82.5
xhigh9 high1 tap15 vss sky130_fd_pr__res_high_po w=0.69 l=137.5 $ 5/3 of a double unit
xhigh10 high2 high1 vss sky130_fd_pr__res_high_po w=0.69 l=137.5
xhigh11 top high2 vss sky130_fd_pr__res_high_po w=0.69 l=137.5

* one-hot mux
xswn0 mux sel0 tap0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ L=0.6 keeps the 15 open switches' leakage small at 125 C
xswp0 mux seln0 tap0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ lvt passes the middle taps at ss_1v62_m40, L=1.8 keeps its leakage near 5 nA at 125 C
xswn1 mux sel1 tap1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp1 mux seln1 tap1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn2 mux sel2 tap2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp2 mux seln2 tap2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn3 mux sel3 tap3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp3 mux seln3 tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn4 mux sel4 tap4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp4 mux seln4 tap4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn5 mux sel5 tap5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp5 mux seln5 tap5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn6 mux sel6 tap6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp6 mux seln6 tap6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn7 mux sel7 tap7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp7 mux seln7 tap7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn8 mux sel8 tap8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp8 mux seln8 tap8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn9 mux sel9 tap9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp9 mux seln9 tap9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn10 mux sel10 tap10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp10 mux seln10 tap10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn11 mux sel11 tap11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp11 mux seln11 tap11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn12 mux sel12 tap12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp12 mux seln12 tap12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn13 mux sel13 tap13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp13 mux seln13 tap13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn14 mux sel14 tap14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp14 mux seln14 tap14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswn15 mux sel15 tap15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xswp15 mux seln15 tap15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.8 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* follower
xibs ibs ibs vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ own diode for ibs, bias mirror unit
xtail tail ibs vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ I0, slews 23.6 pF at 0.5 V/us at tt
xinpa mirror mux tail vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ L=3 so the 0.15 V on this side at code 15 (ss_1v62_m40) moves its current little, 96 um2 of gate a side for offset
xinpb mirror mux tail vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinna vb vbs tail vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinnb vb vbs tail vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xloada mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=5 nf=1 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ lvt: pfet_01v8 needs 1.24 V of Vsg at ss_1v62_m40 and starves the input pair; L=5 for a current that barely follows Vsd
xloadb mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=5 nf=1 as=18.56 ad=18.56 ps=128.58 pd=128.58
* At code 15, ss_1v62_m40, the output devices have 0.09 V of Vsd and carry about 10 % less than the load
* at the same Vsg. They are 70/64 as wide as the load, which gives most of it back. In saturation the
* extra width lifts vb above its tap, by up to 12 mV (a third of the step) at ff and 125 C. With equal
* widths code 15 at ss_1v62_m40 read 0.47 of its step, against 0.29 with these.
xouta vb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=5 nf=1 as=20.3 ad=20.3 ps=140.58 pd=140.58 $ wide and long for a low Vdsat at code 15
xoutb vb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=5 nf=1 as=20.3 ad=20.3 ps=140.58 pd=140.58

* bypass, 23.6 pF (20.9 pF at the low cap corner)
xbypass0 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest allowed plate
xbypass1 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass2 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass3 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass4 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass5 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass6 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass7 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass8 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass9 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass10 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass11 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass12 vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* headroom sentinel
* A one-finger replica at code 6 (body at its source, gate on vcm, I0/2) whose source sees the same
* headroom as V_R. hcompare goes low once it carries a quarter of its current, so the hold lets go a
* little earlier in a ramp than at full headroom. A 3/4 threshold sat within 10 % of the steady current at
* ss_1v62_m40, so mirror mismatch kept the hold on in some parts; 4:1 leaves mismatch no say.
* Its own well keeps it from tracking the held vb.
xhsourcea hsource pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ same units as the replica source
xhsourceb hsource pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xsentinel hdrain vcm hsource hsource sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pair finger, pair density
xhdrain hdrain hdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same density as the replica's drain diode
xhcopy hcompare hdrain vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1
xhthreshold hcompare pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=3 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ half unit, I0/8

* release
* permit rises only with rdy high and hcompare low. It is a NOR whose only pull-up is an I0/4 source, and
* until the mirrors run it cannot rise. The hold then stays on through the part of a ramp where the logic
* has no supply.
xrdyinvp rdyn rdy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.4 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ lvt, so rdyn is defined early in a ramp
xrdyinvn rdyn rdy vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xgrant grant pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ one mirror unit
xgrantok grantmid hcompare grant vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.4 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18
xgrantrdy permit rdyn grantmid vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.4 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18
xdenyok permit hcompare vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xdenyrdy permit rdyn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xbufp permitb permit vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.4 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18
xbufn permitb permit vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xrelp release permitb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ standard Vt: an lvt here leaked release up to 0.3 V at 0.5 V of supply, 125 C
xreln release permitb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the usual width, wins at low supply
xrelcap release vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds release low in a fast ramp

* string top
* The string would lift V_R to 0.57 vdd while vb still sits at 0 V early in a ramp, forward-biasing the
* replica. Its upper end is therefore open until release, and the inverter is skewed to hold it open when
* release is still undefined at 0.4 to 0.6 V of supply.
xtop top detach vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1.3 k on at most, 0.3 % of the upper segment
xdetachp detach release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.4 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ lvt pull-up, so detach is high before release is defined
xdetachn detach release vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.6 nf=1 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ long L for a higher threshold

* hold
xholda vb release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.9 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt, so vb follows vdd early in a ramp; L=0.9 cuts the leakage at 125 C to 40 nA each
xholdb vb release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.9 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xholdc vb release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.9 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xholdd vb release vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.9 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wire and well loads, estimated
cwell vb vss 30f $ replica n-well to substrate, about 12 x 15 um
cwmux mux vss 10f
cwtap6 tap6 vss 10f
.ends vbgen
