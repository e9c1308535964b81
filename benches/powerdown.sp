* ============================================================================
* powerdown.sp  supply current after the enable falls
* ============================================================================
* The macro starts from its active operating point. bias_en falls at 200 ns
* and amp_on two 50 MHz clocks later, as the sequencer returns its outputs to
* reset. The figure is the mean supply current from 1.0 to 2.0 us after the
* bias_en edge, so charge left on the bias nodes counts against it.
.include $ROOT/spice/indigo_vane.spice

* supply
vdd     vdd     0  {vdd}

* controls through 100 ohm with 200 ps edges, word in reset
ven     ens     0  pwl(0 {vdd} 200n {vdd} 200.2n 0)
ren     ens     bias_en 100
vamp    amps    0  pwl(0 {vdd} 240n {vdd} 240.2n 0)
ramp    amps    amp_on  100
vd45    d45     0  0
vd90    d90     0  0
vd180   d180    0  0

* 50 ohm terminations
rsource rfin    0  50
rload   rfout   0  50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

.control
save i(vdd)
tran 1n 2.2u 0 2n

* active current ahead of the edge; under 1 mA the start was not live
meas tran iact_avg avg i(vdd) from=100n to=200n
let iact_ma = -iact_avg * 1e3
if iact_ma < 1
  echo powerdown: active current $&iact_ma mA, the macro did not start, run void
  quit 1
end

* discharge and power-down windows
meas tran idis_avg avg i(vdd) from=300n to=1.2u
meas tran ipd_avg  avg i(vdd) from=1.2u to=2.2u
let idischarge_ua = -idis_avg * 1e6
let ipd_ua = -ipd_avg * 1e6
echo iact_ma = $&iact_ma
echo idischarge_ua = $&idischarge_ua
echo ipd_ua = $&ipd_ua
.endc
.end
