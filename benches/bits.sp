* ============================================================================
* bits.sp  each phase bit alone, both states, 50 ohm ports
* ============================================================================
.include $ROOT/spice/bit45.spice
.include $ROOT/spice/bit180.spice
.include $ROOT/spice/bit90.spice

* supply and word level, 0 reference and 1 set
.param state = 0

* port DC levels: a switch at zero Vds takes its drain from the sign of a
* residue, so each state runs with each port 1 uV above and below ground,
* which sets both modes of the input and the output switch in every pairing
.param vin  = 1u
.param vout = 1u
vdd    vdd  0 {vdd}
vword  word 0 {state*vdd}

* bit45
xdrv45   word gh45   gl45   vdd 0 gate_drv
xbit45   rfi45   rfo45   gh45   gl45   0 bit45
vport1  rfi45   0 dc {vin} ac 1 portnum 1 z0 50
vport2  rfo45   0 dc {vout} ac 1 portnum 2 z0 50

* bit180
xdrv180  word gh180  gl180  vdd 0 gate_drv
xbit180  rfi180  rfo180  gh180  gl180  0 bit180
vport3  rfi180  0 dc {vin} ac 1 portnum 3 z0 50
vport4  rfo180  0 dc {vout} ac 1 portnum 4 z0 50

* bit90
xdrv90   word gh90   gl90   vdd 0 gate_drv
xbit90   rfi90   rfo90   gh90   gl90   0 bit90
vport5  rfi90   0 dc {vin} ac 1 portnum 5 z0 50
vport6  rfo90   0 dc {vout} ac 1 portnum 6 z0 50

* many ports in one sp analysis cost far more than their share, so the
* states run one after the other on three bits of two ports each
.control
set wr_singlescale
set wr_vecnames
let pairing = 0
foreach sign pos_pos pos_neg neg_pos neg_neg
  if pairing = 0
    alterparam vin = 1u
    alterparam vout = 1u
  end
  if pairing = 1
    alterparam vout = -1u
  end
  if pairing = 2
    alterparam vin = -1u
    alterparam vout = 1u
  end
  if pairing = 3
    alterparam vout = -1u
  end
  let pairing = pairing + 1
  foreach state 0 1
    alterparam state = $state
    reset

    * drain-source voltage of every switch, drawn drain first
    op
    let in45   = v(rfi45) - v(xbit45.hp_a)
    let out45  = v(rfo45) - v(xbit45.hp_b)
    let in180  = v(rfi180) - v(xbit180.hp_a)
    let out180 = v(rfo180) - v(xbit180.hp_b)
    let in90   = v(rfi90) - v(xbit90.hp_a)
    let out90  = v(rfo90) - v(xbit90.hp_b)
    let lin45  = v(rfi45) - v(xbit45.lp_a)
    let lout45 = v(rfo45) - v(xbit45.lp_b)
    let lin180  = v(rfi180) - v(xbit180.lp_a)
    let lout180 = v(rfo180) - v(xbit180.lp_b)
    let lin90  = v(rfi90) - v(xbit90.lp_a)
    let lout90 = v(rfo90) - v(xbit90.lp_b)
    echo "switch vds, ports $sign, state $state, hp45 $&in45 $&out45 lp45 $&lin45 $&lout45 hp180 $&in180 $&out180 lp180 $&lin180 $&lout180 hp90 $&in90 $&out90 lp90 $&lin90 $&lout90"

    sp lin 21 2.3e9 2.5e9
    wrdata bit45_state{$state}_{$sign}.txt s_1_1 s_2_1 s_1_2 s_2_2
    wrdata bit180_state{$state}_{$sign}.txt s_3_3 s_4_3 s_3_4 s_4_4
    wrdata bit90_state{$state}_{$sign}.txt s_5_5 s_6_5 s_5_6 s_6_6
  end
end
.endc
.end
