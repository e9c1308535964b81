* small_core as netlisted from its schematic, one switch of seven 5 um fingers
.subckt small_core rfi hp_a gh vss
XM1 rfi gh hp_a vss sky130_fd_pr__nfet_01v8 L=0.15 W=35 nf=7 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' sa=0 sb=0 sd=0 mult=1 m=1
XC1 hp_a vss sky130_fd_pr__cap_mim_m3_1 W=9.28 L=9.28 MF=1 m=1
.ends
