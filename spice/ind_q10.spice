* ============================================================================
* ind_q10.spice  lumped inductor, Q of 10 at 2.4 GHz
* ============================================================================
.subckt ind_q10 a b l=1n
lind a mid {l}
rind mid b {2*3.14159265358979*2.4e9*l/10}
.ends ind_q10
