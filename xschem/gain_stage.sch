v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=in}
C {iopin.sym} 120 -200 0 0 {name=p2 lab=out}
C {iopin.sym} 240 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} 360 -200 0 0 {name=p4 lab=vss}
C {iopin.sym} 480 -200 0 0 {name=p5 lab=ib}
C {iopin.sym} 600 -200 0 0 {name=p6 lab=amp_on}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {port shunt 2 kOhm, mu above 1.02 at 10 MHz} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l4 lab=in}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=g1}
T {input coupling 9.8 pF} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1 W=340 L=0.15 nf=68 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 700 0 0 0 {name=l7 lab=g1}
C {lab_pin.sym} 740 30 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l9 lab=vss}
T {CS, 10.6 times M5, 4.2 mA at tt} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M2 W=225 L=0.15 nf=68 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l10 lab=d}
C {lab_pin.sym} 1060 0 0 0 {name=l11 lab=vcas}
C {lab_pin.sym} 1100 30 0 0 {name=l12 lab=x}
C {lab_pin.sym} 1100 0 0 0 {name=l13 lab=vss}
T {cascode, CS current less the bleed, narrow for the x pole} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R2 W=5.73 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1440 30 0 0 {name=l15 lab=d}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vss}
T {RD 180 ohm, poly like Rs so gain tracks gm R} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R3 W=5.73 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 1800 30 0 0 {name=l18 lab=nf}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=vss}
T {Rf 271 ohm, sets S21 and the 50 ohm input} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C2 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=nf}
C {lab_pin.sym} 0 290 0 0 {name=l21 lab=g1}
T {keeps DC out of Rf} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=C3 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l22 lab=d}
C {lab_pin.sym} 360 290 0 0 {name=l23 lab=gsf}
T {follower gate coupling, 17 ns with R4} 400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=R4 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 230 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 720 290 0 0 {name=l25 lab=gsf}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=vss}
T {follower gate biased at vdd} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M3 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l27 lab=fd}
C {lab_pin.sym} 1060 260 0 0 {name=l28 lab=gsf}
C {lab_pin.sym} 1100 290 0 0 {name=l29 lab=s}
C {lab_pin.sym} 1100 260 0 0 {name=l30 lab=vss}
T {follower, about 35 ohm out} 1120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M4 W=380 L=0.5 nf=76 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l31 lab=s}
C {lab_pin.sym} 1420 260 0 0 {name=l32 lab=gsk}
C {lab_pin.sym} 1460 290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l34 lab=vss}
T {sink, L 0.5 holds 3 to 3.5 mA over corners} 1480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=C4 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l35 lab=so}
C {lab_pin.sym} 1800 290 0 0 {name=l36 lab=out}
T {output coupling} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R5 W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l37 lab=out}
C {lab_pin.sym} 0 550 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l39 lab=vss}
T {port shunt} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=M5 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l40 lab=xr}
C {lab_pin.sym} 340 520 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 380 550 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 520 0 0 {name=l43 lab=vss}
T {ib diode, density of the bias M1, 1 to 10.6 with M1} 400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M13 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l44 lab=vb}
C {lab_pin.sym} 700 520 0 0 {name=l45 lab=ib}
C {lab_pin.sym} 740 550 0 0 {name=l46 lab=xr}
C {lab_pin.sym} 740 520 0 0 {name=l47 lab=vss}
T {replica of M2, so M5 sees the Vds of M1} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 520 0 0 {name=R6 W=1.41 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 490 0 0 {name=l48 lab=vm}
C {lab_pin.sym} 1080 550 0 0 {name=l49 lab=vb}
C {lab_pin.sym} 1060 520 0 0 {name=l50 lab=vss}
T {Rc lower part, vm taps 0.4 of Rc for the bleed cascode} 1120 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 520 0 0 {name=R15 W=1.41 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 490 0 0 {name=l51 lab=vm}
C {lab_pin.sym} 1440 550 0 0 {name=l52 lab=vb}
C {lab_pin.sym} 1420 520 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 520 0 0 {name=C5 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 490 0 0 {name=l54 lab=vb}
C {lab_pin.sym} 1800 550 0 0 {name=l55 lab=vss}
T {RF ground on vb} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R7 W=0.69 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l56 lab=vb}
C {lab_pin.sym} 0 810 0 0 {name=l57 lab=g1}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=vss}
T {CS gate bias, 761 ohm with its heads, kept low for the bias time constant} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 780 0 0 {name=R16 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 750 0 0 {name=l59 lab=ib}
C {lab_pin.sym} 360 810 0 0 {name=l60 lab=vcas}
C {lab_pin.sym} 340 780 0 0 {name=l61 lab=vss}
T {cascode gate feed, 17 ns with C6 and M2} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 780 0 0 {name=C6 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l62 lab=vcas}
C {lab_pin.sym} 720 810 0 0 {name=l63 lab=vss}
T {RF ground on cascode gate} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 780 0 0 {name=R8 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 750 0 0 {name=l64 lab=vb}
C {lab_pin.sym} 1080 810 0 0 {name=l65 lab=gsk}
C {lab_pin.sym} 1060 780 0 0 {name=l66 lab=vss}
T {sink gate, keeps RF off vb} 1120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=M6 W=300 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l67 lab=fd}
C {lab_pin.sym} 1420 780 0 0 {name=l68 lab=amp_b}
C {lab_pin.sym} 1460 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1460 780 0 0 {name=l70 lab=vdd}
T {mute opens the follower drain} 1480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l71 lab=amp_b}
C {lab_pin.sym} 1780 780 0 0 {name=l72 lab=amp_on}
C {lab_pin.sym} 1820 750 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1820 780 0 0 {name=l74 lab=vdd}
T {amp_on inverter} 1840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l75 lab=amp_b}
C {lab_pin.sym} -20 1040 0 0 {name=l76 lab=amp_on}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 1040 0 0 {name=R9 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1010 0 0 {name=l79 lab=s}
C {lab_pin.sym} 360 1070 0 0 {name=l80 lab=so}
C {lab_pin.sym} 340 1040 0 0 {name=l81 lab=vss}
T {build-out, 6 in parallel for 50 ohm out} 400 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1040 0 0 {name=R10 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1010 0 0 {name=l82 lab=s}
C {lab_pin.sym} 720 1070 0 0 {name=l83 lab=so}
C {lab_pin.sym} 700 1040 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 1040 0 0 {name=R11 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1010 0 0 {name=l85 lab=s}
C {lab_pin.sym} 1080 1070 0 0 {name=l86 lab=so}
C {lab_pin.sym} 1060 1040 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1040 0 0 {name=R12 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1010 0 0 {name=l88 lab=s}
C {lab_pin.sym} 1440 1070 0 0 {name=l89 lab=so}
C {lab_pin.sym} 1420 1040 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1040 0 0 {name=R13 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1010 0 0 {name=l91 lab=s}
C {lab_pin.sym} 1800 1070 0 0 {name=l92 lab=so}
C {lab_pin.sym} 1780 1040 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R14 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l94 lab=s}
C {lab_pin.sym} 0 1330 0 0 {name=l95 lab=so}
C {lab_pin.sym} -20 1300 0 0 {name=l96 lab=vss}
C {capa.sym} 360 1300 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1270 0 0 {name=l97 lab=g1}
C {lab_pin.sym} 360 1330 0 0 {name=l98 lab=vss}
T {estimated wire load} 400 1340 0 0 0.2 0.2 {}
C {capa.sym} 720 1300 0 0 {name=Cw2 m=1 value=7f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1270 0 0 {name=l99 lab=x}
C {lab_pin.sym} 720 1330 0 0 {name=l100 lab=vss}
T {estimated wire load} 760 1340 0 0 0.2 0.2 {}
C {capa.sym} 1080 1300 0 0 {name=Cw3 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1270 0 0 {name=l101 lab=d}
C {lab_pin.sym} 1080 1330 0 0 {name=l102 lab=vss}
T {estimated wire load} 1120 1340 0 0 0.2 0.2 {}
C {capa.sym} 1440 1300 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1270 0 0 {name=l103 lab=gsf}
C {lab_pin.sym} 1440 1330 0 0 {name=l104 lab=vss}
T {estimated wire load} 1480 1340 0 0 0.2 0.2 {}
C {capa.sym} 1800 1300 0 0 {name=Cw5 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1270 0 0 {name=l105 lab=s}
C {lab_pin.sym} 1800 1330 0 0 {name=l106 lab=vss}
T {estimated wire load} 1840 1340 0 0 0.2 0.2 {}
C {capa.sym} 0 1560 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1530 0 0 {name=l107 lab=vb}
C {lab_pin.sym} 0 1590 0 0 {name=l108 lab=vss}
T {estimated wire load} 40 1600 0 0 0.2 0.2 {}
C {capa.sym} 360 1560 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1530 0 0 {name=l109 lab=xr}
C {lab_pin.sym} 360 1590 0 0 {name=l110 lab=vss}
T {estimated wire load} 400 1600 0 0 0.2 0.2 {}
C {capa.sym} 720 1560 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1530 0 0 {name=l111 lab=vcas}
C {lab_pin.sym} 720 1590 0 0 {name=l112 lab=vss}
T {estimated wire load} 760 1600 0 0 0.2 0.2 {}
C {capa.sym} 1080 1560 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1530 0 0 {name=l113 lab=gsk}
C {lab_pin.sym} 1080 1590 0 0 {name=l114 lab=vss}
T {estimated wire load} 1120 1600 0 0 0.2 0.2 {}
C {capa.sym} 1440 1560 0 0 {name=Cw14 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1530 0 0 {name=l115 lab=fd}
C {lab_pin.sym} 1440 1590 0 0 {name=l116 lab=vss}
T {estimated wire load} 1480 1600 0 0 0.2 0.2 {}
C {capa.sym} 1800 1560 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1530 0 0 {name=l117 lab=nf}
C {lab_pin.sym} 1800 1590 0 0 {name=l118 lab=vss}
T {estimated wire load} 1840 1600 0 0 0.2 0.2 {}
C {capa.sym} 0 1820 0 0 {name=Cw10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1790 0 0 {name=l119 lab=in}
C {lab_pin.sym} 0 1850 0 0 {name=l120 lab=vss}
T {estimated wire load} 40 1860 0 0 0.2 0.2 {}
C {capa.sym} 360 1820 0 0 {name=Cw11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1790 0 0 {name=l121 lab=out}
C {lab_pin.sym} 360 1850 0 0 {name=l122 lab=vss}
T {estimated wire load} 400 1860 0 0 0.2 0.2 {}
C {capa.sym} 720 1820 0 0 {name=Cw12 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1790 0 0 {name=l123 lab=so}
C {lab_pin.sym} 720 1850 0 0 {name=l124 lab=vss}
T {estimated wire load} 760 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l125 lab=pn}
C {lab_pin.sym} 1060 1820 0 0 {name=l126 lab=vb}
C {lab_pin.sym} 1100 1850 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1100 1820 0 0 {name=l128 lab=vss}
T {bleed reference, an eighth of M5, low current keeps the M8 drop small} 1120 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1820 0 0 {name=M8 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 1420 1820 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 1460 1790 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1460 1820 0 0 {name=l132 lab=vdd}
T {bleed mirror diode, 1 to 42 with M9} 1480 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=M9 W=336 L=0.35 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1850 0 0 {name=l133 lab=x}
C {lab_pin.sym} 1780 1820 0 0 {name=l134 lab=pg}
C {lab_pin.sym} 1820 1790 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1820 1820 0 0 {name=l136 lab=vdd}
T {bleed into x, 1.7 mA at tt, so RD and M2 carry less DC} 1840 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R17 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l137 lab=pb}
C {lab_pin.sym} 0 2110 0 0 {name=l138 lab=pg}
C {lab_pin.sym} -20 2080 0 0 {name=l139 lab=vss}
T {bleed gate filter, keeps diode noise off M9} 40 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2080 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 2050 0 0 {name=l140 lab=pg}
C {lab_pin.sym} 360 2110 0 0 {name=l141 lab=vdd}
T {RF ground on bleed gate} 400 2120 0 0 0.2 0.2 {}
C {capa.sym} 720 2080 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 2050 0 0 {name=l142 lab=pb}
C {lab_pin.sym} 720 2110 0 0 {name=l143 lab=vss}
T {estimated wire load} 760 2120 0 0 0.2 0.2 {}
C {capa.sym} 1080 2080 0 0 {name=Cw16 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 2050 0 0 {name=l144 lab=pg}
C {lab_pin.sym} 1080 2110 0 0 {name=l145 lab=vss}
T {estimated wire load} 1120 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=M10 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l146 lab=pb}
C {lab_pin.sym} 1420 2080 0 0 {name=l147 lab=vm}
C {lab_pin.sym} 1460 2110 0 0 {name=l148 lab=pn}
C {lab_pin.sym} 1460 2080 0 0 {name=l149 lab=vss}
T {bleed cascode, gate on vm so M7 and M10 both fit under the M8 diode at 1.62 V} 1480 2120 0 0 0.2 0.2 {}
C {capa.sym} 1800 2080 0 0 {name=Cw17 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2050 0 0 {name=l150 lab=pn}
C {lab_pin.sym} 1800 2110 0 0 {name=l151 lab=vss}
T {estimated wire load} 1840 2120 0 0 0.2 0.2 {}
C {iopin.sym} 720 -200 0 0 {name=p7 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l152 lab=enb}
C {lab_pin.sym} -20 2340 0 0 {name=l153 lab=en}
C {lab_pin.sym} 20 2310 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=l155 lab=vdd}
T {en inverter} 40 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2340 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2310 0 0 {name=l156 lab=enb}
C {lab_pin.sym} 340 2340 0 0 {name=l157 lab=en}
C {lab_pin.sym} 380 2370 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 380 2340 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2340 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l160 lab=g1}
C {lab_pin.sym} 700 2340 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 740 2370 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 740 2340 0 0 {name=l163 lab=vss}
T {off: g1 to vss} 760 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2340 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2310 0 0 {name=l164 lab=vb}
C {lab_pin.sym} 1060 2340 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 1100 2370 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1100 2340 0 0 {name=l167 lab=vss}
T {off: vb to vss} 1120 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2340 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 0 {name=l168 lab=vcas}
C {lab_pin.sym} 1420 2340 0 0 {name=l169 lab=enb}
C {lab_pin.sym} 1460 2370 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1460 2340 0 0 {name=l171 lab=vss}
T {off: vcas to vss} 1480 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2340 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 0 {name=l172 lab=gsk}
C {lab_pin.sym} 1780 2340 0 0 {name=l173 lab=enb}
C {lab_pin.sym} 1820 2370 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1820 2340 0 0 {name=l175 lab=vss}
T {off: gsk to vss, so M4 blocks the M6 leakage} 1840 2380 0 0 0.2 0.2 {}
C {capa.sym} 0 2600 0 0 {name=Cw18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2570 0 0 {name=l176 lab=enb}
C {lab_pin.sym} 0 2630 0 0 {name=l177 lab=vss}
T {estimated wire load} 40 2640 0 0 0.2 0.2 {}
C {capa.sym} 360 2600 0 0 {name=Cb1 m=1 value=72f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 2570 0 0 {name=l178 lab=g1}
C {lab_pin.sym} 360 2630 0 0 {name=l179 lab=vss}
T {C1 bottom plate, 4900 um2 at 12.4 aF plus 280 um at 41 aF} 400 2640 0 0 0.2 0.2 {}
C {capa.sym} 720 2600 0 0 {name=Cb2 m=1 value=22f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 2570 0 0 {name=l180 lab=g1}
C {lab_pin.sym} 720 2630 0 0 {name=l181 lab=vss}
T {C2 bottom plate, 1296 um2 and 144 um of edge} 760 2640 0 0 0.2 0.2 {}
C {capa.sym} 1080 2600 0 0 {name=Cb3 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 2570 0 0 {name=l182 lab=gsf}
C {lab_pin.sym} 1080 2630 0 0 {name=l183 lab=vss}
T {C3 bottom plate, 784 um2 and 112 um of edge} 1120 2640 0 0 0.2 0.2 {}
C {capa.sym} 1440 2600 0 0 {name=Cb4 m=1 value=54f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 2570 0 0 {name=l184 lab=out}
C {lab_pin.sym} 1440 2630 0 0 {name=l185 lab=vss}
T {C4 bottom plate, 3600 um2 and 240 um of edge} 1480 2640 0 0 0.2 0.2 {}
C {capa.sym} 1800 2600 0 0 {name=Cb7 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 2570 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1800 2630 0 0 {name=l187 lab=vss}
T {C7 bottom plate on vdd, 400 um2 and 80 um of edge, C5 and C6 have theirs on vss} 1840 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=M20 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l188 lab=g1}
C {lab_pin.sym} -20 2860 0 0 {name=l189 lab=amp_b}
C {lab_pin.sym} 20 2890 0 0 {name=l190 lab=vb}
C {lab_pin.sym} 20 2860 0 0 {name=l191 lab=vss}
T {muted: shorts R7, so g1 settles from vb during the wake-up wait} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 2860 0 0 {name=R18 W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 2830 0 0 {name=l192 lab=ib}
C {lab_pin.sym} 360 2890 0 0 {name=l193 lab=vm}
C {lab_pin.sym} 340 2860 0 0 {name=l194 lab=vss}
T {Rc upper part, with R6, R15 and R19 sets vcas and the Vds of M1} 400 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 2860 0 0 {name=R19 W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 2830 0 0 {name=l195 lab=ib}
C {lab_pin.sym} 720 2890 0 0 {name=l196 lab=vm}
C {lab_pin.sym} 700 2860 0 0 {name=l197 lab=vss}
C {capa.sym} 1080 2860 0 0 {name=Cw19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 2830 0 0 {name=l198 lab=vm}
C {lab_pin.sym} 1080 2890 0 0 {name=l199 lab=vss}
T {estimated wire load} 1120 2900 0 0 0.2 0.2 {}
T {gain_stage  shunt-feedback cascode CS with follower output} 0 -300 0 0 0.3 0.3 {}
