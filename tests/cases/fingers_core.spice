* small_core, three fingers each way across one switch, one edge finger
.subckt small_core rfi hp_a gh vss
X0 rfi gh hp_a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 hp_a gh rfi vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 rfi gh hp_a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 hp_a vss sky130_fd_pr__cap_mim_m3_1 l=9.28 w=9.28
X4 hp_a gh rfi vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 rfi gh hp_a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X6 hp_a gh rfi vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X7 hp_a gh rfi vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
C0 rfi vss 4e-15
C1 hp_a gh 3e-15
.ends
