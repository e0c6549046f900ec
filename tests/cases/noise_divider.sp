Input-referred noise of a 1 kohm divider
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
.control
noise v(out) vin dec 10 1e3 1e7
setplot noise1
wrdata noise_divider.dat inoise_spectrum
setplot noise2
print inoise_total
.endc
.end
