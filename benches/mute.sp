* ============================================================================
* mute.sp  gain stage attenuation with amp_on low
* ============================================================================
.include $ROOT/spice/indigo_vane.spice

.param amp = 1

* supply and controls, state 0
vdd     vdd     0  {vdd}
ven     bias_en 0  {vdd}
vamp    amp_on  0  {amp*vdd}
vd45    d45     0  0
vd90    d90     0  0
vd180   d180    0  0

* 50 ohm ports
vport1  rfin    0  dc 0 ac 1 portnum 1 z0 50
vport2  rfout   0  dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

.control
alterparam amp = 1
reset
sp lin 21 2.3e9 2.5e9
let gain_on = db(s_2_1)
alterparam amp = 0
reset
sp lin 21 2.3e9 2.5e9
let gain_off = db(s_2_1)
let mute_db = vecmin(sp1.gain_on - gain_off)
print mute_db
.endc
.end
