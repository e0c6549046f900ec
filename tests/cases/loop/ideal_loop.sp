* Two common-mode loops of ideal transconductors, broken like cmfb_loop
.param gs=1m rx=1k cx=1.99p
.param ro=200k co=1p rl=1Meg cl=0.5p
.param gd1=0.5m gd2=1m

* loop 1: drive on side a, load and sense on side b
gd1p a1p 0 x1 0 {gd1}
gd1n a1n 0 x1 0 {gd1}
ro1p a1p 0 {ro}
co1p a1p 0 {co}
ro1n a1n 0 {ro}
co1n a1n 0 {co}
rl1p b1p 0 {rl}
cl1p b1p 0 {cl}
rl1n b1n 0 {rl}
cl1n b1n 0 {cl}
gs1p 0 x1 b1p 0 {gs/2}
gs1n 0 x1 b1n 0 {gs/2}
rx1 x1 0 {rx}
cx1 x1 0 {cx}

* loop 2, twice the drive
gd2p a2p 0 x2 0 {gd2}
gd2n a2n 0 x2 0 {gd2}
ro2p a2p 0 {ro}
co2p a2p 0 {co}
ro2n a2n 0 {ro}
co2n a2n 0 {co}
rl2p b2p 0 {rl}
cl2p b2p 0 {cl}
rl2n b2n 0 {rl}
cl2n b2n 0 {cl}
gs2p 0 x2 b2p 0 {gs/2}
gs2n 0 x2 b2n 0 {gs/2}
rx2 x2 0 {rx}
cx2 x2 0 {cx}

* probes
vprb1p a1p b1p dc 0 ac 0
vprb1n a1n b1n dc 0 ac 0
iprb1p 0 b1p dc 0 ac 0
iprb1n 0 b1n dc 0 ac 0
vprb2p a2p b2p dc 0 ac 0
vprb2n a2n b2n dc 0 ac 0
iprb2p 0 b2p dc 0 ac 0
iprb2n 0 b2n dc 0 ac 0

.control
set num_threads=1

alter vprb1p acmag=1
alter vprb1n acmag=1
ac dec 20 1k 1g
wrdata loop_v_1.dat v(a1p) v(a1n) v(b1p) v(b1n) i(vprb1p) i(vprb1n)
alter vprb1p acmag=0
alter vprb1n acmag=0
alter iprb1p acmag=1
alter iprb1n acmag=1
ac dec 20 1k 1g
wrdata loop_i_1.dat v(a1p) v(a1n) v(b1p) v(b1n) i(vprb1p) i(vprb1n)
alter iprb1p acmag=0
alter iprb1n acmag=0

alter vprb2p acmag=1
alter vprb2n acmag=1
ac dec 20 1k 1g
wrdata loop_v_2.dat v(a2p) v(a2n) v(b2p) v(b2n) i(vprb2p) i(vprb2n)
alter vprb2p acmag=0
alter vprb2n acmag=0
alter iprb2p acmag=1
alter iprb2n acmag=1
ac dec 20 1k 1g
wrdata loop_i_2.dat v(a2p) v(a2n) v(b2p) v(b2n) i(vprb2p) i(vprb2n)
.endc
.end
