HD3 record with known tones
* 50 mV at 1 MHz, 0.28117 mV at 3 MHz (-45 dBc) and 0.05 mV at 2 MHz (-60 dBc), summed by series sources
v1 a 0 sin(0.55 0.05 1e6 0 0 0)
v2 b a sin(0 0.05e-3 2e6 0 0 30)
v3 c b sin(0 0.281170e-3 3e6 0 0 -70)
r1 c 0 1k
.control
tran 2n 12u 0 20n
wrdata hd3_tones.dat v(c)
.endc
.end
