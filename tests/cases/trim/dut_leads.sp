* switched capacitors against an 11.3 pF reference, fed from two drive leads whose difference leaks in
vleadp inp 0 dc 0 ac 1 0
vleadn inn 0 dc 0 ac 1 0

* common mode of the leads
rcp inp cm 1k
rcn inn cm 1k
ecm in 0 cm 0 1

ra in a 1k
rb in b 1k
cb b 0 14.3p

* 1 ppm of lead difference moves the null by 3 fF; cleak's own 3 pF sits in cb
edm d 0 inp inn 1000
cleak d a 3p

vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0

c0 a k0 1p
m0 k0 t0 0 0 switch
c1 a k1 2p
m1 k1 t1 0 0 switch
c2 a k2 4p
m2 k2 t2 0 0 switch
c3 a k3 8p
m3 k3 t3 0 0 switch

.model switch nmos level=1 vto=0.5 kp=1e-3
.end
