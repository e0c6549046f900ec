* bias: constant-gm reference with start-up, six I0 outputs and a ready flag
.subckt bias vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 seln9 seln10 seln11 seln12 seln13 seln14 seln15 ib1 ib2 ib3 ib4 ibs ibr rdy

* gm-setting device
* Two pair fingers at I0 run at the density of the six-finger pair at 3*I0, so the pairs' gm follows 1/R.
* With the resistor below, six such fingers at 3*I0 have gm = 282 uS at tt, 1.8 V, with I0 = 11.8 uA.
* That is 5 % over the 269 uS of make size, which the OTAs' own loads take back.
xgma pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pair finger, body at its own source
xgmb pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wide device, K = 4
xwidea drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 fingers, own well on its source
xwideb drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwidec drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwided drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwidee drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwidef drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwideg drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwideh drain pgate degen degen sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* The resistor is eight short res_high_po pieces in series. About half of each piece is its two heads,
* whose resistance does not rise with temperature the way the body does (+0.514e-3/K), so R rises
* 4.6 % from -40 to 125 C against 8.9 % for one long piece, and the pairs' gm falls with 1/R.
xr0 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=0.5 $ 1.46 k at tt, narrowest width for the largest head share
xr1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xr2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xr3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xr4 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xr5 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xr6 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
xr7 r7 degen vss sky130_fd_pr__res_high_po w=0.35 l=0.5

* cascodes
* Every NMOS of the core runs under a cascode on vnc, so the gm side's sink and the wide side's diode
* see the same Vds whatever vdd is. In the first core the sink sat at vdd less two PMOS Vsg (0.16 V at
* ss_1v62_m40) against 0.75 V on the diode, and I0 moved 2 to 7 % over the supply range.
* The wide device's PMOS cascode takes its gate from a replica branch (vpc) at vdd less the gm device's
* and a cascode finger's Vsg, so the wide device's drain sits near pgate.
xcascwidea ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 fingers at I0, low Vsg
xcascwideb ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascwidec ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascwided ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascwidee ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascwidef ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascwideg ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascwideh ngate vpc drain drain sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncgm pgate vnc nsg vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ NMOS cascode, 8/1 at I0, Vdsat 0.08 V at ss_1v62_m40
xncwide ngate vnc nsw vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same, so the two sinks' drains match

* NMOS mirror, I0 per four units
xsinkgma nsg ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long L for ratio accuracy, Vdsat 0.12 V at ss_1v62_m40
xsinkgmb nsg ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkgmc nsg ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkgmd nsg ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkwidea nsw ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkwideb nsw ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkwidec nsw ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkwided nsw ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkrefa nref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkrefb nref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkrefc nref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkrefd nref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xncref pmirror vnc nref vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode, as the core's
xsinksensea startup ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinksenseb startup ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode biases
* vnc: an I0/4 finger on pgate into a long NMOS diode, about 0.3 V above an NMOS Vgs. That leaves the unit
* sinks 0.09 V above their Vdsat at ss, -40 C, 1.62 V, and the wide side's cascode 0.1 V above its own at
* ff, 125 C, 1.98 V, where vnc is highest (W/L 1/10 left it 17 mV there).
xvncsrc vnc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half a pair finger, I0/4
xvnc vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ W/L 1/8 shares the margin between the two ends
* vpc: the gm device's and one cascode finger's Vsg below vdd, at their own densities, on an I0/4 sink. At
* ss, -40 C, 1.62 V the wide side's cascode keeps only 14 mV over its Vdsat; a vpc 0.06 V higher gave it 75 mV
* but left the wide device 28 mV at ff, 125 C, and I0 fell 5 % there, since the wide device's Vds sets I0.
xvpc1 vpa vpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half a pair finger at I0/4, the gm device's density
xvpc2a vpc vpc vpa vpa sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two cascode fingers at I0/4, the cascodes' density
xvpc2b vpc vpc vpa vpa sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xvpcsink vpc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror unit, I0/4

* start-up
* The pull-up is on for good but passes under 1 uA, which the I0/2 sink above overrides once the core runs.
xpullupa pull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ two long devices in series, 0.34 to 0.96 uA
xpullupb startup vss pull vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xkick pgate startup vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.6 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ strong enough to pull pgate a Vth down
xkickpc vpc startup vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.6 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ with the core off vpc's sink carries nothing and vpc sits near vdd, which would hold the wide side's cascode off

* OTA reference, I0 scaled by code
* The body bias moves the pairs' gm by about -7 % (code 0) to +5 % (code 15) at tt, so the four OTAs
* are fed from their own reference, which each forward code raises and each reverse code lowers. The
* selected code's branch is sized by W/L for +12 % to -7 % of I0, 1.55 times the gm error, because the
* long branches deliver less than their ratio; runs at three corners set the factor (doc/attempts/f3db_code.md).
* Long L keeps the small branches above minimum width.
xorefsinka noref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ I0, as the main reference
xorefsinkb noref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xorefsinkc noref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xorefsinkd noref ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xncoref oref vnc noref vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode, as the core's
xorefa orefd oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ four units, as pmirror
xorefb orefd oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xorefc orefd oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xorefd orefd oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Low-voltage cascodes on vpo hold the outputs' Vsd fixed, so ib does not follow vdd through their
* channel-length modulation (about 3 % over the supply range without them). At ff and 125 C the lvt
* threshold is too low for the reference's own cascode to saturate (0.11 V of Vsd against 0.25 V): the
* reference's Vsd is then its Vsg less that, 0.46 V against the outputs' 0.53 to 0.55 V, and the outputs
* carry 0.8 to 1.0 % more than the reference at 1.62 and 1.98 V alike.
xorefcas oref vpo orefd orefd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ body on its source, W/L 32 at I0 for a low Vdsat
xvpo vpo vpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ W/L 2/3 at I0/4: the units keep 0.12 V over Vdsat at ss_1v62_m40 and ff_1v98_125
xvposink vpo ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror unit, I0/4

