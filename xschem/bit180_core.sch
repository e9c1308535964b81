v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfi}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=rfo}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=gh}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=gl}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=hp_a}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=hp_b}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=lp_a}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=lp_b}
T {180-degree bit core: high-pass and low-pass PI arms, series switches, drain on the common node} -400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=24.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 sig_type=std_logic lab=gh}
C {lab_pin.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=ghp1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {25.3 k, 52 x gate reactance at 2.4 GHz} 30 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 W=90 L=0.15 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l4 sig_type=std_logic lab=rfi}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=ghp1}
C {lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=hp_a}
C {lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=vss}
T {W 90 in 5 um fingers, co-optimised with the arm} 70 80 0 0 0.2 0.2 {}
C {capa.sym} 250 100 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 70 0 1 {name=l8 sig_type=std_logic lab=ghp1}
C {lab_pin.sym} 250 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 -100 0 0 {name=R2 W=0.35 L=24.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -130 0 1 {name=l10 sig_type=std_logic lab=gh}
C {lab_pin.sym} 450 -70 0 1 {name=l11 sig_type=std_logic lab=ghp2}
C {lab_pin.sym} 430 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {25.3 k, 52 x gate reactance at 2.4 GHz} 480 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=M2 W=90 L=0.15 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l13 sig_type=std_logic lab=rfo}
C {lab_pin.sym} 430 100 0 0 {name=l14 sig_type=std_logic lab=ghp2}
C {lab_pin.sym} 470 130 0 1 {name=l15 sig_type=std_logic lab=hp_b}
C {lab_pin.sym} 470 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 90 in 5 um fingers, co-optimised with the arm} 520 80 0 0 0.2 0.2 {}
C {capa.sym} 700 100 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 70 0 1 {name=l17 sig_type=std_logic lab=ghp2}
C {lab_pin.sym} 700 130 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=R3 W=0.35 L=24.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -130 0 1 {name=l19 sig_type=std_logic lab=gl}
C {lab_pin.sym} 900 -70 0 1 {name=l20 sig_type=std_logic lab=glp1}
C {lab_pin.sym} 880 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
T {25.3 k, 52 x gate reactance at 2.4 GHz} 930 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M3 W=90 L=0.15 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l22 sig_type=std_logic lab=rfi}
C {lab_pin.sym} 880 100 0 0 {name=l23 sig_type=std_logic lab=glp1}
C {lab_pin.sym} 920 130 0 1 {name=l24 sig_type=std_logic lab=lp_a}
C {lab_pin.sym} 920 100 0 1 {name=l25 sig_type=std_logic lab=vss}
T {W 90 in 5 um fingers, co-optimised with the arm} 970 80 0 0 0.2 0.2 {}
C {capa.sym} 1150 100 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 70 0 1 {name=l26 sig_type=std_logic lab=glp1}
C {lab_pin.sym} 1150 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 -100 0 0 {name=R4 W=0.35 L=24.43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -130 0 1 {name=l28 sig_type=std_logic lab=gl}
C {lab_pin.sym} 1350 -70 0 1 {name=l29 sig_type=std_logic lab=glp2}
C {lab_pin.sym} 1330 -100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {25.3 k, 52 x gate reactance at 2.4 GHz} 1380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=M4 W=90 L=0.15 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 70 0 1 {name=l31 sig_type=std_logic lab=rfo}
C {lab_pin.sym} 1330 100 0 0 {name=l32 sig_type=std_logic lab=glp2}
C {lab_pin.sym} 1370 130 0 1 {name=l33 sig_type=std_logic lab=lp_b}
C {lab_pin.sym} 1370 100 0 1 {name=l34 sig_type=std_logic lab=vss}
T {W 90 in 5 um fingers, co-optimised with the arm} 1420 80 0 0 0.2 0.2 {}
C {capa.sym} 1600 100 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 70 0 1 {name=l35 sig_type=std_logic lab=glp2}
C {lab_pin.sym} 1600 130 0 1 {name=l36 sig_type=std_logic lab=vss}
T {c_hp 1.402 pF as 2 squares, co-optimised series C of the high-pass PI} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 380 0 0 {name=C1 model=cap_mim_m3_1 W=18.57 L=18.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 350 0 1 {name=l37 sig_type=std_logic lab=hp_a}
C {lab_pin.sym} 40 410 0 1 {name=l38 sig_type=std_logic lab=hp_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 380 0 0 {name=C2 model=cap_mim_m3_1 W=18.57 L=18.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 350 0 1 {name=l39 sig_type=std_logic lab=hp_b}
C {lab_pin.sym} 240 410 0 1 {name=l40 sig_type=std_logic lab=hp_a}
T {c_lp 1.293 pF a side as 1 square(s), co-optimised shunt C of the low-pass PI} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 620 0 0 {name=C3 model=cap_mim_m3_1 W=25.28 L=25.28 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 590 0 1 {name=l41 sig_type=std_logic lab=lp_a}
C {lab_pin.sym} 40 650 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 620 0 0 {name=C4 model=cap_mim_m3_1 W=25.28 L=25.28 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 590 0 1 {name=l43 sig_type=std_logic lab=lp_b}
C {lab_pin.sym} 240 650 0 1 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire load} 1000 260 0 0 0.2 0.2 {}
C {capa.sym} 1000 380 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 350 0 1 {name=l45 sig_type=std_logic lab=rfi}
C {lab_pin.sym} 1000 410 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 1120 380 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 350 0 1 {name=l47 sig_type=std_logic lab=rfo}
C {lab_pin.sym} 1120 410 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 1240 380 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 350 0 1 {name=l49 sig_type=std_logic lab=hp_a}
C {lab_pin.sym} 1240 410 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 1360 380 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 350 0 1 {name=l51 sig_type=std_logic lab=hp_b}
C {lab_pin.sym} 1360 410 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1480 380 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1480 350 0 1 {name=l53 sig_type=std_logic lab=lp_a}
C {lab_pin.sym} 1480 410 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 1600 380 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 350 0 1 {name=l55 sig_type=std_logic lab=lp_b}
C {lab_pin.sym} 1600 410 0 1 {name=l56 sig_type=std_logic lab=vss}
