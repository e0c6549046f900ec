* function: the whole macro from power-up, reset, code pins and a tone in one transient
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice

* supply ramp
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vcm vcm 0 pwl(0 0 1u {vcm})

* tone at fhd3, vout_pp differential, through the source resistance
vsp sp 0 sin({vcm} {vout_pp/4} {fhd3} 0 0 0)
vsn sn 0 sin({vcm} {vout_pp/4} {fhd3} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

* reset released at 3 us, then the pins go from code 0 to code 12 with 2 ns edges
* Code 12 sits four taps above the reset code, so a dead decoder, hold or mux leaves vb off its tap.
vrst rst_n 0 pwl(0 0 3u 0 3.002u {vdd})
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 pwl(0 0 4u 0 4.002u {vdd})
vt3 trim3 0 pwl(0 0 4u 0 4.002u {vdd})
vinphase0 inphase0 0 0
vinphase1 inphase1 0 0
vinphase2 inphase2 0 0
vinphase3 inphase3 0 0

xf vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3 itaki_filter
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.tran 10n {20/fhd3} 0 10n
.csparam window_start = {15/fhd3}
.csparam window_stop = {20/fhd3}
.csparam last_period = {19/fhd3}

* gain over the last five periods, well after the code change
.control
set num_threads=1
save outp outn sp sn xf.vb xf.xcore.xvbgen.tap11 xf.xcore.xvbgen.tap12 xf.xcore.xvbgen.tap13
run
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
meas tran vout_pp pp vout from=$&window_start to=$&window_stop
meas tran vin_pp pp vin from=$&window_start to=$&window_stop
let gain_db = db(vout_pp / vin_pp)
print gain_db

* vb and the taps of codes 11 to 13 over the last period, for vb_tap_post.py
meas tran vb_code12 avg v(xf.vb) from=$&last_period to=$&window_stop
meas tran tap_code12 avg v(xf.xcore.xvbgen.tap12) from=$&last_period to=$&window_stop
meas tran below_code12 avg v(xf.xcore.xvbgen.tap11) from=$&last_period to=$&window_stop
meas tran above_code12 avg v(xf.xcore.xvbgen.tap13) from=$&last_period to=$&window_stop
echo "* vb and the taps beside it over the last period at code 12" > vb_taps.txt
print vb_code12 tap_code12 below_code12 above_code12 >> vb_taps.txt

* vb settling after the code step at 4 us, to within 5 mV of its final value
let vb_error = abs(v(xf.vb) - vb_code12)
meas tran vb_settled when vb_error=5e-3 cross=last
let vb_settle_us = 1e6 * (vb_settled - 4e-6)
print vb_settle_us
.endc
.end
