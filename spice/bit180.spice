* ============================================================================
* bit180.spice  180-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

* Each inductor group takes a tolerance factor, 1 for the nominal part, and
* tol_cs scales every self-capacitance.
.subckt bit180 rfi rfo gh gl vss tol_hp=1 tol_lp=1 tol_ret=1 tol_cs=1
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit180_core

* high-pass shunt inductors
xlhpa hp_a vss  ind_q10 l=2.43n tol={tol_hp} cs={tol_cs}
xlhpb hp_b vss  ind_q10 l=2.43n tol={tol_hp} cs={tol_cs}

* low-pass series inductor in two halves, its one return at the tap
xllpa lp_a lp_m ind_q10 l=1.53n tol={tol_lp} cs={tol_cs}
xllpb lp_m lp_b ind_q10 l=1.53n tol={tol_lp} cs={tol_cs}
xlrt  lp_m vss  ind_q10 l=5.40n tol={tol_ret} cs={tol_cs}
.ends bit180
