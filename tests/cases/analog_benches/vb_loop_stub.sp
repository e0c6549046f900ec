* vb_loop bench stand-in: a two-pole follower whose non-inverting input sees k vb
* The follower gain is gain (1 + tilt v(trim0)/vdd), so code 15 differs from codes 0 and 8.
.param vdd=1.8 vcm=0.55 rsrc=50 gain=100 k=0.2 tilt=0 pole1=1e3 pole2=300e3 released=1
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vrst rst_n 0 {vdd}

.subckt vbgen_stub vb vbs trim0
vrelease release 0 {released * vdd}
emux mux 0 vb 0 {k}
bamp first 0 v = {gain} * (1 + {tilt} * v(trim0) / {vdd}) * (v(mux) - v(vbs))
rone first second 1k
cone second 0 {1 / (6.283185307 * 1k * pole1)}
ebuffer third 0 second 0 1
rtwo third vb 1k
ctwo vb 0 {1 / (6.283185307 * 1k * pole2)}
.ends
.subckt core_stub vb vbs trim0
xvbgen vb vbs trim0 vbgen_stub
.ends
xcore vb vbs trim0 core_stub
vprobe vbs vb dc 0 ac 1
