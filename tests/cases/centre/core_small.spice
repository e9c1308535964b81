* a small core in the form of Magic's extraction: two fingers a switch
.subckt small_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b
X0 rfi ghp1 hp_a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 hp_a ghp1 rfi vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 rfo ghp2 hp_b vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 hp_b ghp2 rfo vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 rfi glp1 lp_a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 lp_a glp1 rfi vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 rfo glp2 lp_b vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X7 lp_b glp2 rfo vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 gh ghp1 vss sky130_fd_pr__res_high_po_0p35 l=20.28
X9 hp_a hp_b sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
X10 hp_b hp_a sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
X11 lp_a vss sky130_fd_pr__cap_mim_m3_1 l=20.4 w=20.4
X12 lp_b vss sky130_fd_pr__cap_mim_m3_1 l=20.4 w=20.4
Cw0 rfi hp_a 2e-15
Cw1 hp_b rfo 2e-15
Cw2 rfi lp_a 2e-15
Cw3 lp_b rfo 2e-15
Cw4 hp_a hp_b 2.2438e-14
Cw5 hp_a vss 1.5e-14
Cw6 hp_b vss 1.5e-14
Cw7 lp_a vss 4.0244e-14
Cw8 lp_b vss 4.0244e-14
Cw9 rfi vss 4e-15
Cw10 rfo vss 4e-15
.ends small_core
