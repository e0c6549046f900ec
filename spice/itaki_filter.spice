* itaki_filter: the macro
.subckt itaki_filter vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n inphase0 inphase1 inphase2 inphase3
xcore vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 rst_n n1p n1n n1p n1n outp outn vb vb inphase0 inphase1 inphase2 inphase3 itaki_core
.ends itaki_filter
