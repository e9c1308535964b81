* ============================================================================
* bit90.spice  90-degree bit with its inductors
* ============================================================================
.include ind_q10.spice

* Each inductor group takes a tolerance factor, 1 for the nominal part, and
* tol_cs scales every self-capacitance.
.subckt bit90 rfi rfo gh gl vss tol_hp=1 tol_lp=1 tol_ret=1 tol_cs=1
xcore rfi rfo gh gl vss hp_a hp_b lp_a lp_b bit90_core

* high-pass shunt inductors
xlhpa hp_a vss  ind_q10 l=4.21n tol={tol_hp} cs={tol_cs}
xlhpb hp_b vss  ind_q10 l=4.21n tol={tol_hp} cs={tol_cs}

* low-pass series inductor in two halves, its one return at the tap
xllpa lp_a lp_m ind_q10 l=1.34n tol={tol_lp} cs={tol_cs}
xllpb lp_m lp_b ind_q10 l=1.34n tol={tol_lp} cs={tol_cs}
xlrt  lp_m vss  ind_q10 l=6.00n tol={tol_ret} cs={tol_cs}
.ends bit90
