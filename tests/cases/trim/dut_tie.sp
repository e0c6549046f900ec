* only bit 0 switches a capacitor, so every odd code reads the same
vin in 0 dc 0 ac 1
ra in a 1k
rb in b 1k
cb b 0 1p

vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0

c0 a k0 1p
m0 k0 t0 0 0 switch
m1 k1 t1 0 0 switch
r1 k1 0 1k
m2 k2 t2 0 0 switch
r2 k2 0 1k
m3 k3 t3 0 0 switch
r3 k3 0 1k

.model switch nmos level=1 vto=0.5 kp=1e-3
.end
