* startup: bias current after a supply ramp of ramp_us
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice

* supply ramp
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vss vss 0 0
vcm vcm 0 pwl(0 0 {ramp_us*1u} {vcm})

* carries ramp_us into the control block
vramp ramp 0 {ramp_us}

* inputs idle at vcm through the source resistance
rsp vcm inp {rsrc}
rsn vcm inn {rsrc}

* default code, as after power-on
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vinphase0 inphase0 0 0
vinphase1 inphase1 0 0
vinphase2 inphase2 0 0
vinphase3 inphase3 0 0
vrst rst_n 0 0

xf vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3 itaki_filter
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.tran 10n {ramp_us*1u+20u}

.control
set num_threads=1
save vdd ramp xf.xcore.xbias.degen
run

* The core current is read as the voltage across its resistor. The run ends 20 us after the ramp,
* and its last point is taken as the final value.
let iprobe = v(vdd) - v(xf.xcore.xbias.degen)
let last = length(iprobe) - 1
let final = iprobe[last]
let ramp_end = v(ramp)[0] * 1e-6
let outside = abs(iprobe - final) gt 0.05 * final
let settle_us = (vecmax(time * outside) - ramp_end) * 1e6
if settle_us lt 0
  let settle_us = 0
end

* A core that never started reads near zero, and every point would then lie in its 5 % band.
let core_mv = final * 1e3
if core_mv lt 30
  echo "startup: the bias core carries no current at the end of the run"
  let settle_us = (time[last] - ramp_end) * 1e6 + 1e3
end
print core_mv settle_us
.endc
.end