* forward codes add
xadd0 add0 ngate vss vss sky130_fd_pr__nfet_01v8 w=3.72 l=12 nf=1 as=1.078 ad=1.078 ps=8.02 pd=8.02 $ W/L sets the share of I0
xaddsw0 oref sel0 add0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xadd1 add1 ngate vss vss sky130_fd_pr__nfet_01v8 w=3.22 l=12 nf=1 as=0.934 ad=0.934 ps=7.02 pd=7.02
xaddsw1 oref sel1 add1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xadd2 add2 ngate vss vss sky130_fd_pr__nfet_01v8 w=2.74 l=12 nf=1 as=0.794 ad=0.794 ps=6.06 pd=6.06
xaddsw2 oref sel2 add2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xadd3 add3 ngate vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=12 nf=1 as=0.656 ad=0.656 ps=5.10 pd=5.10
xaddsw3 oref sel3 add3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xadd4 add4 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.82 l=12 nf=1 as=0.528 ad=0.528 ps=4.22 pd=4.22
xaddsw4 oref sel4 add4 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xadd5 add5 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=12 nf=1 as=0.401 ad=0.401 ps=3.34 pd=3.34
xaddsw5 oref sel5 add5 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xadd6 add6 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=12 nf=1 as=0.279 ad=0.279 ps=2.51 pd=2.51
xaddsw6 oref sel6 add6 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xadd7 add7 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=12 nf=1 as=0.134 ad=0.134 ps=1.50 pd=1.50
xaddsw7 oref sel7 add7 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88

* reverse codes remove
xcut9 cut9 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.30 l=12 nf=1 as=0.376 ad=0.376 ps=3.17 pd=3.17 $ standard-Vt switches below, held off by seln high
xcutsw9 oref seln9 cut9 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xcut10 cut10 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.49 l=12 nf=1 as=0.721 ad=0.721 ps=5.55 pd=5.55
xcutsw10 oref seln10 cut10 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xcut11 cut11 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.54 l=12 nf=1 as=1.027 ad=1.027 ps=7.66 pd=7.66
xcutsw11 oref seln11 cut11 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xcut12 cut12 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.54 l=12 nf=1 as=1.317 ad=1.317 ps=9.66 pd=9.66
xcutsw12 oref seln12 cut12 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xcut13 cut13 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.44 l=12 nf=1 as=1.579 ad=1.579 ps=11.47 pd=11.47
xcutsw13 oref seln13 cut13 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xcut14 cut14 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.28 l=12 nf=1 as=1.821 ad=1.821 ps=13.14 pd=13.14
xcutsw14 oref seln14 cut14 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88
xcut15 cut15 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.01 l=12 nf=1 as=2.032 ad=2.032 ps=14.60 pd=14.60
xcutsw15 oref seln15 cut15 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88

* output mirror, four units per I0
xrefa pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ L=3 for output resistance, Vdsat 0.14 to 0.34 V leaves 0.4 V compliance
xrefb pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xrefc pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xrefd pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib1a ib1d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib1b ib1d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib1c ib1d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib1d ib1d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib1cas ib1 vpo ib1d ib1d sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ cascode, as xorefcas
xib2a ib2d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib2b ib2d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib2c ib2d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib2d ib2d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib2cas ib2 vpo ib2d ib2d sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xib3a ib3d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib3b ib3d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib3c ib3d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib3d ib3d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib3cas ib3 vpo ib3d ib3d sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xib4a ib4d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib4b ib4d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib4c ib4d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib4d ib4d oref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xib4cas ib4 vpo ib4d ib4d sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xibsa ibs pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xibsb ibs pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xibsc ibs pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xibsd ibs pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xibra ibr pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xibrb ibr pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xibrc ibr pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xibrd ibr pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ready
* A dummy output must deliver more than half of its I0/4 into a block-like diode before sense may rise. sense has
* no pull-up of its own, so with the core off or vdd short of compliance it stays low, and rdy with it.
xdummy check pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ one output unit
xcheck check check vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror unit as the load
xcheckcopy fold check vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1
xfold fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 1:1
xevidence sense fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 1:1
xthreshold sense ngate vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=3 nf=1 as=0.319 ad=0.319 ps=2.78 pd=2.78 $ about half a mirror unit, I0/7
xdefault sense startup vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ holds sense low while the core is off
xsensecap sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against coupling from vdd in a fast ramp, before startup has risen
xbufp senseb sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.4 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ lvt, so rdy is defined early in a ramp
xbufn senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xrdyp rdy senseb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ standard Vt, so rdy stays low below 0.6 V of supply at 125 C
xrdyn rdy senseb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ twice the usual width, wins at low supply

* wire loads, estimated
cwib1 ib1 vss 20f
cwib2 ib2 vss 20f
cwib3 ib3 vss 20f
cwib4 ib4 vss 20f
cwibs ibs vss 10f
cwibr ibr vss 10f
cwrdy rdy vss 10f
.ends bias
