* ============================================================================
* wakeup_pd.sp  tone through power-down and enable release
* ============================================================================
.include $ROOT/spice/indigo_vane.spice
.include $ROOT/spice/wake_seq_cosim.spice

* -20 dBm available from the 50 ohm source
.param pin_dbm   = -20
.param amplitude = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* ----------------------------------------------------------------------------
* Supply, clock and controls
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vhigh   high    0  {vdd}

* 50 MHz, rising edges at 5 ns + 20 ns k
vclk    clksrc  0  pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk    clksrc  clk  50

* en falls at 40 ns with word 2 applied, the word moves to 7 in power-down,
* and en is released 303.8 ns after it fell, 1 ns before a clock edge. The
* worse phase is the release of the wakeup bench. This is a short power-down,
* with several bias nodes still far from their power-down levels at the
* release. A long one is the wakeup bench, which starts from the power-down
* operating point.
vrst    rstsrc  0  pwl(0 0 20n 0 20.2n {vdd})
ven     ensrc   0  pwl(0 {vdd} 40n {vdd} 40.2n 0 343.8n 0 344n {vdd})
vph2    ph2src  0  pwl(0 0 140n 0 140.2n {vdd})
vph1    ph1src  0  {vdd}
vph0    ph0src  0  pwl(0 0 140n 0 140.2n {vdd})
rrst    rstsrc  rst_n  50
ren     ensrc   en     50
rph2    ph2src  ph2    50
rph1    ph1src  ph1    50
rph0    ph0src  ph0    50

xseq clk rst_n en ph2 ph1 ph0 bias_en amp_on d45 d180 d90 ready wake_seq_cosim vsup={vdd}

* The sequencer can't start awake, so until en falls these ideal switches
* hold its outputs at their levels for word 2 while ready. The operating point
* is then the active one, and the switches open 0.3 ns after the en edge, as
* the sequencer's own outputs fall. They act only before en falls, and take no
* part in the power-down or the wake-up.
vhold   hold    0  pwl(0 1 40.3n 1 40.4n 0)
shbias  high    bias_en  hold 0  hold_switch
shamp   high    amp_on   hold 0  hold_switch
shd90   high    d90      hold 0  hold_switch
shready high    ready    hold 0  hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ----------------------------------------------------------------------------
* Tone from 50 ohm into 50 ohm
* ----------------------------------------------------------------------------
vsource rfsrc   0  sin(0 {amplitude} 2.4e9)
rsource rfsrc   rfin  50
rload   rfout   0  50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* A 10 ps step keeps 40 points in each 2.4 GHz period.
.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rfin) v(rfout) v(vdd) v(en) v(bias_en) v(amp_on) v(d45) v(d90) v(d180) v(ready) i(vdd)
tran 10p 785n 0 10p

* the macro must start awake, or the run is void
meas tran active_avg avg i(vdd) from=10n to=40n
let active_ma = -active_avg * 1e3
if active_ma < 1
  echo wakeup_pd: supply current $&active_ma mA before en falls, the macro did not start awake, run void
  quit 1
end

wrdata wakeup_pd.txt v(rfsrc) v(rfin) v(rfout) v(vdd) v(en) v(bias_en) v(amp_on) v(d45) v(d90) v(d180) v(ready)
.endc
.end
