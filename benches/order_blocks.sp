* ============================================================================
* order_blocks.sp  bits and gain stage alone for the cascade model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bit45.spice
.include $ROOT/spice/bit180.spice
.include $ROOT/spice/bit90.spice

* supply and word level, 0 reference and 1 set
.param state = 0

* DC level fed into one port of every bit, 1 uV above or below ground, with
* the other port at 0 V. In the macro the source's DC level flows from the
* input to the output of every bit, and the switches at the two ends take
* opposite modes, which both ports at one level would not reproduce.
.param vin  = 1u
.param vout = 0
vdd    vdd    0 {vdd}
vword  word   0 {state*vdd}
ven    en     0 {vdd}
vamp   amp_on 0 {vdd}

* bit45
xdrv45   word gh45   gl45   vdd 0 gate_drv
xbit45   rfi45   rfo45   gh45   gl45   0 bit45
vport1   rfi45   0 dc {vin} ac 1 portnum 1 z0 50
vport2   rfo45   0 dc {vout} ac 1 portnum 2 z0 50

* bit180
xdrv180  word gh180  gl180  vdd 0 gate_drv
xbit180  rfi180  rfo180  gh180  gl180  0 bit180
vport3   rfi180  0 dc {vin} ac 1 portnum 3 z0 50
vport4   rfo180  0 dc {vout} ac 1 portnum 4 z0 50

* bit90
xdrv90   word gh90   gl90   vdd 0 gate_drv
xbit90   rfi90   rfo90   gh90   gl90   0 bit90
vport5   rfi90   0 dc {vin} ac 1 portnum 5 z0 50
vport6   rfo90   0 dc {vout} ac 1 portnum 6 z0 50

* gain stage with its own bias generator, as in the macro
xbias    vdd 0 en ib bias_gen
xamp     rfi_amp rfo_amp vdd 0 ib amp_on en gain_stage
vport7   rfi_amp 0 dc 0 ac 1 portnum 7 z0 50
vport8   rfo_amp 0 dc 0 ac 1 portnum 8 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let case = 0
foreach feed in out
  foreach mode pos neg
    if case = 0
      alterparam vin = 1u
      alterparam vout = 0
    end
    if case = 1
      alterparam vin = -1u
    end
    if case = 2
      alterparam vin = 0
      alterparam vout = 1u
    end
    if case = 3
      alterparam vout = -1u
    end
    let case = case + 1
    foreach state 0 1
      alterparam state = $state
      reset

      * drain-source voltage of every switch, drawn drain first
      op
      let hp45i  = v(rfi45) - v(xbit45.hp_a)
      let hp45o  = v(rfo45) - v(xbit45.hp_b)
      let lp45i  = v(rfi45) - v(xbit45.lp_a)
      let lp45o  = v(rfo45) - v(xbit45.lp_b)
      let hp180i = v(rfi180) - v(xbit180.hp_a)
      let hp180o = v(rfo180) - v(xbit180.hp_b)
      let lp180i = v(rfi180) - v(xbit180.lp_a)
      let lp180o = v(rfo180) - v(xbit180.lp_b)
      let hp90i  = v(rfi90) - v(xbit90.hp_a)
      let hp90o  = v(rfo90) - v(xbit90.hp_b)
      let lp90i  = v(rfi90) - v(xbit90.lp_a)
      let lp90o  = v(rfo90) - v(xbit90.lp_b)
      echo "switch vds, fed at $feed, $mode, state $state, hp45 $&hp45i $&hp45o lp45 $&lp45i $&lp45o hp180 $&hp180i $&hp180o lp180 $&lp180i $&lp180o hp90 $&hp90i $&hp90o lp90 $&lp90i $&lp90o"

      sp lin 21 2.3e9 2.5e9
      wrdata bit45_state{$state}_{$feed}_{$mode}.txt s_1_1 s_2_1 s_1_2 s_2_2
      wrdata bit180_state{$state}_{$feed}_{$mode}.txt s_3_3 s_4_3 s_3_4 s_4_4
      wrdata bit90_state{$state}_{$feed}_{$mode}.txt s_5_5 s_6_5 s_5_6 s_6_6
    end
  end
end

* the gain stage does not move with the bits, so its last analysis is kept
wrdata stage.txt s_7_7 s_8_7 s_7_8 s_8_8
.endc
.end
