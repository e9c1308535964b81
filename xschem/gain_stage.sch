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
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=1.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {port shunt 554 ohm, mu above 1.02 at 10 MHz, and the real part of the input at the slow corners that the drawn stage lost} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C1a model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=lC1a_t lab=in}
C {lab_pin.sym} 2600 30 0 0 {name=lC1a_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 0 0 0 {name=C1b model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=lC1b_t lab=in}
C {lab_pin.sym} 2680 30 0 0 {name=lC1b_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 0 0 0 {name=C1c model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 0 {name=lC1c_t lab=in}
C {lab_pin.sym} 2760 30 0 0 {name=lC1c_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 0 0 0 {name=C1d model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 -30 0 0 {name=lC1d_t lab=in}
C {lab_pin.sym} 2840 30 0 0 {name=lC1d_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 0 0 0 {name=C1e model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=lC1e_t lab=in}
C {lab_pin.sym} 2920 30 0 0 {name=lC1e_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C1f model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=lC1f_t lab=in}
C {lab_pin.sym} 3000 30 0 0 {name=lC1f_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 0 0 0 {name=C1g model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3080 -30 0 0 {name=lC1g_t lab=in}
C {lab_pin.sym} 3080 30 0 0 {name=lC1g_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 0 0 0 {name=C1h model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3160 -30 0 0 {name=lC1h_t lab=in}
C {lab_pin.sym} 3160 30 0 0 {name=lC1h_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 0 0 0 {name=C1i model=cap_mim_m3_1 W=23.22 L=23.22 MF=1 spiceprefix=X}
C {lab_pin.sym} 3240 -30 0 0 {name=lC1i_t lab=in}
C {lab_pin.sym} 3240 30 0 0 {name=lC1i_b lab=g1}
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
C {sky130_fd_pr/res_high_po_5p73.sym} 1440 0 0 0 {name=R2 L=1.9 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1440 30 0 0 {name=l15 lab=d}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vss}
T {RD 180 ohm, poly like Rs so gain tracks gm R} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 0 0 0 {name=R3 L=3.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 1800 30 0 0 {name=l18 lab=nf}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=vss}
T {Rf 271 ohm, sets S21 and the 50 ohm input} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 260 0 0 {name=C2a model=cap_mim_m3_1 W=25.40 L=25.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 230 0 0 {name=lC2a_t lab=nf}
C {lab_pin.sym} 2600 290 0 0 {name=lC2a_b lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 260 0 0 {name=C2b model=cap_mim_m3_1 W=25.40 L=25.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 230 0 0 {name=lC2b_t lab=nf}
C {lab_pin.sym} 2680 290 0 0 {name=lC2b_b lab=g1}
T {keeps DC out of Rf} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=C3 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l22 lab=d}
C {lab_pin.sym} 360 290 0 0 {name=l23 lab=gsf}
T {follower gate coupling, 17 ns with R4} 400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 260 0 0 {name=R4 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 520 0 0 {name=C4a model=cap_mim_m3_1 W=29.91 L=29.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 490 0 0 {name=lC4a_t lab=so}
C {lab_pin.sym} 2600 550 0 0 {name=lC4a_b lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 520 0 0 {name=C4b model=cap_mim_m3_1 W=29.91 L=29.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 490 0 0 {name=lC4b_t lab=so}
C {lab_pin.sym} 2680 550 0 0 {name=lC4b_b lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 520 0 0 {name=C4c model=cap_mim_m3_1 W=29.91 L=29.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 2760 490 0 0 {name=lC4c_t lab=so}
C {lab_pin.sym} 2760 550 0 0 {name=lC4c_b lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 520 0 0 {name=C4d model=cap_mim_m3_1 W=29.91 L=29.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 490 0 0 {name=lC4d_t lab=so}
C {lab_pin.sym} 2840 550 0 0 {name=lC4d_b lab=out}
T {output coupling} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=R5 L=1.2 model=res_high_po_0p35 spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 520 0 0 {name=R6 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 490 0 0 {name=l48 lab=vm}
C {lab_pin.sym} 1080 550 0 0 {name=l49 lab=vb}
C {lab_pin.sym} 1060 520 0 0 {name=l50 lab=vss}
T {Rc lower part, vm taps 0.4 of Rc for the bleed cascode} 1120 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 520 0 0 {name=R15 L=2.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 490 0 0 {name=l51 lab=vm}
C {lab_pin.sym} 1440 550 0 0 {name=l52 lab=vb}
C {lab_pin.sym} 1420 520 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 780 0 0 {name=C5a model=cap_mim_m3_1 W=22.57 L=22.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 750 0 0 {name=lC5a_t lab=vb}
C {lab_pin.sym} 2600 810 0 0 {name=lC5a_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 780 0 0 {name=C5b model=cap_mim_m3_1 W=22.57 L=22.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 2680 750 0 0 {name=lC5b_t lab=vb}
C {lab_pin.sym} 2680 810 0 0 {name=lC5b_b lab=vss}
T {RF ground on vb} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 780 0 0 {name=R7 L=0.51 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l56 lab=vb}
C {lab_pin.sym} 0 810 0 0 {name=l57 lab=g1}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=vss}
T {CS gate bias, about 761 ohm with its heads, kept low for the bias time constant, L 0.51 as for R9} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 780 0 0 {name=R16 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 750 0 0 {name=l59 lab=ib}
C {lab_pin.sym} 360 810 0 0 {name=l60 lab=vcas}
C {lab_pin.sym} 340 780 0 0 {name=l61 lab=vss}
T {cascode gate feed, 17 ns with C6 and M2} 400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 780 0 0 {name=C6 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l62 lab=vcas}
C {lab_pin.sym} 720 810 0 0 {name=l63 lab=vss}
T {RF ground on cascode gate} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 780 0 0 {name=R8 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 750 0 0 {name=l64 lab=vb}
C {lab_pin.sym} 1080 810 0 0 {name=l65 lab=gsk}
C {lab_pin.sym} 1060 780 0 0 {name=l66 lab=vss}
T {sink gate, keeps RF off vb} 1120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=M6 W=300 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l67 lab=fd}
C {lab_pin.sym} 1420 780 0 0 {name=l68 lab=amp_g}
C {lab_pin.sym} 1460 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1460 780 0 0 {name=l70 lab=vdd}
T {mute opens the follower drain, its gate slowed by R20 and C8} 1480 820 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_5p73.sym} 360 1040 0 0 {name=R9 L=0.51 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1010 0 0 {name=l79 lab=s}
C {lab_pin.sym} 360 1070 0 0 {name=l80 lab=so}
C {lab_pin.sym} 340 1040 0 0 {name=l81 lab=vss}
T {build-out, 6 in parallel for 50 ohm out, L 0.51 because the drawn body is L less 0.16 and at least 0.35} 400 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 720 1040 0 0 {name=R10 L=0.51 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1010 0 0 {name=l82 lab=s}
C {lab_pin.sym} 720 1070 0 0 {name=l83 lab=so}
C {lab_pin.sym} 700 1040 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 1040 0 0 {name=R11 L=0.51 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1010 0 0 {name=l85 lab=s}
C {lab_pin.sym} 1080 1070 0 0 {name=l86 lab=so}
C {lab_pin.sym} 1060 1040 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1440 1040 0 0 {name=R12 L=0.51 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1010 0 0 {name=l88 lab=s}
C {lab_pin.sym} 1440 1070 0 0 {name=l89 lab=so}
C {lab_pin.sym} 1420 1040 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 1040 0 0 {name=R13 L=0.51 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1010 0 0 {name=l91 lab=s}
C {lab_pin.sym} 1800 1070 0 0 {name=l92 lab=so}
C {lab_pin.sym} 1780 1040 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 1300 0 0 {name=R14 L=0.51 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l94 lab=s}
C {lab_pin.sym} 0 1330 0 0 {name=l95 lab=so}
C {lab_pin.sym} -20 1300 0 0 {name=l96 lab=vss}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2080 0 0 {name=R17 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l137 lab=pb}
C {lab_pin.sym} 0 2110 0 0 {name=l138 lab=pg}
C {lab_pin.sym} -20 2080 0 0 {name=l139 lab=vss}
T {bleed gate filter, keeps diode noise off M9} 40 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2080 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 2050 0 0 {name=l140 lab=pg}
C {lab_pin.sym} 360 2110 0 0 {name=l141 lab=vdd}
T {RF ground on bleed gate} 400 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=M10 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l146 lab=pb}
C {lab_pin.sym} 1420 2080 0 0 {name=l147 lab=vm}
C {lab_pin.sym} 1460 2110 0 0 {name=l148 lab=pn}
C {lab_pin.sym} 1460 2080 0 0 {name=l149 lab=vss}
T {bleed cascode, gate on vm so M7 and M10 both fit under the M8 diode at 1.62 V} 1480 2120 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 720 2340 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l160 lab=g1}
C {lab_pin.sym} 700 2340 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 740 2370 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 740 2340 0 0 {name=l163 lab=vss}
T {off: g1 to vss, weak so the stage turns off over tens of ns} 760 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2340 0 0 {name=M17 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2310 0 0 {name=l164 lab=vb}
C {lab_pin.sym} 1060 2340 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 1100 2370 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1100 2340 0 0 {name=l167 lab=vss}
T {off: vb to vss, weak so the sink lets go slowly} 1120 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2340 0 0 {name=M18 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 0 {name=l168 lab=vcas}
C {lab_pin.sym} 1420 2340 0 0 {name=l169 lab=enb}
C {lab_pin.sym} 1460 2370 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1460 2340 0 0 {name=l171 lab=vss}
T {off: vcas to vss, weak} 1480 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2340 0 0 {name=M19 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 0 {name=l172 lab=gsk}
C {lab_pin.sym} 1780 2340 0 0 {name=l173 lab=enb}
C {lab_pin.sym} 1820 2370 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1820 2340 0 0 {name=l175 lab=vss}
T {off: gsk to vss, so M4 blocks the M6 leakage, weak} 1840 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=M20 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l188 lab=g1}
C {lab_pin.sym} -20 2860 0 0 {name=l189 lab=amp_b}
C {lab_pin.sym} 20 2890 0 0 {name=l190 lab=vb}
C {lab_pin.sym} 20 2860 0 0 {name=l191 lab=vss}
T {muted: shorts R7, so g1 settles from vb during the wake-up wait} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 2860 0 0 {name=R18 L=4.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 360 2830 0 0 {name=l192 lab=ib}
C {lab_pin.sym} 360 2890 0 0 {name=l193 lab=vm}
C {lab_pin.sym} 340 2860 0 0 {name=l194 lab=vss}
T {Rc upper part, with R6, R15 and R19 sets vcas and the Vds of M1} 400 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 2860 0 0 {name=R19 L=4.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 2830 0 0 {name=l195 lab=ib}
C {lab_pin.sym} 720 2890 0 0 {name=l196 lab=vm}
C {lab_pin.sym} 700 2860 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3120 0 0 {name=R20 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3090 0 0 {name=l200 lab=amp_b}
C {lab_pin.sym} 0 3150 0 0 {name=l201 lab=amp_g}
C {lab_pin.sym} -20 3120 0 0 {name=l202 lab=vss}
T {soft unmute, about 30 kOhm, with C8 and the M6 gate about 35 ns} 40 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 3120 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 3090 0 0 {name=l203 lab=amp_g}
C {lab_pin.sym} 360 3150 0 0 {name=l204 lab=vdd}
T {soft unmute capacitor, bottom plate on vdd} 400 3160 0 0 0.2 0.2 {}
T {gain_stage  shunt-feedback cascode CS with follower output} 0 -300 0 0 0.3 0.3 {}
T {Drawn in layout/gain_stage.tcl: the extraction carries the wiring and the MIM bottom plates, so no estimated loads here} 0 -260 0 0 0.2 0.2 {}
T {C1, C2, C4 and C5 are arrays of units of at most 30 um, same area and perimeter capacitance as one plate within 1 percent} 2600 -100 0 0 0.2 0.2 {}
