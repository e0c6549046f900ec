* filter_ac: differential response at the default code and at both ends of the trim range
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* differential drive through the source resistance
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac 0.5 180
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* reset held low selects code 8 whatever the trim pins hold
* The control block later releases it and sets the pins to codes 0 and 15.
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

.control
set num_threads=1
let supply = @vdd[dc]
save outp outn vcm xf.n1p xf.n1n xf.vb xf.xcore.xvbgen.tap0 xf.xcore.xvbgen.tap8 xf.xcore.xvbgen.tap15

* code 8
ac dec 50 10k 100meg
let gain = db(v(outp)-v(outn))
meas ac dc_gain_db find gain at=100e3
let corner_level = dc_gain_db - 3
meas ac f3db_hz when gain=corner_level fall=1
meas ac peak_db max gain
let f3db_mhz = f3db_hz / 1e6
let peaking_db = peak_db - dc_gain_db
print f3db_mhz dc_gain_db peaking_db
set f3db_code8 = $&f3db_mhz

* operating point at code 8, for the common modes and saturation_post.py
op
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let node1_cm_mv = 1000 * ((v(xf.n1p) + v(xf.n1n)) / 2 - v(vcm))
let vb_tap_code8_mv = 1000 * abs(v(xf.vb) - v(xf.xcore.xvbgen.tap8))
print out_cm_mv node1_cm_mv vb_tap_code8_mv
show m : vds vdsat > devices.txt

* code 0
* Every code has its own analysis and its own measure names, because a failed meas keeps
* the value of an earlier one.
alter vrst dc = $&supply
ac dec 50 10k 100meg
let gain = db(v(outp)-v(outn))
meas ac dc_code0_db find gain at=100e3
let corner_level = dc_code0_db - 3
meas ac f3db_code0_hz when gain=corner_level fall=1
let f3db_code0_mhz = f3db_code0_hz / 1e6
print f3db_code0_mhz
set f3db_code0 = $&f3db_code0_mhz
op
let vb_tap_code0_mv = 1000 * abs(v(xf.vb) - v(xf.xcore.xvbgen.tap0))
print vb_tap_code0_mv
show m : vds vdsat > devices_code0.txt

* code 15
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
ac dec 50 10k 100meg
let gain = db(v(outp)-v(outn))
meas ac dc_code15_db find gain at=100e3
let corner_level = dc_code15_db - 3
meas ac f3db_code15_hz when gain=corner_level fall=1
let f3db_code15_mhz = f3db_code15_hz / 1e6
print f3db_code15_mhz
set f3db_code15 = $&f3db_code15_mhz
op
let vb_tap_code15_mv = 1000 * abs(v(xf.vb) - v(xf.xcore.xvbgen.tap15))
print vb_tap_code15_mv
show m : vds vdsat > devices_code15.txt

* spread over the three codes, against code 8
compose codes values $f3db_code0 $f3db_code8 $f3db_code15
let f3db_spread_pct = 100 * (vecmax(codes) - vecmin(codes)) / $f3db_code8
print f3db_spread_pct
.endc
.end
