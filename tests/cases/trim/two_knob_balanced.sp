* every bit switches the same part onto both halves of a bridge, so v(out) is zero at every code
vin in 0 dc 0 ac 1
ra in a 1k
rb in b 1k
eout out 0 a b 1

vinphase0 p0 0 0
vinphase1 p1 0 0
vinphase2 p2 0 0
vinphase3 p3 0 0
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0

ra0 a ka0 10k
ma0 ka0 p0 0 0 switch
rb0 b kb0 10k
mb0 kb0 p0 0 0 switch
ra1 a ka1 5k
ma1 ka1 p1 0 0 switch
rb1 b kb1 5k
mb1 kb1 p1 0 0 switch
ra2 a ka2 2.5k
ma2 ka2 p2 0 0 switch
rb2 b kb2 2.5k
mb2 kb2 p2 0 0 switch
ra3 a ka3 1.25k
ma3 ka3 p3 0 0 switch
rb3 b kb3 1.25k
mb3 kb3 p3 0 0 switch

ca0 a ja0 1p
mc0 ja0 t0 0 0 switch
cb0 b jb0 1p
md0 jb0 t0 0 0 switch
ca1 a ja1 2p
mc1 ja1 t1 0 0 switch
cb1 b jb1 2p
md1 jb1 t1 0 0 switch
ca2 a ja2 4p
mc2 ja2 t2 0 0 switch
cb2 b jb2 4p
md2 jb2 t2 0 0 switch
ca3 a ja3 8p
mc3 ja3 t3 0 0 switch
cb3 b jb3 8p
md3 jb3 t3 0 0 switch

* under 1 mohm on, so the switches add nothing at 1e-6
.model switch nmos level=1 vto=0.5 kp=1000
.end
