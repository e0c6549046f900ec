* ota_gm: differential transconductance of one OTA at 1 MHz, outputs held at vcm
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/ota.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* bench bias current, I0 into the OTA's own NMOS diode
iib vdd ib 11.6u

* body source, moved onto the pair's source voltage before the AC run
vbody vb 0 1.0

* differential drive about vcm
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac 0.5 180

xdut vdd vss inp inn outp outn vb vcm ib outp outn ota

* outputs held at vcm through ammeters
vop outp 0 {vcm}
von outn 0 {vcm}

.control
set num_threads=1

* vb follows cs over a few operating points, since the body bias itself moves cs
op
repeat 5
  let body = v(xdut.cs)
  alter vbody dc = $&body
  op
end
let body_bias_mv = (v(vb) - v(xdut.cs)) * 1e3
print body_bias_mv

ac lin 1 1meg 1meg
let gm_us = mag(i(vop) - i(von)) * 1e6
print gm_us
.endc
.end
