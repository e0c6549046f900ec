* startup bench stand-in: the core current is a known waveform across a stand-in resistor
.param ramp_us=1 vdd=1.8 vcm=0.55 rsrc=50 peak=0.2 final=0.1 sign=1
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vramp ramp 0 {ramp_us}

* rises to peak 1 us after the ramp, falls to final 3 us later, then stays
.subckt bias_stub vdd
vprobe vdd degen pwl(0 0 {ramp_us*1u + 1u} {sign*peak} {ramp_us*1u + 4u} {sign*final} 1 {sign*final})
.ends
.subckt core_stub vdd
xbias vdd bias_stub
.ends
.subckt filter_stub vdd
xcore vdd core_stub
.ends
xf vdd filter_stub
