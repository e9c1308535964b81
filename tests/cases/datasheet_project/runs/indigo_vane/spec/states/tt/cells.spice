* The cells of bench states
* bit45_core, extracted by Magic
.subckt bit45_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b
.ends
* bit180_core, extracted by Magic
.subckt bit180_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b
.ends
* bit90_core, extracted by Magic
.subckt bit90_core rfi rfo gh gl vss hp_a hp_b lp_a lp_b
.ends
* gain_stage
.subckt gain_stage in out vdd vss ib amp_on en
.ends
* bias_gen
.subckt bias_gen vdd vss en ib
.ends
* gate_drv
.subckt gate_drv d gh gl vdd vss
.ends
