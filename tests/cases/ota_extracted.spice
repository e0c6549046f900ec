* ota in the form extraction writes it

.subckt ota vb inn inp outn outp vcm ib vdd vss
X0 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X1 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X2 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X3 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X4 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X5 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X6 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X7 a_120_40# inp cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X8 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X9 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X10 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X11 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X12 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X13 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X14 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X15 a_120_80# inn cs vb sky130_fd_pr__pfet_01v8_lvt ad=0p pd=0u as=1.16e+12p ps=8.58e+06u w=4e+06u l=600000u
X16 inp cs sky130_fd_pr__cap_mim_m3_1 l=5e+06u w=5e+06u
X17 cs inn sky130_fd_pr__cap_mim_m3_1 l=5e+06u w=5e+06u
X18 cs vss sky130_fd_pr__cap_mim_m3_1 l=8e+06u w=8e+06u
X19 a_120_40# a_300_12# vss vss sky130_fd_pr__nfet_01v8 ad=0.58e+12p pd=4.58e+06u as=0.58e+12p ps=4.58e+06u w=2e+06u l=2e+06u
C0 inp vss 2.1f
.ends
