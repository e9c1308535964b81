* ============================================================================
* stability.sp  gain stage alone between 50 ohm ports
* ============================================================================
* The stage takes ib from its own bias_gen, as in the macro. S-parameters are
* written for indigo_vane.stability, which computes mu and the band figures.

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
option numdgt=9

* wide sweep for mu, 40 points a decade
* The stop is past 20 GHz because a decade sweep lands on 19.95 GHz, then 21.13 GHz.
sp dec 40 10meg 21.2g
wrdata stability_wide.txt s_1_1 s_2_1 s_1_2 s_2_2

* band, 21 points
sp lin 21 2.3g 2.5g
wrdata stability_band.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
