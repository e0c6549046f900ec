* ota: folded-cascode transconductor, body-biased PMOS pair with Cc to the common source
.subckt ota vdd vss inp inn outp outn vb vcm ib senp senn

* input pair, own n-well on vb
* 6 fingers a side at 3*I0, G about 278 uS at tt. L=1 lowers gm/Id, which HD3 needed at ss -40 C
* (doc/failures/hd3_cold.md).
xpa0 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 sits mid-bin (3 to 5 um), so W +1 % stays 20 % clear
xpa1 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa2 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa3 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa4 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa5 fn inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb3 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb4 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb5 fp inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CM null
* C_s = eta C_i nulls the quadrature part of the CM-to-DM current. With a pair-width imbalance the
* wider side's own drain charge adds a term that the body bias cannot reach, and the body-bias term
* turns by the phase of the cs node, so a plain Cc leaves a floor about as large as the untrimmed
* reading. The series resistor gives Cc the in-phase part that lines the two up at 30 MHz, and the
* null then has 14 to 21 dB of depth at the code the trim keeps (doc/attempts/ota_null.md).
* C_s is the tail's drain and its drawn wiring (80 fF) with the pair's sources, so there is no Cs
* capacitor. Cc was set on the extracted core.
* Top plates are on cs, so each met3 bottom plate and its parasitic load the gate side.
xrcca inp cca vss sky130_fd_pr__res_high_po w=0.69 l=3 $ about 2 k
xrccb inn ccb vss sky130_fd_pr__res_high_po w=0.69 l=3
xcca cs cca sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ 637 fF
xccb cs ccb sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ mirror of xcca

* tail, 6*I0
* Vdsat 0.11 V at ss_1v62_m40 and g_ss 2.4 uS there, under a tenth of w C_s at 30 MHz. Its drain
* capacitance grows as ss -40 C squeezes its Vsd, which raises C_s where eta is largest and keeps
* the null inside the codes at all three corners.
xnbt bt ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I0 into the tail's own diode
xpdt bt bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ tail unit as a diode
xtl0 cs bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ one I0 a finger
xtl1 cs bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtl2 cs bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtl3 cs bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtl4 cs bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtl5 cs bt vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* bias from ib
* Every device on ib is 8/3 um, four times the area of the 4/1.5 um unit at the same W/L, because
* the fixed sinks' flicker noise was the largest part of the filter's noise (doc/failures/noise_tt.md).
xnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit NMOS diode, takes I0, the reference of every sink
xnbp bp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I0 into the PMOS diode
xpd bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit PMOS diode
xpvcn vcn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I0 into the cascode diode
xnvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ folding nodes at 0.15 V (ss) to 0.37 V (ff), 40 mV or more over Vdsat
xnvcp vcp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I0 out of the PMOS cascode diode
xpvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ narrow: a top-source Vds of 0.2 V (ss) to 0.5 V (ff)
xncm cmb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I0 out of the CMFB bias diode

* folding sinks, 5*I0 a side
* 3 fixed units plus 2 that the CMFB steers. Sized at ff_1v98_125, where sink and cascode
* together need 0.42 V of Vdsat under the 0.55 V output.
xsfp0 fp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit NMOS sink
xsfp1 fp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfp2 fp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xscp0 fp ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the CMFB diode, lvt so ctl stays low at ff
xscp1 fp ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfn0 fn ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfn1 fn ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfn2 fn ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xscn0 fn ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn1 fn ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes, 2*I0 a side, three fingers to keep Vdsat low at ff
xncp0 outp vcn fp vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L for a high folding-node pole
xncp1 outp vcn fp vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncp2 outp vcn fp vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncn0 outn vcn fn vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncn1 outn vcn fn vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncn2 outn vcn fn vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS sources and cascodes, 2*I0 a side
xtpp0 tp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit PMOS source
xtpp1 tp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpn0 tn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpn1 tn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpp0 outp vcp tp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short L is enough, the long-L source under it sets the output resistance
xcpp1 outp vcp tp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpn0 outn vcp tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpn1 outn vcp tn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode feedback
* The sense inputs have their own pins, tied to the outputs by the parent, so that a
* testbench can break the CM loop between the output and the sense.
xcm vdd vss senp senn vcm ctl cmb cmfb

.ends ota
