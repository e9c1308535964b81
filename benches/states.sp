* ============================================================================
* states.sp  eight phase words across the band
* ============================================================================
.include $ROOT/spice/indigo_vane.spice

* word, one bit a driver input
.param word = 0
.param b45  = {word - 2*floor(word/2)}
.param b90  = {floor(word/2) - 2*floor(word/4)}
.param b180 = {floor(word/4)}

* supply and controls
vdd     vdd     0  {vdd}
ven     bias_en 0  {vdd}
vamp    amp_on  0  {vdd}
vd45    d45     0  {b45*vdd}
vd90    d90     0  {b90*vdd}
vd180   d180    0  {b180*vdd}

* 50 ohm ports
vport1  rfin    0  dc 0 ac 1 portnum 1 z0 50
vport2  rfout   0  dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

.control
set wr_singlescale
set wr_vecnames
foreach state 0 1 2 3 4 5 6 7
  alterparam word = $state
  reset
  sp lin 21 2.3e9 2.5e9
  wrdata state{$state}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
