* ============================================================================
* bit180.spice  180-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

.subckt bit180 rfi rfo gh gl vss
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit180_core

* high-pass shunt inductors
xlhpa hp_a vss ind_q10 l=3.00n
xlhpb hp_b vss ind_q10 l=3.00n

* low-pass series inductor and returns
xllp  lp_a lp_b ind_q10 l=3.26n
xlrta lp_a vss  ind_q10 l=80.00n
xlrtb lp_b vss  ind_q10 l=80.00n
.ends bit180
