* vb_loop: loop gain of the V_B follower with the pair wells and the bypass
.include $ROOT/spice/itaki_core.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* inputs idle at vcm through the source resistance
rsp vcm inp {rsrc}
rsn vcm inn {rsrc}

* code pins, set per run below
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vinphase0 inphase0 0 0
vinphase1 inphase1 0 0
vinphase2 inphase2 0 0
vinphase3 inphase3 0 0
vrst rst_n 0 {vdd}

* vbs is only a gate, so a series source breaks the direct path there without loading it, and its zero DC
* keeps the loop closed for the operating point. The replica closes a second, positive path from vb through
* V_R and the string to the mux. With the follower gain A = vb/(mux - vbs) and that path k = mux/vb, the
* loop broken at the output is A (1 - k) = (vb - mux)/(mux - vbs), read from the same run.
xcore vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n n1p n1n n1p n1n outp outn vb vbs inphase0 inphase1 inphase2 inphase3 itaki_core
vprobe vbs vb dc 0 ac 1
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save vb vbs xcore.xvbgen.release xcore.xvbgen.mux
let supply = @vrst[dc]
set vsup = $&supply

* ends of the string and the default code
foreach code 0 15 8
  let bits = $code
  let value = $vsup * (bits % 2)
  alter vt0 dc = $&value
  let value = $vsup * (floor(bits / 2) % 2)
  alter vt1 dc = $&value
  let value = $vsup * (floor(bits / 4) % 2)
  alter vt2 dc = $&value
  let value = $vsup * (floor(bits / 8) % 2)
  alter vt3 dc = $&value

  * A held vb or a follower off its tap makes the margin meaningless.
  op
  let error_mv = abs(v(vb) - v(xcore.xvbgen.mux)) * 1e3
  let usable = (v(xcore.xvbgen.release) gt $vsup / 2) * (error_mv lt 50)
  set usable = $&usable
  set error_mv = $&error_mv

  ac dec 20 100 1g
  let loop = (v(vb) - v(xcore.xvbgen.mux)) / (v(xcore.xvbgen.mux) - v(vbs))
  let gain_db = db(loop)
  let phase_deg = cph(loop) * 180 / pi
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac crossing_deg find phase_deg at=$&ugf_hz
  let pm = 180 + crossing_deg
  let start_deg = phase_deg[0]
  if abs(start_deg) gt 90
    echo "vb_loop: code $code starts with positive feedback"
    let pm = -1
  end
  if $usable eq 0
    echo "vb_loop: code $code is held or misses its tap by $error_mv mV"
    let pm = -1
  end
  let ugf_khz = ugf_hz / 1e3
  set pm_$code = $&pm
  set ugf_$code = $&ugf_khz
  echo "pm_code$code = $&pm"
  echo "ugf_khz_code$code = $&ugf_khz"
end

* worst of the three
let pm_deg = $pm_8
let ugf_khz = $ugf_8
if $pm_0 lt pm_deg
  let pm_deg = $pm_0
  let ugf_khz = $ugf_0
end
if $pm_15 lt pm_deg
  let pm_deg = $pm_15
  let ugf_khz = $ugf_15
end
print pm_deg ugf_khz
.endc
.end
