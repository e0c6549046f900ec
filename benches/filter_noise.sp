* filter_noise: input-referred noise of the filter at codes 8, 0 and 15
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

* reset held low selects code 8, then the control block releases it at codes 0 and 15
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

* a dec sweep stops at the last point under its end, so we run past fnoise_hi
.csparam noise_start = {fnoise_lo}
.csparam noise_stop = {2*fnoise_hi}

* Each noise analysis leaves a spectrum plot and a totals plot, so the spectra are noise1,
* noise3 and noise5.
.control
set num_threads=1
let supply = @vdd[dc]

* code 8
noise v(outp,outn) vin dec 20 $&noise_start $&noise_stop
setplot noise1
wrdata noise.dat inoise_spectrum

* code 0
alter vrst dc = $&supply
noise v(outp,outn) vin dec 20 $&noise_start $&noise_stop
setplot noise3
wrdata noise_code0.dat inoise_spectrum

* code 15
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
noise v(outp,outn) vin dec 20 $&noise_start $&noise_stop
setplot noise5
wrdata noise_code15.dat inoise_spectrum
.endc
.end
