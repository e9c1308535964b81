* ============================================================================
* switch_char.sp  switch, gate driver and passive characterisation
* ============================================================================

* ----------------------------------------------------------------------------
* Reference switches
* ----------------------------------------------------------------------------
* Run at 100 and 300 um in 5 um fingers, each with its gate resistor at 52
* times the gate reactance at tt (21.8 and 6.62 um of res_high_po). The kit's
* fixed body resistors add a term in width squared, so one width cannot be
* scaled to another.
.param wsw  = 100
.param nfsw = {wsw/5}
.param lrg  = 21.8

xonf   donf   gonf   sonf   0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1
xrgonf  gonf   fonf   0 sky130_fd_pr__res_high_po W=0.35 L={lrg} mult=1

xonr   donr   gonr   sonr   0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1
xrgonr  gonr   fonr   0 sky130_fd_pr__res_high_po W=0.35 L={lrg} mult=1

xofff  dofff  gofff  sofff  0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1
xrgofff gofff  fofff  0 sky130_fd_pr__res_high_po W=0.35 L={lrg} mult=1

xoffr  doffr  goffr  soffr  0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1
xrgoffr goffr  foffr  0 sky130_fd_pr__res_high_po W=0.35 L={lrg} mult=1

* gate capacitance, channel on
xgate  0 gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={wsw} nf={nfsw}
+ ad='int((nfsw+1)/2) * wsw/nfsw * 0.29' as='int((nfsw+2)/2) * wsw/nfsw * 0.29'
+ pd='2*int((nfsw+1)/2) * (wsw/nfsw + 0.29)' ps='2*int((nfsw+2)/2) * (wsw/nfsw + 0.29)'
+ nrd='0.29 / wsw' nrs='0.29 / wsw' sa=0 sb=0 sd=0 mult=1

* ----------------------------------------------------------------------------
* Gate drivers at word 0 and 1, and passives
* ----------------------------------------------------------------------------
vdd    vdd  0 {vdd}
xdrv0  0    gh0 gl0 vdd 0 gate_drv
xdrv1  vdd  gh1 gl1 vdd 0 gate_drv

xmim20 mim20 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1
xmim10 mim10 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1

xres10 res10 0 0 sky130_fd_pr__res_high_po W=0.35 L=10 mult=1
xres30 res30 0 0 sky130_fd_pr__res_high_po W=0.35 L=30 mult=1
vres10 res10 0 1
vres30 res30 0 1

* ----------------------------------------------------------------------------
* Terminal sources
* ----------------------------------------------------------------------------
* Every terminal sits on a source at its own DC level. Terminal k of every
* device is excited in run k, so the currents give column k of each
* admittance matrix. At zero drain-source bias the BSIM4 small-signal model
* takes its drain from the sign of a numerical residue, and the two choices
* differ, so each switch is run with 1 uV on its drain (f) or source (r).
.param ac1 = 0
.param ac2 = 0
.param ac3 = 0

vonf1 donf   0 dc 1u    ac {ac1}
vonf2 sonf   0 dc 0     ac {ac2}
vonf3 fonf   0 dc {vdd} ac {ac3}
vonr1 donr   0 dc 0     ac {ac1}
vonr2 sonr   0 dc 1u    ac {ac2}
vonr3 fonr   0 dc {vdd} ac {ac3}
vofff1 dofff  0 dc 1u    ac {ac1}
vofff2 sofff  0 dc 0     ac {ac2}
vofff3 fofff  0 dc 0     ac {ac3}
voffr1 doffr  0 dc 0     ac {ac1}
voffr2 soffr  0 dc 1u    ac {ac2}
voffr3 foffr  0 dc 0     ac {ac3}
vdrv01 gh0   0 dc {vdd} ac {ac1}
vdrv02 gl0   0 dc 0     ac {ac2}
vdrv11 gh1   0 dc 0     ac {ac1}
vdrv12 gl1   0 dc {vdd} ac {ac2}
vgate  gate  0 dc {vdd} ac {ac1}
vmim20 mim20 0 dc 0     ac {ac1}
vmim10 mim10 0 dc 0     ac {ac1}

.control
set wr_singlescale
set wr_vecnames
op
let res10 = -1/i(vres10)
let res30 = -1/i(vres30)
wrdata switch_char_res.txt res10 res30

* three runs a width, one a terminal
foreach width 100 300
  if $width = 300
    alterparam wsw = 300
    alterparam lrg = 6.62
  end
  foreach column 1 2 3
    alterparam ac1 = 0
    alterparam ac2 = 0
    alterparam ac3 = 0
    alterparam ac{$column} = 1
    reset
    ac lin 21 2.3e9 2.5e9
    wrdata switch_char_w{$width}_c{$column}.txt i(vonf1) i(vonf2) i(vonf3) i(vonr1) i(vonr2) i(vonr3) i(vofff1) i(vofff2) i(vofff3) i(voffr1) i(voffr2) i(voffr3) i(vdrv01) i(vdrv02) i(vdrv11) i(vdrv12) i(vgate) i(vmim20) i(vmim10)
  end
end
.endc
