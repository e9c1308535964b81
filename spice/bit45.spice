* ============================================================================
* bit45.spice  45-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

* Each inductor group takes a tolerance factor, 1 for the nominal part.
.subckt bit45 rfi rfo gh gl vss tol_hp=1 tol_lp=1 tol_ret=1
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit45_core

* high-pass shunt inductors
xlhpa hp_a vss ind_q10 l={9.20n*tol_hp}
xlhpb hp_b vss ind_q10 l={9.20n*tol_hp}

* low-pass series inductor and its returns to vss
xllp  lp_a lp_b ind_q10 l={1.41n*tol_lp}
xlrta lp_a vss  ind_q10 l={29.63n*tol_ret}
xlrtb lp_b vss  ind_q10 l={29.63n*tol_ret}
.ends bit45
