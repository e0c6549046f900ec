* filter_noise: input-referred noise of the filter at the default code
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice
.options sparse

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* differential input source between the two source resistors
vcmin cmin 0 {vcm}
vin sp cmin dc 0 ac 1
rsp sp inp {rsrc}
rsn cmin inn {rsrc}

vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vrst rst_n 0 0

xf vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n itaki_filter
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* a dec sweep stops at the last point under its end, so we run past fnoise_hi
.noise v(outp,outn) vin dec 20 {fnoise_lo} {2*fnoise_hi}

.control
set num_threads=1
run
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
