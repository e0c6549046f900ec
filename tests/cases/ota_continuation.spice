* ota with its devices spread over continuation lines

.subckt ota vdd vss inp inn outp outn vb vcm ib
xmp0 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmp1 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmp2 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmp3 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmp4 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmp5 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmp6 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmp7 fp inp
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn0 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn1 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn2 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn3 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn4 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn5 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn6 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xmn7 fn inn
+ cs vb
+ sky130_fd_pr__pfet_01v8_lvt
* pair finger
+ w=4u l=0.6u nf=1 $ w=9 in a comment is not a parameter
+ as=1.16p ad=1.16p
+ ps=8.58u pd=8.58u ; so is ps=1 here
xcc1 inp
+ cs sky130_fd_pr__cap_mim_m3_1
+ w=5 l=5
xcc2 inn cs
+ sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs cs vss sky130_fd_pr__cap_mim_m3_1
+ w=8 l=8
.ends
