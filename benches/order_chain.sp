* ============================================================================
* order_chain.sp  eight phase words of the macro for the model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/indigo_vane.spice

* word, one bit a driver input
.param word = 0
.param b45  = {word - 2*floor(word/2)}
.param b90  = {floor(word/2) - 2*floor(word/4)}
.param b180 = {floor(word/4)}

* source DC level: a switch at zero Vds takes its drain from the sign of a
* residue, so each word runs once with the source 1 uV above and once below
.param vdc = 1u

* supply and controls
vdd     vdd     0  {vdd}
ven     bias_en 0  {vdd}
vamp    amp_on  0  {vdd}
vd45    d45     0  {b45*vdd}
vd90    d90     0  {b90*vdd}
vd180   d180    0  {b180*vdd}

* 50 ohm ports
vport1  rfin    0  dc {vdc} ac 1 portnum 1 z0 50
vport2  rfout   0  dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let polarity = 0
foreach sign pos neg
  if polarity = 0
    alterparam vdc = 1u
  else
    alterparam vdc = -1u
  end
  let polarity = polarity + 1
  foreach state 0 1 2 3 4 5 6 7
    alterparam word = $state
    reset

    * drain-source voltage of every switch, drawn drain first
    op
    let hp45i  = v(rfin) - v(xdut.xbit45.hp_a)
    let hp45o  = v(xdut.n1) - v(xdut.xbit45.hp_b)
    let lp45i  = v(rfin) - v(xdut.xbit45.lp_a)
    let lp45o  = v(xdut.n1) - v(xdut.xbit45.lp_b)
    let hp180i = v(xdut.n1) - v(xdut.xbit180.hp_a)
    let hp180o = v(xdut.n2) - v(xdut.xbit180.hp_b)
    let lp180i = v(xdut.n1) - v(xdut.xbit180.lp_a)
    let lp180o = v(xdut.n2) - v(xdut.xbit180.lp_b)
    let hp90i  = v(xdut.n2) - v(xdut.xbit90.hp_a)
    let hp90o  = v(xdut.n3) - v(xdut.xbit90.hp_b)
    let lp90i  = v(xdut.n2) - v(xdut.xbit90.lp_a)
    let lp90o  = v(xdut.n3) - v(xdut.xbit90.lp_b)
    echo "switch vds, source $sign, word $state, hp45 $&hp45i $&hp45o lp45 $&lp45i $&lp45o hp180 $&hp180i $&hp180o lp180 $&lp180i $&lp180o hp90 $&hp90i $&hp90o lp90 $&lp90i $&lp90o"

    sp lin 21 2.3e9 2.5e9
    wrdata state{$state}_{$sign}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
end
.endc
.end
