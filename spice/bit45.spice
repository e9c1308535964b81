* ============================================================================
* bit45.spice  45-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

.subckt bit45 rfi rfo gh gl vss
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit45_core

* high-pass shunt inductors
xlhpa hp_a vss ind_q10 l=8.52n
xlhpb hp_b vss ind_q10 l=8.52n

* low-pass series inductor and its returns to vss
xllp  lp_a lp_b ind_q10 l=1.51n
xlrta lp_a vss  ind_q10 l=20.05n
xlrtb lp_b vss  ind_q10 l=20.05n
.ends bit45
