* fbb bench stand-in: pair sources, replica and taps are known levels
* spike_node carries a pulse of spike volts above vb at 0.5 us, in both transients.
* Codes with trim3 high lift the replica source by coded volts above vb.
* Tap k sits at 0.30 + 0.01 k + 0.0005 k (k - 1) V, so the step above tap k is 10 + k mV, and tap 6
* at source. With track=1, vb follows the tap of the code through a lag, off by first_mv at first_code
* and by second_mv at second_code. With track=0 it stays at level.
.param vdd=1.8 vcm=0.55 rsrc=50 spike=0.5 coded=0.3 level=0.6 source=0.6
.param track=0 lag=1n first_code=-1 first_mv=0 second_code=-1 second_mv=0
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrst rst_n 0 pwl(0 0 1u {vdd})
vlevel level 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0

.subckt vbgen_stub trim3 vdd
vtap6 pulse 0 pwl(0 {source} 0.4u {source} 0.5u {source + TAP6SPIKE*spike} 0.6u {source} 1 {source})
etap6 tap6 pulse trim3 0 {coded/vdd}
vtap0 tap0 0 0.3000
vtap1 tap1 0 0.3100
vtap2 tap2 0 0.3210
vtap3 tap3 0 0.3330
vtap4 tap4 0 0.3460
vtap5 tap5 0 0.3600
vtap7 tap7 0 0.3910
vtap8 tap8 0 0.4080
vtap9 tap9 0 0.4260
vtap10 tap10 0 0.4450
vtap11 tap11 0 0.4650
vtap12 tap12 0 0.4860
vtap13 tap13 0 0.5080
vtap14 tap14 0 0.5310
vtap15 tap15 0 0.5550
.ends
.subckt ota_stub one gain=0
vcs cs 0 pwl(0 {level-0.1} 0.4u {level-0.1} 0.5u {level-0.1+gain*(spike+0.1)} 0.6u {level-0.1} 1 {level-0.1})
.ends
.subckt core_stub trim3 vdd one
xg1 one ota_stub gain=G1SPIKE
xg2 one ota_stub
xg3 one ota_stub
xg4 one ota_stub gain=G4SPIKE
xvbgen trim3 vdd vbgen_stub
.ends
.subckt filter_stub trim0 trim1 trim2 trim3 vdd one
bcode code 0 v = (v(trim0) > 0.9) + 2 * (v(trim1) > 0.9) + 4 * (v(trim2) > 0.9) + 8 * (v(trim3) > 0.9)
btarget target 0 v = track ? (0.30 + 0.01 * v(code) + 0.0005 * v(code) * (v(code) - 1)
+ + (abs(v(code) - first_code) < 0.5) * first_mv / 1000
+ + (abs(v(code) - second_code) < 0.5) * second_mv / 1000) : level
rlag target vb 1k
clag vb 0 {lag / 1000}
xcore trim3 vdd one core_stub
.ends
xf trim0 trim1 trim2 trim3 vdd one filter_stub
vone one 0 1
