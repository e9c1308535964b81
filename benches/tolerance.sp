* ============================================================================
* tolerance.sp  eight phase words under inductor tolerance cases
* ============================================================================
.include $SIGNOFF_HEADER
.include $NETLIST
.include $ROOT/spice/indigo_vane.spice

* supply and controls, the word lines and the source level set by alter
vdd     vdd     0  {vdd}
ven     bias_en 0  {vdd}
vamp    amp_on  0  {vdd}
vd45    d45     0  dc 0
vd90    d90     0  dc 0
vd180   d180    0  dc 0

* 50 ohm ports
vport1  rfin    0  dc 1u ac 1 portnum 1 z0 50
vport2  rfout   0  dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tolerance factors, one vector a parameter and one entry a case
$FACTORS

* A reset reloads the whole netlist and takes most of a case's time, so it
* runs once a case for the factors. The words and the source's DC level are
* set by alter, which gives the same S-parameters as the states bench.
let index = 0
foreach case $CASES
$ALTER
  reset
  echo "tolerance case $case"
  let vdd_level = @vdd[dc]

  * source DC level: a switch at zero Vds takes its drain from the sign of a
  * residue, so each word runs once with the source 1 uV above and once below
  let polarity = 0
  foreach sign pos neg
    if polarity = 0
      alter vport1 dc = 1u
    else
      alter vport1 dc = -1u
    end
    let polarity = polarity + 1
    foreach state 0 1 2 3 4 5 6 7
      * word, one bit a driver input
      let level = ($state - 2*floor($state/2))*vdd_level
      alter vd45 dc = $&level
      let level = (floor($state/2) - 2*floor($state/4))*vdd_level
      alter vd90 dc = $&level
      let level = floor($state/4)*vdd_level
      alter vd180 dc = $&level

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
      echo "switch vds, case $case, source $sign, word $state, hp45 $&hp45i $&hp45o lp45 $&lp45i $&lp45o hp180 $&hp180i $&hp180o lp180 $&lp180i $&lp180o hp90 $&hp90i $&hp90o lp90 $&lp90i $&lp90o"

      sp lin 21 2.3e9 2.5e9
      wrdata $case/state{$state}_{$sign}.txt s_1_1 s_2_1 s_1_2 s_2_2

      * every plot is kept until destroyed, and the bench makes hundreds
      destroy all
    end
  end
  let index = index + 1
end
.endc
.end
