* ============================================================================
* drv.sp  gate driver delay on bit45's gate buses
* ============================================================================
.include $ROOT/spice/bit45.spice
.include $ROOT/build/netlist/bit45_core.spice

.param edge = 200p
vdd     vdd   0     {vdd}
vword   word  0     pulse(0 {vdd} 10n {edge} {edge} 200n 400n)
rword   word  d     50
xdrv    d     gh    gl    vdd   0     gate_drv
xdut    rfi   rfo   gh    gl    0     bit45
rport1  rfi   0     50
rport2  rfo   0     50

.tran 20p 410n
.save v(vdd) v(d) v(gh) v(gl) v(xdut.xcore.ghp1) v(xdut.xcore.glp1)

.control
run
let half = v(vdd)[0] / 2

* d rising at 10 ns, falling at 210 ns
meas tran gh_fall trig v(d) val=$&half rise=1 targ v(gh) val=$&half fall=1
meas tran gl_rise trig v(d) val=$&half rise=1 targ v(gl) val=$&half rise=1
meas tran gh_rise trig v(d) val=$&half fall=1 targ v(gh) val=$&half rise=1
meas tran gl_fall trig v(d) val=$&half fall=1 targ v(gl) val=$&half fall=1

* worst of the four edges
let worst = gh_fall
if gl_rise > worst
  let worst = gl_rise
end
if gh_rise > worst
  let worst = gh_rise
end
if gl_fall > worst
  let worst = gl_fall
end
let delay = worst * 1e9
echo "delay_ns = $&delay"
wrdata drv_wave.txt v(d) v(gh) v(gl) v(xdut.xcore.ghp1) v(xdut.xcore.glp1)
.endc
.end
