* response: differential response of the filter at the reset code, written for make plots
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
save outp outn

* A dec sweep ends at the last point below its stop frequency, so it runs a little past 100 MHz.
ac dec 50 10k 101meg
let response_db = db(v(outp)-v(outn))
wrdata response.dat response_db

meas ac dc_gain_db find response_db at=100e3
let corner_level = dc_gain_db - 3
meas ac f3db_hz when response_db=corner_level fall=1
let f3db_mhz = f3db_hz / 1e6
print f3db_mhz dc_gain_db
.endc
.end
