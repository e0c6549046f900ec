* supply: idle supply current of the macro from a transient
.include $ROOT/spice/itaki_core.spice
.include $ROOT/spice/itaki_filter.spice

* supplies, vdd ramped so that the bias starts as it would on the die
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vcm vcm 0 {vcm}

* inputs idle at vcm through the source resistance
vsp sp 0 {vcm}
rsp sp inp {rsrc}
rsn sp inn {rsrc}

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

.tran 10n 20u

.control
set num_threads=1
save vdd#branch
run
meas tran idd_a avg i(vdd) from=15u to=20u
let idd_ma = -idd_a * 1e3
print idd_ma
.endc
.end
