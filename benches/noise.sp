* ============================================================================
* noise.sp  noise figure of the macro from 50 ohm
* ============================================================================
.include $ROOT/spice/indigo_vane.spice
.options sparse

.param word = 0
.param b45  = {word - 2*floor(word/2)}
.param b90  = {floor(word/2) - 2*floor(word/4)}
.param b180 = {floor(word/4)}

* supply and controls
vdd     vdd     0  {vdd}
ven     bias_en 0  {vdd}
vamp    amp_on  0  {vdd}
vd45    d45     0  {b45*vdd}
vd90    d90     0  {b90*vdd}
vd180   d180    0  {b180*vdd}

* source at the standard 290 K, noiseless load
vsource rfsrc   0  dc 0 ac 1
rsource rfsrc   rfin 50 temp=16.85
rload   rfout   0  50 noisy=0

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

.control
foreach state 0 1 2 3 4 5 6 7
  alterparam word = $state
  reset
  noise v(rfout) vsource lin 1 2.4e9 2.4e9
  let nf_db = 20*log10(inoise_spectrum/sqrt(4*1.380649e-23*290*50))
  print nf_db
end
.endc
.end
