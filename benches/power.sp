* ============================================================================
* power.sp  active supply power of the macro and its sequencer
* ============================================================================
* The sequencer is the flow's gate-level netlist on the kit's cells (make
* flow), on a supply of its own so that its share can be told apart.
.include $ROOT/spice/indigo_vane.spice

* ----------------------------------------------------------------------------
* Supplies, clock and controls
* ----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vseq    vdds    0  {vdd}
vhalf   half    0  {vdd/2}

* 50 MHz, rising edges at 5 ns + 20 ns k
vclk    clksrc  0  pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk    clksrc  clk  50

* reset released at 20 ns, en at 100.5 ns, word 0
vrst    rstsrc  0  pwl(0 0 20n 0 20.2n {vdd})
ven     ensrc   0  pwl(0 0 100.5n 0 100.7n {vdd})
rrst    rstsrc  rst_n  50
ren     ensrc   en     50
rph2    ph2     0  50
rph1    ph1     0  50
rph0    ph0     0  50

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
* en rises at 100.5 ns and ready about 390 ns later. The mean is taken over
* ten clock periods from 600 ns, once the bias has settled, and a ready that
* comes later than 580 ns voids the run.
.control
save i(vdd) i(vseq) v(vdd) v(half) v(clk) v(en) v(bias_en) v(amp_on) v(ready) v(d45) v(d90) v(d180)
tran 0.1n 800n 0 0.1n

meas tran ready_at when v(ready)=v(half) rise=1
if ready_at > 580n
  echo power: ready rose at $&ready_at s, after the averaging window starts
  quit 1
end
meas tran imacro_avg avg i(vdd)  from=600n to=800n
meas tran iseq_avg   avg i(vseq) from=600n to=800n
meas tran vsup       avg v(vdd)  from=600n to=800n

let ready_ns   = ready_at * 1e9
let pmacro_mw  = -imacro_avg * vsup * 1e3
let pseq_uw    = -iseq_avg * vsup * 1e6
let pdc_mw     = pmacro_mw + pseq_uw * 1e-3
echo ready_ns = $&ready_ns
echo pseq_uw = $&pseq_uw
echo pdc_mw = $&pdc_mw

set wr_singlescale
set wr_vecnames
wrdata power.txt v(clk) v(en) v(bias_en) v(amp_on) v(ready) i(vdd) i(vseq)
.endc
.end
