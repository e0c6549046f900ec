* fbb: largest source-to-well forward bias of the pairs and the replica over both ramps and every code, and vb against each tap
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice

* supply, first with a 1 us ramp; the control block switches it to 100 us
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrst rst_n 0 pwl(0 0 1u {vdd})

* vcm is there before the supply, which lifts the pair sources earliest
vcm vcm 0 {vcm}

* carries vdd into the control block
vlevel level 0 {vdd}

* inputs idle at vcm through the source resistance
rsp vcm inp {rsrc}
rsn vcm inn {rsrc}

* code 0 through both ramps, then stepped
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vinphase0 inphase0 0 0
vinphase1 inphase1 0 0
vinphase2 inphase2 0 0
vinphase3 inphase3 0 0

xf vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3 itaki_filter
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
let supply = @vlevel[dc]
set vsup = $&supply
save vdd xf.vb xf.xcore.xg1.cs xf.xcore.xg2.cs xf.xcore.xg3.cs xf.xcore.xg4.cs
+ xf.xcore.xvbgen.tap0 xf.xcore.xvbgen.tap1 xf.xcore.xvbgen.tap2 xf.xcore.xvbgen.tap3
+ xf.xcore.xvbgen.tap4 xf.xcore.xvbgen.tap5 xf.xcore.xvbgen.tap6 xf.xcore.xvbgen.tap7
+ xf.xcore.xvbgen.tap8 xf.xcore.xvbgen.tap9 xf.xcore.xvbgen.tap10 xf.xcore.xvbgen.tap11
+ xf.xcore.xvbgen.tap12 xf.xcore.xvbgen.tap13 xf.xcore.xvbgen.tap14 xf.xcore.xvbgen.tap15

* 1 us ramp
tran 10n 21u
let s12 = (v(xf.xcore.xg1.cs) + v(xf.xcore.xg2.cs) + abs(v(xf.xcore.xg1.cs) - v(xf.xcore.xg2.cs))) / 2
let s34 = (v(xf.xcore.xg3.cs) + v(xf.xcore.xg4.cs) + abs(v(xf.xcore.xg3.cs) - v(xf.xcore.xg4.cs))) / 2
let s14 = (s12 + s34 + abs(s12 - s34)) / 2
let source = (s14 + v(xf.xcore.xvbgen.tap6) + abs(s14 - v(xf.xcore.xvbgen.tap6))) / 2
let forward = source - v(xf.vb)
let fbb_ramp1_v = vecmax(forward)
set ramp1 = $&fbb_ramp1_v
print fbb_ramp1_v

* 100 us ramp, then one code every 5 us from 120 us on
alter @vdd[pwl] = [ 0 0 100e-6 $vsup ]
alter @vrst[pwl] = [ 0 0 100e-6 $vsup ]
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_stop = 120e-6 + $code * 5e-6
  stop when time = $&t_stop
end
tran 10n 200u
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $code
  let value = $vsup * (bits % 2)
  alter vt0 dc = $&value
  let value = $vsup * (floor(bits / 2) % 2)
  alter vt1 dc = $&value
  let value = $vsup * (floor(bits / 4) % 2)
  alter vt2 dc = $&value
  let value = $vsup * (floor(bits / 8) % 2)
  alter vt3 dc = $&value
  resume
end

let s12 = (v(xf.xcore.xg1.cs) + v(xf.xcore.xg2.cs) + abs(v(xf.xcore.xg1.cs) - v(xf.xcore.xg2.cs))) / 2
let s34 = (v(xf.xcore.xg3.cs) + v(xf.xcore.xg4.cs) + abs(v(xf.xcore.xg3.cs) - v(xf.xcore.xg4.cs))) / 2
let s14 = (s12 + s34 + abs(s12 - s34)) / 2
let source = (s14 + v(xf.xcore.xvbgen.tap6) + abs(s14 - v(xf.xcore.xvbgen.tap6))) / 2
let forward = source - v(xf.vb)
meas tran fbb_ramp100_v max forward from=0 to=120u

* each code settles for 5 us, read at the end of its window
* vb one microsecond earlier shows whether the window was long enough
* vb_tap_post.py judges vb against the taps written to vb_taps.txt
echo "* vb and the taps beside it at the end of each code's window" > vb_taps.txt
let vb_drift_mv = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_start = 120e-6 + $code * 5e-6
  let t_end = t_start + 4.99e-6
  let t_early = t_end - 1e-6
  meas tran tap_code$code find v(xf.xcore.xvbgen.tap$code) at=$&t_end
  meas tran vb_code$code find v(xf.vb) at=$&t_end
  meas tran vb_early$code find v(xf.vb) at=$&t_early
  meas tran fbb_code$code max forward from=$&t_start to=$&t_end
  print vb_code$code tap_code$code >> vb_taps.txt
  let neighbour = $code - 1
  if $code gt 0
    set index = "$&neighbour"
    meas tran below_code$code find v(xf.xcore.xvbgen.tap$index) at=$&t_end
    print below_code$code >> vb_taps.txt
  end
  let neighbour = $code + 1
  if $code lt 15
    set index = "$&neighbour"
    meas tran above_code$code find v(xf.xcore.xvbgen.tap$index) at=$&t_end
    print above_code$code >> vb_taps.txt
  end
  let drift = 1000 * abs(vb_code$code - vb_early$code)
  if drift gt vb_drift_mv
    let vb_drift_mv = drift
  end
end
print vb_drift_mv

let fbb_v = $ramp1
let stepped = vecmax(forward)
if stepped gt fbb_v
  let fbb_v = stepped
end
print fbb_v
.endc
.end
