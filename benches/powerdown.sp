* ============================================================================
* powerdown.sp  supply current with bias and amplifier off
* ============================================================================
.include $ROOT/spice/indigo_vane.spice

* supply, controls in reset
vdd     vdd     0  {vdd}
ven     bias_en 0  0
vamp    amp_on  0  0
vd45    d45     0  0
vd90    d90     0  0
vd180   d180    0  0

* 50 ohm terminations
rsource rfin    0  50
rload   rfout   0  50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

* taken from a transient, because a failed operating point falls back to one silently
.tran 1n 2u
.meas tran idd_avg avg i(vdd) from=1u to=2u
.meas tran ipd_ua  param='-idd_avg*1e6'
.end
