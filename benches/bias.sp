* ============================================================================
* bias.sp  reference current into the gain stage's bias input
* ============================================================================
.include $ROOT/build/netlist/gain_stage.spice

* ----------------------------------------------------------------------------
* Supply, bias generator and its load
* ----------------------------------------------------------------------------
vdd   vdd  0  pwl(0 0 100n 0 110n {vdd})
xbias vdd  0  vdd ib bias_gen
vm    ib   ia 0
xamp  in   out vdd 0 ia vdd vdd gain_stage
rin   in   0  50
rout  out  0  50

* ----------------------------------------------------------------------------
* Current after the start
* ----------------------------------------------------------------------------
* The generator starts through its own start-up devices, so no nodeset is
* needed, and the current is averaged over the last microsecond of 4 us.
.control
save i(vm)
tran 1n 4u 0 2n
wrdata bias_ib.txt i(vm)
meas tran ib_avg avg i(vm) from=3u to=4u
meas tran ib_end find i(vm) at=4u
let ib_ua = ib_avg * 1e6
let ib_drift = abs(ib_end / ib_avg - 1)
echo ib_ua = $&ib_ua
echo ib_drift = $&ib_drift
.endc
.end
