* function bench stand-in: the output is the input times gain, vb sits offset_mv from tap 12
* The step below tap 12 is 40 mV and the step above it 50 mV.
* vb also carries a ripple of ripple_mv at fhd3, which the reading must average out.
.param vdd=1.8 vcm=0.55 rsrc=50 fhd3=1e6 vout_pp=0.1 gain=1 offset_mv=0 ripple_mv=0 tap=1.5
vsp sp 0 sin({vcm} {vout_pp/4} {fhd3} 0 0 0)
vsn sn 0 sin({vcm} {vout_pp/4} {fhd3} 0 0 180)
eoutp outp 0 sp 0 {gain}
eoutn outn 0 sn 0 {gain}

.subckt vbgen_stub
vtap12 tap12 0 {tap}
vtap11 tap11 0 {tap - 0.04}
vtap13 tap13 0 {tap + 0.05}
.ends
.subckt core_stub
xvbgen vbgen_stub
.ends
.subckt filter_stub
vvb vb 0 sin({tap + offset_mv/1000} {ripple_mv/1000} {fhd3})
xcore core_stub
.ends
xf filter_stub
