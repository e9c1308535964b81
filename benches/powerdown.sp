* ============================================================================
* powerdown.sp  supply current after the enable falls
* ============================================================================
* The sequencer (the flow's gate-level netlist on the kit's cells, on a supply
* of its own) wakes the macro from reset, and en falls at 600 ns with the
* clock still running, so the sequencer returns its outputs to reset. The
* figure is the mean supply current of macro and sequencer from 1.0 to 2.0 us
* after the en edge, so charge left on the bias nodes counts against it.
.include $ROOT/spice/indigo_vane.spice

* ----------------------------------------------------------------------------
* Supplies, clock and controls
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vseq    vdds    0  {vdd}
vhalf   half    0  {vdd/2}

* 50 MHz, rising edges at 5 ns + 20 ns k, running to the end
vclk    clksrc  0  pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk    clksrc  clk  50

* reset released at 20 ns, en high from 100.5 ns to 600.5 ns, word 5
vrst    rstsrc  0  pwl(0 0 20n 0 20.2n {vdd})
ven     ensrc   0  pwl(0 0 100.5n 0 100.7n {vdd} 600.5n {vdd} 600.7n 0)
vph2    ph2src  0  {vdd}
vph0    ph0src  0  {vdd}
rrst    rstsrc  rst_n  50
ren     ensrc   en     50
rph2    ph2src  ph2    50
rph1    ph1     0  50
rph0    ph0src  ph0    50

xseq clk rst_n en ph2 ph1 ph0 bias_en amp_on d45 d180 d90 ready vdds 0 wake_seq
cready  ready   0  15f

* ----------------------------------------------------------------------------
* Macro between 50 ohm terminations
* ----------------------------------------------------------------------------
rsource rfin    0  50
rload   rfout   0  50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.control
save i(vdd) i(vseq) v(vdd) v(half) v(clk) v(en) v(bias_en) v(amp_on) v(ready) v(d45) v(d90) v(d180)
tran 1n 2.6u 0 2n

* the macro must be awake and ready before en falls, or the run is void
meas tran ready_at when v(ready)=v(half) rise=1
if ready_at > 580n
  echo powerdown: ready rose at $&ready_at s, not before en falls, run void
  quit 1
end
meas tran iact_avg avg i(vdd) from=500n to=600n
let iact_ma = -iact_avg * 1e3
if iact_ma < 1
  echo powerdown: active current $&iact_ma mA, the macro did not start, run void
  quit 1
end

* discharge and power-down windows, macro and sequencer
meas tran idis_avg  avg i(vdd)  from=700n to=1.6u
meas tran ipd_mac   avg i(vdd)  from=1.6u to=2.6u
meas tran ipd_seq   avg i(vseq) from=1.6u to=2.6u
let idischarge_ua = -idis_avg * 1e6
let ipd_macro_ua  = -ipd_mac * 1e6
let ipd_seq_ua    = -ipd_seq * 1e6
let ipd_ua        = ipd_macro_ua + ipd_seq_ua
echo iact_ma = $&iact_ma
echo idischarge_ua = $&idischarge_ua
echo ipd_macro_ua = $&ipd_macro_ua
echo ipd_seq_ua = $&ipd_seq_ua
echo ipd_ua = $&ipd_ua

set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(clk) v(en) v(bias_en) v(amp_on) v(ready) i(vdd) i(vseq)
.endc
.end
