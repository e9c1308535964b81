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

      * The S-parameter analysis takes its own operating point, so no op runs
      * ahead of it; the states bench logs the switches' drain-source voltages.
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
