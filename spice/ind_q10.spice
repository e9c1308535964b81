* ============================================================================
* ind_q10.spice  lumped inductor, Q of 10 at 2.4 GHz, self-resonant
* ============================================================================
* l is the part's low-frequency inductance. Its capacitance across the turns
* follows a line fitted by least squares to the kit's three spirals
* (sky130_fd_pr__ind_03_90, _05_125 and _05_220, ac between a and b, ct open,
* sub at ground: 1.521, 5.784 and 9.913 nH, self-resonant at 16.47, 6.51 and
* 3.53 GHz, so 61.4, 103.3 and 205.3 fF):
*   cself = 25.15 fF + 17.11 fF/nH * l
* which resonates at 18.0, 5.9 and 3.6 GHz on those values and at 5 GHz for
* 7.0 nH. The series resistance sets Q = Im(Z)/Re(Z) = 10 at 2.4 GHz with the
* capacitance in place.
* A part of more than 15.3 nH resonates below 2.4 GHz and has no Q there, so
* the model holds below that.
* tol scales the inductance and cs the capacitance, for tolerance cases; the
* resistance stays that of the nominal part.
* The resistance is written out in full, because ngspice failed on a .param
* inside this subcircuit once the bit decks passed it expressions.
.subckt ind_q10 a b l=1n tol=1 cs=1
lind a mid {l*tol}
rind mid b {(sqrt(100 + 4*(1.50796447372310e10*(25.15f + 17.11f*l/1n))*(1.50796447372310e10*l)
+ *(1 - (1.50796447372310e10*(25.15f + 17.11f*l/1n))*(1.50796447372310e10*l))) - 10)
+ /(2*(1.50796447372310e10*(25.15f + 17.11f*l/1n)))}
cind a b {(25.15f + 17.11f*l/1n)*cs}
.ends ind_q10
