* ============================================================================
* core180.sp  the 180-degree bit alone, its driver, 50 ohm ports
* ============================================================================
* Both states, at both signs of the switches' Vds residue (source DC level
* +1 uV and -1 uV), which swap their Cgs and Cgd.
.include $ROOT/spice/bit180.spice
.include $ROOT/build/netlist/gate_drv.spice

.param state = 0
.param residue = 1e-6
vdd     vdd   0  {vdd}
vword   word  0  {state*vdd}
xdrv    word  gh gl vdd 0 gate_drv
xdut    rfi   rfo gh gl 0 bit180
vport1  rfi   0  dc {residue} ac 1 portnum 1 z0 50
vport2  rfo   0  dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
foreach residue 1e-6 -1e-6
  alterparam residue = $residue
  foreach state 0 1
    alterparam state = $state
    reset
    sp lin 21 2.3e9 2.5e9
    wrdata core_{$residue}_state{$state}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
end
.endc
.end
