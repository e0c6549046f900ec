* cm_tone: 100 mVpp common-mode tone at ftone, G1's tail margin, forward bias and vb ripple at codes 8, 0 and 15
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* the same tone into both inputs, each through its own source resistance
vtone tone 0 sin({vcm} 0.05 {ftone} 0 0 0)
rsp tone inp {rsrc}
rsn tone inn {rsrc}

* reset released from the start with the pins at code 8, then stepped by the control block
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vinphase0 inphase0 0 0
vinphase1 inphase1 0 0
vinphase2 inphase2 0 0
vinphase3 inphase3 0 0
vrst rst_n 0 {vdd}

xf vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3 itaki_filter
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* 2 us for vb to settle under the tone, then 1 us read, 50 steps a period or finer
.csparam tstop = {3u}
.csparam window_start = {2u}
.csparam step = {1/(50*ftone)}

.control
set num_threads=1
let supply = @vdd[dc]
set vsup = $&supply
save xf.vb xf.xcore.xg1.cs
+ @m.xf.xcore.xg1.xtl0.msky130_fd_pr__pfet_01v8[vds] @m.xf.xcore.xg1.xtl0.msky130_fd_pr__pfet_01v8[vdsat]

* one transient a code, each with its own measure names
foreach code 8 0 15
  let bits = $code
  let value = $vsup * (bits % 2)
  alter vt0 dc = $&value
  let value = $vsup * (floor(bits / 2) % 2)
  alter vt1 dc = $&value
  let value = $vsup * (floor(bits / 4) % 2)
  alter vt2 dc = $&value
  let value = $vsup * (floor(bits / 8) % 2)
  alter vt3 dc = $&value
  tran $&step $&tstop 0 $&step

  let margin = 1000 * (abs(@m.xf.xcore.xg1.xtl0.msky130_fd_pr__pfet_01v8[vds])
  + - abs(@m.xf.xcore.xg1.xtl0.msky130_fd_pr__pfet_01v8[vdsat]))
  let forward = 1000 * (v(xf.xcore.xg1.cs) - v(xf.vb))
  let vb_mv = 1000 * v(xf.vb)
  meas tran tail_margin_code{$code}_mv min margin from=$&window_start to=$&tstop
  meas tran forward_code{$code}_mv max forward from=$&window_start to=$&tstop
  meas tran vb_ripple_code{$code}_mv pp vb_mv from=$&window_start to=$&tstop
end
.endc
.end
