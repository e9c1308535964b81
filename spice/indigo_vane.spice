* ============================================================================
* indigo_vane.spice  phase shifter macro, bits to gain stage
* ============================================================================
.include bit45.spice
.include bit180.spice
.include bit90.spice

* inductor tolerance: one common factor, one a group for each bit, and the
* self-capacitance of every inductor
.param ltol       = 1
.param lcs        = 1
.param ltol45_hp  = 1  ltol45_lp  = 1  ltol45_ret  = 1
.param ltol180_hp = 1  ltol180_lp = 1  ltol180_ret = 1
.param ltol90_hp  = 1  ltol90_lp  = 1  ltol90_ret  = 1

.subckt indigo_vane rfin rfout vdd vss bias_en amp_on d45 d180 d90

* phase bits, 45 180 90
xbit45  rfin n1   gh45  gl45  vss bit45
+ tol_hp={ltol*ltol45_hp} tol_lp={ltol*ltol45_lp} tol_ret={ltol*ltol45_ret} tol_cs={lcs}
xbit180 n1   n2   gh180 gl180 vss bit180
+ tol_hp={ltol*ltol180_hp} tol_lp={ltol*ltol180_lp} tol_ret={ltol*ltol180_ret} tol_cs={lcs}
xbit90  n2   n3   gh90  gl90  vss bit90
+ tol_hp={ltol*ltol90_hp} tol_lp={ltol*ltol90_lp} tol_ret={ltol*ltol90_ret} tol_cs={lcs}

* gain stage and its bias
xamp    n3   rfout vdd vss ib amp_on bias_en gain_stage
xbias   vdd  vss  bias_en ib bias_gen

* switch gate drivers
xdrv45  d45  gh45  gl45  vdd vss gate_drv
xdrv180 d180 gh180 gl180 vdd vss gate_drv
xdrv90  d90  gh90  gl90  vdd vss gate_drv
.ends indigo_vane
