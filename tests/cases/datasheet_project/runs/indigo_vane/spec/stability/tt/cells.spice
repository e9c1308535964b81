* The cells of bench stability
* bias_gen
.subckt bias_gen vdd vss en ib
.ends
* gain_stage
.subckt gain_stage in out vdd vss ib amp_on en
.ends
