* ============================================================================
* power.sp  active supply power of the macro
* ============================================================================
.include $ROOT/spice/indigo_vane.spice

* supply and controls
vdd     vdd     0  {vdd}
ven     bias_en 0  {vdd}
vamp    amp_on  0  {vdd}
vd45    d45     0  0
vd90    d90     0  0
vd180   d180    0  0

* 50 ohm terminations
rsource rfin    0  50
rload   rfout   0  50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

.tran 0.1n 300n
.meas tran idd_avg avg i(vdd) from=200n to=300n
.meas tran pdc_mw  param='-idd_avg*vdd*1000'
.end
