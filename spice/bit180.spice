* ============================================================================
* bit180.spice  180-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

.subckt bit180 rfi rfo gh gl vss
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit180_core

* high-pass shunt inductors
xlhpa hp_a vss ind_q10 l=2.87n
xlhpb hp_b vss ind_q10 l=2.87n

* low-pass series inductor and its returns to vss
xllp  lp_a lp_b ind_q10 l=3.27n
xlrta lp_a vss  ind_q10 l=54.60n
xlrtb lp_b vss  ind_q10 l=54.60n
.ends bit180
