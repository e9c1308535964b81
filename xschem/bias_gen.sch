v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} 240 -200 0 0 {name=p3 lab=en}
C {iopin.sym} 360 -200 0 0 {name=p4 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {L, density and Vds of the stage diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=x2}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {K = 4, gm of M1 near 1/Rs} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {cascode, holds M1 Vds near 0.2 V} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M15 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {cascode, keeps vdd off the M2 Vds} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 0 0 0 {name=R1 L=5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 1440 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=vss}
T {Rs, 55 uA a branch at tt} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R2 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 1800 30 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vss}
T {cascode gate above n1, as Rc in the stage} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M3 W=120 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=p1}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=n2}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=vdd}
T {wide, so n2 clears two nfets at ss_cold} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=M4 W=120 L=1 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=n2}
C {lab_pin.sym} 380 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=vdd}
T {mirror diode} 400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=M5 W=960 L=1 nf=192 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 700 260 0 0 {name=l32 lab=n2}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 740 260 0 0 {name=l34 lab=vdd}
T {ib out, 1:8, 440 uA at tt, charges the stage bias in time} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 1060 260 0 0 {name=l36 lab=en}
C {lab_pin.sym} 1100 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 260 0 0 {name=l38 lab=vdd}
T {off: mirror gates to vdd} 1120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 1420 260 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1460 290 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l42 lab=vss}
T {off: n1 to vss} 1480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 1780 260 0 0 {name=l44 lab=en}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=l46 lab=vdd}
T {enable inverter} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=enb}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=M10 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l51 lab=s}
C {lab_pin.sym} 340 520 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 380 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=vdd}
T {start-up pull-up, about 4 uA, L 2 so s rises within nanoseconds against its drawn wiring} 400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l55 lab=s}
C {lab_pin.sym} 700 520 0 0 {name=l56 lab=n1}
C {lab_pin.sym} 740 550 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l58 lab=vss}
T {live loop pulls s low} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l59 lab=n2}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=s}
C {lab_pin.sym} 1100 550 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1100 520 0 0 {name=l62 lab=vss}
T {start-up kick while s high} 1120 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l63 lab=s}
C {lab_pin.sym} 1420 520 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1460 550 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1460 520 0 0 {name=l66 lab=vss}
T {off: s held low} 1480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l85 lab=ib}
C {lab_pin.sym} 700 1040 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 740 1070 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=l88 lab=vss}
T {off: ib to vss} 760 1080 0 0 0.2 0.2 {}
T {bias_gen  beta multiplier with start-up and enable} 0 -300 0 0 0.3 0.3 {}
