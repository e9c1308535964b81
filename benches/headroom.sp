* ============================================================================
* headroom.sp  gain stage saturation margins, quiescent and at P1dB
* ============================================================================
* The stage takes ib from its own bias_gen and amplifies (amp_on high). A 2.4
* GHz tone from 50 ohm steps up in 2 dB steps. The margin of a device is
* Vds - Vdsat from the BSIM operating point of each device by its schematic
* name, which the merged extraction keeps (make merged). The figure is the least
* margin of M1 to M4 (CS, cascode, follower, sink) and of the bleed devices
* M7 to M10 over the quiescent point and every level up to the stage's own
* input P1dB, interpolated there.

.param amp = 0.01

vdd   vdd    0  {vdd}
ven   en     0  {vdd}
von   amp_on 0  {vdd}

xbias vdd 0 en ib bias_gen
xamp  in out vdd 0 ib amp_on en gain_stage

vsrc  src    0  dc 0 sin(0 {amp} 2.4g)
rsrc  src in 50
rload out 0 50

.control
* ----------------------------------------------------------------------------
* Quiescent point
* ----------------------------------------------------------------------------
op
let quiet = min(min(min(@m.xamp.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat], @m.xamp.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm2.msky130_fd_pr__nfet_01v8[vdsat]), min(@m.xamp.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat], @m.xamp.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat])), min(min(@m.xamp.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm7.msky130_fd_pr__nfet_01v8[vdsat], @m.xamp.xm8.msky130_fd_pr__pfet_01v8[vds] - @m.xamp.xm8.msky130_fd_pr__pfet_01v8[vdsat]), min(@m.xamp.xm9.msky130_fd_pr__pfet_01v8[vds] - @m.xamp.xm9.msky130_fd_pr__pfet_01v8[vdsat], @m.xamp.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm10.msky130_fd_pr__nfet_01v8[vdsat])))
set quiet = "$&quiet"

