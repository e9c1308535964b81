* ============================================================================
* modes.sp  switch modes forced between the bits
* ============================================================================
.include $ROOT/spice/indigo_vane.spice

* word, one bit a driver input
.param word = 0
.param b45  = {word - 2*floor(word/2)}
.param b90  = {floor(word/2) - 2*floor(word/4)}
.param b180 = {floor(word/4)}

* Source DC level of the states bench, and 1 uA into each node between the
* bits. The injected current flows out through the shunt inductors and sets
* the sign of every switch's residue there. 10 nA lost to the source's 1 uV
* where bit45 passes DC (word 1 at ff_hot held n1 at +16 nV with -10 nA).
.param vdc = 1u
.param i1  = 0
.param i2  = 0
.param i3  = 0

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
iforce1 0 xdut.n1 dc {i1}
iforce2 0 xdut.n2 dc {i2}
iforce3 0 xdut.n3 dc {i3}

.control
set wr_singlescale
set wr_vecnames

* no injection, then the eight injection patterns, each at both source signs
let run = 0
foreach case none ppp ppn pnp pnn npp npn nnp nnn
  if run > 0
    let pattern  = run - 1
    let current1 = 1e-6 - 2e-6*floor(pattern/4)
    let current2 = 1e-6 - 2e-6*(floor(pattern/2) - 2*floor(pattern/4))
    let current3 = 1e-6 - 2e-6*(pattern - 2*floor(pattern/2))
    alterparam i1 = $&current1
    alterparam i2 = $&current2
    alterparam i3 = $&current3
  end
  let run = run + 1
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
      sp lin 21 2.3e9 2.5e9
      wrdata state{$state}_{$case}_{$sign}.txt s_1_1 s_2_1 s_1_2 s_2_2
    end
  end
end
.endc
.end
