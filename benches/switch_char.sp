* ============================================================================
* switch_char.sp  series switch and passive characterisation
* ============================================================================

* ----------------------------------------------------------------------------
* Reference switch
* ----------------------------------------------------------------------------
* 100 um in 5 um fingers. The gate resistor is sized for 52 times the gate
* reactance at tt, so the admittances scale with width when the resistor
* scales inversely, as it does in the bits.
.param wsw  = 100
.param nfsw = 20
.param lrg  = 21.8

xon   don  gon  son  0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1
xrgon gon  ghi  0 sky130_fd_pr__res_high_po W=0.35 L={lrg} mult=1

xoff  doff goff soff 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1
xrgoff goff glo 0 sky130_fd_pr__res_high_po W=0.35 L={lrg} mult=1

vghi  ghi 0 {vdd}
vglo  glo 0 0

* gate capacitance, channel on, drain and source grounded
xgate 0 gcap 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1

* ----------------------------------------------------------------------------
* Passives
* ----------------------------------------------------------------------------
xmim20 mim20 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
xmim10 mim10 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1

xres10 res10 0 0 sky130_fd_pr__res_high_po W=0.35 L=10 mult=1
xres30 res30 0 0 sky130_fd_pr__res_high_po W=0.35 L=30 mult=1
vres10 res10 0 1
vres30 res30 0 1

* ----------------------------------------------------------------------------
* Ports
* ----------------------------------------------------------------------------
v1 don  0 dc 0     ac 1 portnum 1 z0 50
v2 son  0 dc 0     ac 1 portnum 2 z0 50
v3 doff 0 dc 0     ac 1 portnum 3 z0 50
v4 soff 0 dc 0     ac 1 portnum 4 z0 50
v5 gcap 0 dc {vdd} ac 1 portnum 5 z0 50
v6 mim20 0 dc 0    ac 1 portnum 6 z0 50
v7 mim10 0 dc 0    ac 1 portnum 7 z0 50

.control
set wr_singlescale
set wr_vecnames
op
let res10 = -1/i(vres10)
let res30 = -1/i(vres30)
wrdata switch_char_res.txt res10 res30

sp lin 21 2.3e9 2.5e9
wrdata switch_char_on.txt  S_1_1 S_2_1 S_1_2 S_2_2
wrdata switch_char_off.txt S_3_3 S_4_3 S_3_4 S_4_4
wrdata switch_char_one.txt S_5_5 S_6_6 S_7_7
.endc
