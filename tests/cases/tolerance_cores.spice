* tolerance_cores.spice  small cores for the physical view
.subckt bit45_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b
X1 hp_a hp_b sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
X2 hp_b hp_a sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4
X3 lp_a vss sky130_fd_pr__cap_mim_m3_1 l=10.4
+ w=20.4
X4 rfi ghp1 hp_a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 hp_a hp_b 3.0e-14
Cw1 vss lp_a 25f
Cw2 hp_a vss 5e-15
.ends bit45_core

.subckt bit180_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b
X1 lp_b vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
Cw0 lp_b vss 6.0e-14
.ends bit180_core

.subckt bit90_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b
X1 hp_a hp_b sky130_fd_pr__cap_mim_m3_1 l=10.4 w=10.4 m=2
Cw0 hp_b hp_a 2.5e-14
.ends bit90_core

.subckt gain_stage in out vdd vss ib amp_on en
XC1 in g1 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
.ends gain_stage