* ----------------------------------------------------------------------------
* Power steps
* ----------------------------------------------------------------------------
* Each level runs 300 ns, past four time constants of the stage's bias, and
* is judged on its last five cycles. The fundamental comes from a DFT over
* those cycles. The sweep stops at the first level compressed by 1 dB,
* because no later level enters the figure.
set gains = ( )
set margins = ( )
foreach dbm -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ ($dbm / 10))
  alterparam amp = $&amplitude
  reset
  save v(src) v(out) @m.xamp.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xamp.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xamp.xm8.msky130_fd_pr__pfet_01v8[vdsat] @m.xamp.xm9.msky130_fd_pr__pfet_01v8[vds] @m.xamp.xm9.msky130_fd_pr__pfet_01v8[vdsat] @m.xamp.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]
  tran 2p 300n 0 4p
  let m1_vds = {@m.xamp.xm1.msky130_fd_pr__nfet_01v8[vds]}
  let m1_vdsat = {@m.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]}
  let m2_vds = {@m.xamp.xm2.msky130_fd_pr__nfet_01v8[vds]}
  let m2_vdsat = {@m.xamp.xm2.msky130_fd_pr__nfet_01v8[vdsat]}
  let m3_vds = {@m.xamp.xm3.msky130_fd_pr__nfet_01v8[vds]}
  let m3_vdsat = {@m.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat]}
  let m4_vds = {@m.xamp.xm4.msky130_fd_pr__nfet_01v8[vds]}
  let m4_vdsat = {@m.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat]}
  let m7_vds = {@m.xamp.xm7.msky130_fd_pr__nfet_01v8[vds]}
  let m7_vdsat = {@m.xamp.xm7.msky130_fd_pr__nfet_01v8[vdsat]}
  let m8_vds = {@m.xamp.xm8.msky130_fd_pr__pfet_01v8[vds]}
  let m8_vdsat = {@m.xamp.xm8.msky130_fd_pr__pfet_01v8[vdsat]}
  let m9_vds = {@m.xamp.xm9.msky130_fd_pr__pfet_01v8[vds]}
  let m9_vdsat = {@m.xamp.xm9.msky130_fd_pr__pfet_01v8[vdsat]}
  let m10_vds = {@m.xamp.xm10.msky130_fd_pr__nfet_01v8[vds]}
  let m10_vdsat = {@m.xamp.xm10.msky130_fd_pr__nfet_01v8[vdsat]}
  let out_raw = v(out)
  let src_raw = v(src)
  linearize out_raw src_raw m1_vds m1_vdsat m2_vds m2_vdsat m3_vds m3_vdsat m4_vds m4_vdsat m7_vds m7_vdsat m8_vds m8_vdsat m9_vds m9_vdsat m10_vds m10_vdsat
  let first = length(time) - 1 - floor(5 / 2.4e9 / 2p)
  let last = length(time) - 1
  let phase = 2 * pi * 2.4e9 * time[first,last]
  let out_wave = out_raw[first,last]
  let src_wave = src_raw[first,last]
  let out_fund = sqrt(mean(out_wave * cos(phase)) ^ 2 + mean(out_wave * sin(phase)) ^ 2)
  let src_fund = sqrt(mean(src_wave * cos(phase)) ^ 2 + mean(src_wave * sin(phase)) ^ 2)
  let gain_now = 20 * log10(out_fund / src_fund)
  let d_m1 = vecmin(m1_vds[first,last] - m1_vdsat[first,last])
  let d_m2 = vecmin(m2_vds[first,last] - m2_vdsat[first,last])
  let d_m3 = vecmin(m3_vds[first,last] - m3_vdsat[first,last])
  let d_m4 = vecmin(m4_vds[first,last] - m4_vdsat[first,last])
  let d_m7 = vecmin(m7_vds[first,last] - m7_vdsat[first,last])
  let d_m8 = vecmin(m8_vds[first,last] - m8_vdsat[first,last])
  let d_m9 = vecmin(m9_vds[first,last] - m9_vdsat[first,last])
  let d_m10 = vecmin(m10_vds[first,last] - m10_vdsat[first,last])
  let margin_now = min(min(min(d_m1, d_m2), min(d_m3, d_m4)), min(min(d_m7, d_m8), min(d_m9, d_m10)))
  echo level $dbm dBm: gain $&gain_now dB, margin M1 $&d_m1 M2 $&d_m2 M3 $&d_m3 M4 $&d_m4 M7 $&d_m7 M8 $&d_m8 M9 $&d_m9 M10 $&d_m10
  if $#gains = 0
    set reference = "$&gain_now"
  end
  let compression_now = $reference - gain_now
  set gains = ( $gains $&gain_now )
  set margins = ( $margins $&margin_now )
  set last_compression = "$&compression_now"
  destroy
  if $last_compression >= 1
    break
  end
end

* results back into vectors
let count = $#gains
let levels = vector(count) * 2 - 20
let gain_db = vector(count)
let margin = vector(count)
let k = 0
foreach value $gains
  let gain_db[k] = $value
  let k = k + 1
end
let k = 0
foreach value $margins
  let margin[k] = $value
  let k = k + 1
end
if count < 11
  if $last_compression < 1
    echo headroom: $&count levels of 11 ran
    quit 1
  end
end

* ----------------------------------------------------------------------------
* P1dB and the margin there
* ----------------------------------------------------------------------------
let compression = gain_db[0] - gain_db
let p1db = levels[count - 1]
let worst = vecmin(margin)
let found = 0
let k = 1
while k < count
  if found = 0
    if compression[k] >= 1
      let share = (1 - compression[k - 1]) / (compression[k] - compression[k - 1])
      let p1db = levels[k - 1] + share * 2
      let edge = margin[k - 1] + share * (margin[k] - margin[k - 1])
      let worst = min(vecmin(margin[0,k - 1]), edge)
      let found = 1
    end
  end
  let k = k + 1
end
if found = 0
  echo headroom: no 1 dB compression up to 0 dBm, margins taken up to that level
end

let headroom_min_v = min(worst, $quiet)
let headroom_quiet_v = $quiet
let stage_ip1db_dbm = p1db
echo headroom_quiet_v = $&headroom_quiet_v
echo headroom_min_v = $&headroom_min_v
echo stage_ip1db_dbm = $&stage_ip1db_dbm
.endc
.end
