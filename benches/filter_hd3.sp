* filter_hd3: third harmonic at fhd3 with vout_pp differential at the output, at codes 8, 0 and 15
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* the passband gain is 0 dB, so the input carries vout_pp too
vsp sp 0 sin({vcm} {vout_pp/4} {fhd3} 0 0 0)
vsn sn 0 sin({vcm} {vout_pp/4} {fhd3} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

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

* 10 periods to settle, 10 for the spectrum, at most 10 ns a step
.csparam tstop = {20/fhd3}

.control
set num_threads=1
let supply = @vdd[dc]
save outp outn

* code 8
tran 10n $&tstop 0 10n
let vout = v(outp) - v(outn)
wrdata hd3.dat vout

* code 0
alter vrst dc = $&supply
tran 10n $&tstop 0 10n
let vout = v(outp) - v(outn)
wrdata hd3_code0.dat vout

* code 15
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
tran 10n $&tstop 0 10n
let vout = v(outp) - v(outn)
wrdata hd3_code15.dat vout
.endc
.end
