* cmfb_loop: CM loop gain at each filter node, every CMFB loop through the node broken at once
.include $ROOT/spice/itaki_core.spice

* supplies
vdd vdd 0 {vdd}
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

* Each probe sits between the OTA-output side (a) and the load side (b), where the CMFBs sense.
* Node 1 carries G1, G2 and G4, so one probe pair breaks all three loops.
xcore vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n n1ap n1an n1bp n1bn n2ap n2an vb vb inphase0 inphase1 inphase2 inphase3 itaki_core
vprb1p n1ap n1bp dc 0 ac 0
vprb1n n1an n1bn dc 0 ac 0
iprb1p 0 n1bp dc 0 ac 0
iprb1n 0 n1bn dc 0 ac 0
vprb2p n2ap outp dc 0 ac 0
vprb2n n2an outn dc 0 ac 0
iprb2p 0 outp dc 0 ac 0
iprb2n 0 outn dc 0 ac 0
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* start from the intended operating point, so that a loop of the wrong sign is measured there and not latched at a rail
.nodeset v(n1ap)={vcm} v(n1an)={vcm} v(n1bp)={vcm} v(n1bn)={vcm} v(outp)={vcm} v(outn)={vcm} v(n2ap)={vcm} v(n2an)={vcm}
* Newton must reach the operating point from there. With ngspice's default of 100 iterations it fell back
* to dynamic gmin stepping, with the old bias and with the cascoded one alike. With the cascoded bias that
* path latched a CMFB with its sense swapped at tt (node 1 at 0.10 V), where the loop gain is under 1 at
* 1 kHz and no margin can be read. With 1000 iterations Newton converges without gmin stepping to the
* nodeset's point; the correct circuit reads the same margins either way.
.options itl1=1000

.control
set num_threads=1

* node 1, voltage then current injection
alter vprb1p acmag=1
alter vprb1n acmag=1
ac dec 20 1k 1g
wrdata loop_v_1.dat v(n1ap) v(n1an) v(n1bp) v(n1bn) i(vprb1p) i(vprb1n)
alter vprb1p acmag=0
alter vprb1n acmag=0
alter iprb1p acmag=1
alter iprb1n acmag=1
ac dec 20 1k 1g
wrdata loop_i_1.dat v(n1ap) v(n1an) v(n1bp) v(n1bn) i(vprb1p) i(vprb1n)
alter iprb1p acmag=0
alter iprb1n acmag=0

* node 2
alter vprb2p acmag=1
alter vprb2n acmag=1
ac dec 20 1k 1g
wrdata loop_v_2.dat v(n2ap) v(n2an) v(outp) v(outn) i(vprb2p) i(vprb2n)
alter vprb2p acmag=0
alter vprb2n acmag=0
alter iprb2p acmag=1
alter iprb2n acmag=1
ac dec 20 1k 1g
wrdata loop_i_2.dat v(n2ap) v(n2an) v(outp) v(outn) i(vprb2p) i(vprb2n)
.endc
.end
