* ============================================================================
* p1db.sp  input compression point, state of highest gain
* ============================================================================
.include $ROOT/spice/indigo_vane.spice

* available power of the 50 ohm source
.param pin_dbm = -30
.param amplitude = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* word, one bit a driver input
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

* tone from 50 ohm into 50 ohm
vsource rfsrc   0  dc 0 ac 1 sin(0 {amplitude} 2.4e9)
rsource rfsrc   rfin 50
rload   rfout   0  50

xdut rfin rfout vdd 0 bias_en amp_on d45 d180 d90 indigo_vane

* A large tone shifts the stage's bias, so each level above -20 dBm runs 175 ns,
* about four time constants of the bias at ss_cold. The two linear levels run
* 40 ns. The last 5 ns are 12 whole periods. The sweep stops once the
* peak-to-peak gain has dropped 2 dB, past the 1 dB point of the fundamental,
* because no later level enters the figure.
.control
set wr_singlescale
set wr_vecnames

* The states differ by a few tenths of a dB in gain, and the one of highest
* gain at 2.4 GHz compresses first, so it is found at each corner.
set best_state = 0
set best_gain = -1000
foreach state 0 1 2 3 4 5 6 7
  alterparam word = $state
  reset
  ac lin 1 2.4e9 2.4e9
  wrdata gain_state{$state}.txt v(rfsrc) v(rfout)
  let gain_state = db(v(rfout)/v(rfsrc))
  if gain_state > $best_gain
    set best_gain = "$&gain_state"
    set best_state = $state
  end
  destroy all
end
echo state $best_state has the highest gain, $best_gain dB
alterparam word = $best_state

foreach level -30 -20
  alterparam pin_dbm = $level
  reset
  tran 2p 40n 35n 20p
  meas tran out_pp pp v(rfout) from=35n to=40n
  meas tran src_pp pp v(rfsrc) from=35n to=40n
  let gain_now = 20*log10(out_pp/src_pp)
  set reference = "$&gain_now"
  linearize v(rfsrc) v(rfout) v(d45) v(d90) v(d180)
  wrdata p1db{$level}.txt v(rfsrc) v(rfout) v(d45) v(d90) v(d180)
  destroy all
end
set compressed = 0
foreach level -12 -10 -8 -6 -4 -3 -2 -1 0 2 4
  if $compressed = 0
    alterparam pin_dbm = $level
    reset
    tran 2p 175n 170n 20p
    meas tran out_pp pp v(rfout) from=170n to=175n
    meas tran src_pp pp v(rfsrc) from=170n to=175n
    let drop = $reference - 20*log10(out_pp/src_pp)
    echo level $level dBm: peak-to-peak gain $&drop dB below the linear level
    if drop >= 2
      set compressed = 1
    end
    linearize v(rfsrc) v(rfout) v(d45) v(d90) v(d180)
    wrdata p1db{$level}.txt v(rfsrc) v(rfout) v(d45) v(d90) v(d180)
    destroy all
  end
end
.endc
.end
