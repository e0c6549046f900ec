* only in-phase bit 0 and V_B bits 1 to 3 switch anything, so codes tie in pairs or all odd codes alike
* v(out) is (in-phase bit 0 - 0.8) + j w 10 ns ((V_B code without bit 0) - 10)
vin in 0 dc 0 ac 1
einv nin 0 in 0 -1

vsense s 0 0
hout out 0 vsense 10k

* 1 unit and 10 pF against the codes, 0.2 units beside them
rref nin s 10k
cref nin s 10p
roffset in s 50k

vinphase0 p0 0 0
vinphase1 p1 0 0
vinphase2 p2 0 0
vinphase3 p3 0 0
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0

r0 in k0 10k
m0 k0 p0 s 0 switch

c1 in j1 2p
m5 j1 t1 s 0 switch
c2 in j2 4p
m6 j2 t2 s 0 switch
c3 in j3 8p
m7 j3 t3 s 0 switch

* under 1 mohm on, so the switches add nothing at 1e-6
.model switch nmos level=1 vto=0.5 kp=1000
.end
