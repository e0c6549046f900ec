Noise sweep that stops at the band edge
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
.control
noise v(out) vin dec 10 1e3 5e6
setplot noise1
wrdata noise_short.dat inoise_spectrum
.endc
.end
