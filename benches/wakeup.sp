* ============================================================================
* wakeup.sp  tone through enable release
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

* 50 MHz, rising edges at 5 ns + 20 ns k
vclk    clksrc  0  pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk    clksrc  clk  50

* en released with word 7, which steps to 1 and 2 while ready. The release
* comes 0.5 ns after a clock edge, so the clock gate waits almost a whole
* period. The other phase is the release of the wakeup_pd bench. en falls
* again at 1000 ns, and the record runs on for the step on rfout as the stage
* turns off.
vrst    rstsrc  0  pwl(0 0 20n 0 20.2n {vdd})
ven     ensrc   0  pwl(0 0 25.5n 0 25.7n {vdd} 1000n {vdd} 1000.2n 0)
vph2    ph2src  0  pwl(0 {vdd} 520n {vdd} 520.2n 0)
vph1    ph1src  0  pwl(0 {vdd} 520n {vdd} 520.2n 0 720n 0 720.2n {vdd})
vph0    ph0src  0  pwl(0 {vdd} 720n {vdd} 720.2n 0)
rrst    rstsrc  rst_n  50
ren     ensrc   en     50
rph2    ph2src  ph2    50
rph1    ph1src  ph1    50
rph0    ph0src  ph0    50

xseq clk rst_n en ph2 ph1 ph0 bias_en amp_on d45 d180 d90 ready wake_seq_cosim vsup={vdd}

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
save v(rfsrc) v(rfin) v(rfout) v(vdd) v(en) v(bias_en) v(amp_on) v(d45) v(d90) v(d180) v(ready)
tran 10p 1100n 0 10p
wrdata wakeup.txt v(rfsrc) v(rfin) v(rfout) v(vdd) v(en) v(bias_en) v(amp_on) v(d45) v(d90) v(d180) v(ready)
.endc
.end
