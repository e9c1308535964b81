* ============================================================================
* bit90.spice  90-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

.subckt bit90 rfi rfo gh gl vss
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit90_core

* high-pass shunt inductors
xlhpa hp_a vss ind_q10 l=4.86n
xlhpb hp_b vss ind_q10 l=4.86n

* low-pass series inductor and its returns to vss
xllp  lp_a lp_b ind_q10 l=2.58n
xlrta lp_a vss  ind_q10 l=20.10n
xlrtb lp_b vss  ind_q10 l=20.10n
.ends bit90
