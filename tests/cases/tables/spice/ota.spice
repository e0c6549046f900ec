* stand-in for the OTA netlist of a table test
.subckt ota a b
.ends ota
