* binary-weighted switched capacitors against a 16.3 pF reference, beyond code 15
vin in 0 dc 0 ac 1
ra in a 1k
rb in b 1k
cb b 0 16.3p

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
