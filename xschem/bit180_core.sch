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
T {180-degree bit core: high-pass and low-pass PI arms, series switches with the drain on the common node} -400 -390 0 0 0.2 0.2 {}
T {Element values come from indigo_vane.centre_bits, inductors are in spice/bit180.spice} -400 -360 0 0 0.2 0.2 {}
T {Drawn in layout/cores.tcl: the extraction carries the wiring, so no estimated wire loads here} -400 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1 L=17.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=gh}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=ghp1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
T {18.12 kOhm, 58 times the gate reactance at tt, 50 at ff_cold; the 0.35 um class that the layout draws} 30 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 W=140 L=0.15 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l4 lab=rfi}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=ghp1}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=hp_a}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=vss}
T {28 fingers of 5 um, Ron 6.4 ohm at tt, width co-optimised with the arm} 70 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -100 0 0 {name=R2 L=17.24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -130 0 1 {name=l10 lab=gh}
C {lab_pin.sym} 800 -70 0 1 {name=l11 lab=ghp2}
C {lab_pin.sym} 780 -100 0 0 {name=l12 lab=vss}
T {18.12 kOhm, 58 times the gate reactance at tt, 50 at ff_cold; the 0.35 um class that the layout draws} 830 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M2 W=140 L=0.15 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l13 lab=rfo}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=ghp2}
C {lab_pin.sym} 820 130 0 1 {name=l15 lab=hp_b}
C {lab_pin.sym} 820 100 0 1 {name=l16 lab=vss}
T {28 fingers of 5 um, Ron 6.4 ohm at tt, width co-optimised with the arm} 870 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -100 0 0 {name=R3 L=24.53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 1 {name=l19 lab=gl}
C {lab_pin.sym} 1600 -70 0 1 {name=l20 lab=glp1}
C {lab_pin.sym} 1580 -100 0 0 {name=l21 lab=vss}
T {25.37 kOhm, 58 times the gate reactance at tt, 50 at ff_cold; the 0.35 um class that the layout draws} 1630 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M3 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l22 lab=rfi}
C {lab_pin.sym} 1580 100 0 0 {name=l23 lab=glp1}
C {lab_pin.sym} 1620 130 0 1 {name=l24 lab=lp_a}
C {lab_pin.sym} 1620 100 0 1 {name=l25 lab=vss}
T {20 fingers of 5 um, Ron 9.0 ohm at tt, width co-optimised with the arm} 1670 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -100 0 0 {name=R4 L=24.53 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -130 0 1 {name=l28 lab=gl}
C {lab_pin.sym} 2400 -70 0 1 {name=l29 lab=glp2}
C {lab_pin.sym} 2380 -100 0 0 {name=l30 lab=vss}
T {25.37 kOhm, 58 times the gate reactance at tt, 50 at ff_cold; the 0.35 um class that the layout draws} 2430 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M4 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l31 lab=rfo}
C {lab_pin.sym} 2380 100 0 0 {name=l32 lab=glp2}
C {lab_pin.sym} 2420 130 0 1 {name=l33 lab=lp_b}
C {lab_pin.sym} 2420 100 0 1 {name=l34 lab=vss}
T {20 fingers of 5 um, Ron 9.0 ohm at tt, width co-optimised with the arm} 2470 80 0 0 0.2 0.2 {}
T {c_hp 1.385 pF in 2 squares facing opposite ways, centred with the other bits on the macro} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 380 0 0 {name=C1 model=cap_mim_m3_1 W=18.46 L=18.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 350 0 1 {name=l37 lab=hp_a}
C {lab_pin.sym} 40 410 0 1 {name=l38 lab=hp_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 380 0 0 {name=C2 model=cap_mim_m3_1 W=18.46 L=18.46 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 350 0 1 {name=l39 lab=hp_b}
C {lab_pin.sym} 240 410 0 1 {name=l40 lab=hp_a}
T {c_lp 1.138 pF a side, centred with the other bits on the macro, with the return at the series inductor's tap} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 620 0 0 {name=C3 model=cap_mim_m3_1 W=23.70 L=23.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 590 0 1 {name=l41 lab=lp_a}
C {lab_pin.sym} 40 650 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 620 0 0 {name=C4 model=cap_mim_m3_1 W=23.70 L=23.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 590 0 1 {name=l43 lab=lp_b}
C {lab_pin.sym} 240 650 0 1 {name=l44 lab=vss}
