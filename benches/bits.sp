* ============================================================================
* bits.sp  each phase bit alone, both states, 50 ohm ports
* ============================================================================
.include $ROOT/spice/bit45.spice
.include $ROOT/spice/bit180.spice
.include $ROOT/spice/bit90.spice

* supply and word level, 0 reference and 1 set
.param state = 0
vdd    vdd  0 {vdd}
vword  word 0 {state*vdd}

* bit45
xdrv45   word gh45   gl45   vdd 0 gate_drv
xbit45   rfi45   rfo45   gh45   gl45   0 bit45
vport1  rfi45   0 dc 0 ac 1 portnum 1 z0 50
vport2  rfo45   0 dc 0 ac 1 portnum 2 z0 50

* bit180
xdrv180  word gh180  gl180  vdd 0 gate_drv
xbit180  rfi180  rfo180  gh180  gl180  0 bit180
vport3  rfi180  0 dc 0 ac 1 portnum 3 z0 50
vport4  rfo180  0 dc 0 ac 1 portnum 4 z0 50

* bit90
xdrv90   word gh90   gl90   vdd 0 gate_drv
xbit90   rfi90   rfo90   gh90   gl90   0 bit90
vport5  rfi90   0 dc 0 ac 1 portnum 5 z0 50
vport6  rfo90   0 dc 0 ac 1 portnum 6 z0 50

* many ports in one sp analysis cost far more than their share, so the
* states run one after the other on three bits of two ports each
.control
set wr_singlescale
set wr_vecnames
foreach state 0 1
  alterparam state = $state
  reset
  sp lin 21 2.3e9 2.5e9
  wrdata bit45_state{$state}.txt s_1_1 s_2_1 s_1_2 s_2_2
  wrdata bit180_state{$state}.txt s_3_3 s_4_3 s_3_4 s_4_4
  wrdata bit90_state{$state}.txt s_5_5 s_6_5 s_5_6 s_6_6
end
.endc
.end
