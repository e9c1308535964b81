* ============================================================================
* bits_load.sp  gain stage input that loads bit90
* ============================================================================
* Read by optimize_bits, which tunes bit90 into this impedance.
vdd   vdd    0  {vdd}
ven   en     0  {vdd}
von   amp_on 0  {vdd}

xbias vdd 0 en ib bias_gen
xamp  in out vdd 0 ib amp_on en gain_stage

v1    in     0  dc 0 ac 1 portnum 1 z0 50
v2    out    0  dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
sp lin 21 2.3e9 2.5e9
wrdata bits_load.txt s_1_1
.endc
.end
