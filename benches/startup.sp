* ============================================================================
* startup.sp  bias generator start-up and settling
* ============================================================================
* Four copies of bias_gen, each loaded by a gain_stage as in the macro, see
* one start case each. A fifth copy, held at the live operating point by a
* nodeset, gives the reference current and the stage's bias voltages. amp_on
* stays low, as during wake-up, and each stage takes the enable of its bias.

* ----------------------------------------------------------------------------
* Start cases
* ----------------------------------------------------------------------------
* supply ramp of 10 ns, en tied to the supply
vdd1  vdd1   0  pwl(0 0 100n 0 110n {vdd})
xb1   vdd1 0 vdd1 ib1 bias_gen
vm1   ib1 ia1 0
xa1   in1 out1 vdd1 0 ia1 0 vdd1 gain_stage

* supply ramp of 10 us, en tied to the supply
vdd2  vdd2   0  pwl(0 0 100n 0 10.1u {vdd})
xb2   vdd2 0 vdd2 ib2 bias_gen
vm2   ib2 ia2 0
xa2   in2 out2 vdd2 0 ia2 0 vdd2 gain_stage

* en edge with the supply up
vdd3  vdd3   0  {vdd}
ven3  en3s   0  pwl(0 0 100n 0 100.2n {vdd})
ren3  en3s en3 100
xb3   vdd3 0 en3 ib3 bias_gen
vm3   ib3 ia3 0
xa3   in3 out3 vdd3 0 ia3 0 en3 gain_stage

* en dropped for 40 ns in the middle of the start
vdd4  vdd4   0  {vdd}
ven4  en4s   0  pwl(0 0 100n 0 100.2n {vdd} 120n {vdd} 120.2n 0 160n 0 160.2n {vdd})
ren4  en4s en4 100
xb4   vdd4 0 en4 ib4 bias_gen
vm4   ib4 ia4 0
xa4   in4 out4 vdd4 0 ia4 0 en4 gain_stage

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
vdd5  vdd5   0  {vdd}
xb5   vdd5 0 vdd5 ib5 bias_gen
vm5   ib5 ia5 0
xa5   in5 out5 vdd5 0 ia5 0 vdd5 gain_stage
.nodeset v(xb5.n1)=0.82 v(xb5.p1)=1.13 v(xb5.n2)={vdd-1.1} v(xb5.x1)=0.22 v(xb5.x2)=0.31
+ v(xb5.ns)=0.08 v(ib5)=1.11 v(xa5.vb)=0.82 v(xa5.xr)=0.22

* gain stage ports on their 50 ohm terminations
r1i in1 0 50
r1o out1 0 50
r2i in2 0 50
r2o out2 0 50
r3i in3 0 50
r3o out3 0 50
r4i in4 0 50
r4o out4 0 50
r5i in5 0 50
r5o out5 0 50

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
save v(xa1.g1) v(xa1.vb) v(xa2.g1) v(xa2.vb) v(xa3.g1) v(xa3.vb) v(xa4.g1) v(xa4.vb) v(xa5.g1) v(xa5.vb)

* reference from the live state
op
let iref = i(vm5)
let g1ref = v(xa5.g1)
let vbref = v(xa5.vb)
set iref = "$&iref"
set g1ref = "$&g1ref"
set vbref = "$&vbref"

* Square law with K = 4 gives a core current of 1/(2 kn (W/L) Rs^2), about 34 uA
* for kn = 270 uA/V^2, W/L = 4/0.15 and Rs = 1.43 kOhm. ib is eight times the
* core current. A reference under half of that is the dead state, and the run
* is void.
let ihand = 272e-6
if iref < 0.5 * ihand
  echo startup: reference $&iref A is under half the hand value, run void
  quit 1
end

* Keep the step limit at 1 ns. With 10 ns steps the restart after the en drop
* leaves a numerical tail of about 1 percent that decays over microseconds.
tran 0.1n 11u 0 1n
let iref = $iref
let g1ref = $g1ref
let vbref = $vbref

* Figures are taken from vectors, not meas, so the log holds the printed figures only.
* end currents, at the last point
let last = length(time) - 1
let ratios = vector(4)
let ratios[0] = i(vm1)[last] / iref
let ratios[1] = i(vm2)[last] / iref
let ratios[2] = i(vm3)[last] / iref
let ratios[3] = i(vm4)[last] / iref

* worst ratio, the one farthest from 1
let worst = ratios[0]
let k = 1
while k < 4
  if abs(ratios[k] - 1) > abs(worst - 1)
    let worst = ratios[k]
  end
  let k = k + 1
end

* The stage's CS gate (g1) and its reference diode (vb) must both lie within
* 1 percent of their live values; the time counts from the last event of each
* case. The bias current's own settling is printed beside it.
let off1 = (abs(v(xa1.g1) / g1ref - 1) gt 0.01) + (abs(v(xa1.vb) / vbref - 1) gt 0.01)
let off2 = (abs(v(xa2.g1) / g1ref - 1) gt 0.01) + (abs(v(xa2.vb) / vbref - 1) gt 0.01)
let off3 = (abs(v(xa3.g1) / g1ref - 1) gt 0.01) + (abs(v(xa3.vb) / vbref - 1) gt 0.01)
let off4 = (abs(v(xa4.g1) / g1ref - 1) gt 0.01) + (abs(v(xa4.vb) / vbref - 1) gt 0.01)
let settle = vector(4)
let settle[0] = vecmax((off1 gt 0) * time) - 110n
let settle[1] = vecmax((off2 gt 0) * time) - 10.1u
let settle[2] = vecmax((off3 gt 0) * time) - 100n
let settle[3] = vecmax((off4 gt 0) * time) - 160n
let settle_ns = vecmax(settle) * 1e9

let ib_settle = vector(4)
let ib_settle[0] = vecmax((abs(i(vm1) / iref - 1) gt 0.01) * time) - 110n
let ib_settle[1] = vecmax((abs(i(vm2) / iref - 1) gt 0.01) * time) - 10.1u
let ib_settle[2] = vecmax((abs(i(vm3) / iref - 1) gt 0.01) * time) - 100n
let ib_settle[3] = vecmax((abs(i(vm4) / iref - 1) gt 0.01) * time) - 160n
let ib_settle_ns = vecmax(ib_settle) * 1e9

let iref_ua = iref * 1e6
let start_ratio = worst
echo iref_ua = $&iref_ua
echo settle_ns = $&settle_ns
echo ib_settle_ns = $&ib_settle_ns
echo start_ratio = $&start_ratio
.endc
.end
