* ============================================================================
* mismatch.sp  180-degree bit differential phase at 2.4 GHz
* ============================================================================
.include $ROOT/spice/bit180.spice

.param word = 0

* supply and driver
vdd     vdd   0  {vdd}
vd180   d180  0  {word*vdd}
xdrv    d180  gh gl vdd 0 gate_drv

* 50 ohm ports
vport1  rfi   0  dc 0 ac 1 portnum 1 z0 50
vport2  rfo   0  dc 0 ac 1 portnum 2 z0 50

xdut rfi rfo gh gl 0 bit180

.control
alterparam word = 0
reset
sp lin 1 2.4e9 2.4e9
let s21_high = s_2_1
alterparam word = 1
reset
sp lin 1 2.4e9 2.4e9
let s21_low = s_2_1

* measured about 0 rather than 180 to keep the samples off the wrap
let dphi180_deg = 180 + 180/pi*ph(-sp1.s21_high/s21_low)
print dphi180_deg
.endc
.end
