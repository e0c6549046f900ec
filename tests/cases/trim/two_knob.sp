* in-phase bits switch conductances and V_B bits capacitors into a node held at 0 V
* v(out) is (in-phase code - 5.3) + j w 10 ns (V_B code - 11.3) for the balanced leads
vleadp inp 0 dc 0 ac 1 0
vleadn inn 0 dc 0 ac 1 0

* common mode of the leads, and its inverse for the references
rcp inp cm 1k
rcn inn cm 1k
ecm in 0 cm 0 1
einv nin 0 cm 0 -1

* 10 kohm per ampere into s, so a unit of 100 uS reads 1
vsense s 0 0
hout out 0 vsense 10k

* 5.3 units and 11.3 pF against the codes
rref nin s {1e4/5.3}
cref nin s 11.3p

* 1 ppm of lead difference adds 3e-3 units of each
edm d 0 inp inn 1000
rleak d s {1e4/3}
cleak d s 3p

vinphase0 p0 0 0
vinphase1 p1 0 0
vinphase2 p2 0 0
vinphase3 p3 0 0
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0

* in-phase bits: 1, 2, 4 and 8 units
r0 in k0 10k
m0 k0 p0 s 0 switch
r1 in k1 5k
m1 k1 p1 s 0 switch
r2 in k2 2.5k
m2 k2 p2 s 0 switch
r3 in k3 1.25k
m3 k3 p3 s 0 switch

* V_B bits: 1, 2, 4 and 8 pF
c0 in j0 1p
m4 j0 t0 s 0 switch
c1 in j1 2p
m5 j1 t1 s 0 switch
c2 in j2 4p
m6 j2 t2 s 0 switch
c3 in j3 8p
m7 j3 t3 s 0 switch

* under 1 mohm on, so the switches add nothing at 1e-6
.model switch nmos level=1 vto=0.5 kp=1000
.end
