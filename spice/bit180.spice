* ============================================================================
* bit180.spice  180-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

* Each inductor group takes a tolerance factor, 1 for the nominal part.
.subckt bit180 rfi rfo gh gl vss tol_hp=1 tol_lp=1 tol_ret=1
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit180_core

* high-pass shunt inductors
xlhpa hp_a vss ind_q10 l={3.01n*tol_hp}
xlhpb hp_b vss ind_q10 l={3.01n*tol_hp}

* low-pass series inductor and its returns to vss
xllp  lp_a lp_b ind_q10 l={3.23n*tol_lp}
xlrta lp_a vss  ind_q10 l={82.46n*tol_ret}
xlrtb lp_b vss  ind_q10 l={82.46n*tol_ret}
.ends bit180
