* Balanced stand-in for itaki_filter: the same RC low-pass on both sides and no trim, so the CM tone never reaches the differential output
.subckt itaki_filter vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3
rp inp outp 1k
rn inn outn 1k
cp outp vss 3p
cn outn vss 3p
.ends itaki_filter
