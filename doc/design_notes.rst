.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

=========================
indigo-vane design notes
=========================

Each note records a failure met while the macro was designed, with its cause and the fix. Figures
name the run that made them and whether they come from the schematic, an extracted layout or the
model.

1. Switch width scaling
=======================

The first bit optimisation scaled one characterised switch linearly with width and under-predicted
the loss of bit90 by 0.2 to 0.3 dB against the bits bench on the schematic. The kit's nfet_01v8 model
has fixed body resistors, which add a term in the square of the width. The switch is now
characterised at 100 and 300 um and fitted as Y = W (a + b W) (``benches/switch_char.sp``,
``indigo_vane/bits_switch.py``).

2. Switch model at zero drain-source voltage
============================================

A series switch sits at zero drain-source voltage, where the BSIM4 model picks drain and source from
the sign of a numerical residue of about 1e-17 V. The two choices differ by about 25 fF per 100 um on
and 3 to 9 fF per 100 um off, so two identical devices in parallel disagreed and an extra ``op``
line moved bit90 by 0.3 degrees. The characterisation now measures both modes (1 uV on the drain or
on the source). The optimiser holds the mean of the two modes inside 0.8 of every budget and bounds
the worst combination with a lighter weight, and the transistor results land between the two. The
bit phase rows keep less margin at the hot corners for this reason (bit45 reads 0.96 degrees
against 1.0 at ff_hot on the schematic).

3. Loss and match of bit180 at tt
=================================

bit180 misses two of its own budget rows at tt on the schematic (``signoff sim
signoff/indigo_vane.toml bits --corner tt``): the set-state loss is 2.527 dB against 2.5 dB and the
worst return loss is -19.02 dB against -20 dB. Its PI arms with Q = 10 inductors trade one against
the other. The attempts made while the bit was designed gave:

- switches of 90 um with 2 dB of return-loss margin gave 2.75 dB loss, -19.4 dB and 0.31 dB imbalance
- an optimisation at tt alone reached -19.7 dB at 2.7 dB loss
- switches of 150 um gave 2.1 dB loss at -18.7 dB
- with lossless inductors the low-pass arm still reaches only about -23 dB at the band edge
- a longer search (population 15, 250 iterations) returned the same point

The locked rows of the macro hold with margin (RMS phase error 0.99 degrees and S11 -17.1 dB at tt),
so both rows stay open in ``signoff/pending`` with these figures.

4. Bits bench run time
======================

A single S-parameter analysis with 12 ports (both states of the three bits at once) ran for over
10 minutes and was stopped. The bench now places the three bits in one circuit with 6 ports and
runs the two states one after the other, which takes about 3 s.

5. Gate resistors at the fast corners
=====================================

The gate resistors were first sized at 52 times the gate reactance at tt. res_high_po is lowest at
ff_cold, where the ratio fell to 45, under the fifty times that the switches need to keep their
gate loading small. The ratio at tt is now 58, which holds 50.7 at ff_cold and 54.1 at ff_hot
(computed from the switch characterisation of each corner).

6. Bias current against supply
==============================

The first beta multiplier moved its current by about 40 percent between 1.62 and 1.98 V, because
the nfet drain voltages followed the supply. Cascodes M14 and M15 in ``bias_gen`` now hold the nfet
drains near 0.2 V, and the current moves by about 5 percent.

7. Wake-up at ss_cold
=====================

An early wake-up run at ss_cold gave 584 ns against the 500 ns limit. The sequencer raised amp_on
265 ns after en as planned, but S21 then took about 320 ns to settle into 0.5 dB and 2 degrees,
against 100 ns in the wake-up budget. The gain stage was revised afterwards (mute now opens the follower
drain, and each bias RC was sized to about 19 ns or less), and the bench on the revised stage gives
325 ns at ss_cold (``signoff sim signoff/indigo_vane.toml wakeup --corner ss_cold``, schematic).
Note that the CS gate bias seen as a whole, with current injected into ib, settles with an
equivalent time constant of about 58 ns at tt and 75 ns at ss_cold. The wake-up row holds, but the
20 ns that each bias RC is held to is not met by the branch as a whole, and the item stays on the
open list.

8. Reset test of the sequencer
==============================

A reset that is already low at time zero gives behavioural flops no edge, so they stayed unknown in
Icarus. The reset test now asserts reset just after time zero, as a chip reset would arrive.

9. Warnings read as figures
===========================

signoff reads ``name = number`` lines from a post script's standard error as well, and a numpy
warning that echoed a source line was taken as a figure. The wake-up script now turns floating-point
warnings into failures.


10. Gain stage headroom at the crossings
========================================

The beta multiplier holds gm near 1/R, so the stage current goes as 1/R^2 and the drop across RD
as 1/R. At low poly and 1.62 V the drop and the overdrives rise about 1.22 times, and M1 or M2
left saturation before the stage's own P1dB at three crossings of ``signoff/crossings.toml``. Three
changes did not close them: a replica cascode reference so that the Vds of M1 tracks its Vdsat, the
cascode at the current density of M1, and RD cut from about 300 to 180 ohm with the CS current
raised from 2.9 to 4.1 mA (ss_hot went from 0.035 to 0.062 V). Active power was then 14.0 mW at tt,
so the current could not grow further.

A pfet source into the cascode drain was tried next. It loads the high-impedance node, and after Rf
and RD were retuned the stage S11 at ss_hot stayed between -12.6 and -14.9 dB against -15 dB. The
fix takes part of the M1 current into the cascode source instead. M9 (224/0.35 um) feeds node x
from vdd, mirrored 1 to 28 from diode M8, whose current comes from M7 (half of M5) under cascode
M10 at vcas. R17 and C7 keep the diode noise and the x swing off the M9 gate. M1 keeps its current
and gm, while RD and M2 carry about two thirds of it. Without M10 the drain of M7 followed the
supply, the bled fraction rose from 0.33 at ss_hot_plow to 0.39 at tt, and the macro's input P1dB
at tt fell to -7.90 dBm. With M10 the fraction stays between 0.28 and 0.36 over the corners and
crossings.

The lower M2 current lowers the pole at x and raises the input resistance at ss_hot. M2 is now
225 um wide, Rf 271 ohm, and C1 9.8 pF (the CS gate bias estimate becomes 19 ns). Rc grew from 5.5
to 6.6 um long, which raises vcas and the Vds of M1 for ss_cold_plow. The table gives
headroom_min_v before and after, from the schematic
(``signoff sim signoff/crossings.toml headroom --corner CORNER`` and
``signoff sim signoff/indigo_vane.toml headroom --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (V)
     - After (V)
   * - ss_hot_plow
     - -0.077
     - 0.071
   * - ff_hot_vlow
     - -0.056
     - 0.115
   * - ss_cold_plow
     - 0.036
     - 0.070
   * - ss_cold
     - 0.058
     - 0.089
   * - ss_hot
     - 0.062
     - 0.147

The stability, startup and states rows hold at the five corners. Stage S11 is -15.44 dB at ss_hot
and -15.42 dB at ff_cold (-15.41 and -15.42 dB before), the least stage S21 is 2.82 dB at ff_hot
(2.27 dB before), active power is 13.85 mW at tt and wake-up is 325 ns at ss_cold. Because M2 now
carries only its share of the current, it cuts off at a lower signal current. The stage's own
input P1dB moves from -11.6 to -12.3 dBm at tt, and the macro's from -6.87 to -7.70 dBm
(``signoff sim signoff/indigo_vane.toml p1db --corner tt``). The noise figure at tt spans 11.27 to
11.66 dB over the band (11.24 to 11.62 dB before). All figures come from the schematic.

11. Crossings of the corner ranges
==================================

The states, bits and startup benches were run once outside CI at the three crossings of
``signoff/crossings.toml`` (``signoff sim signoff/crossings.toml BENCH --corner CORNER``, schematic).
Every row of the macro holds there. One bit budget is missed by a small amount: bit45's step error
is 1.02 degrees at ff_hot_vlow against its 1.0 degree budget, and it stays on the open list. The
table gives the main figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_plow
     - ff_hot_vlow
     - ss_cold_plow
   * - RMS phase error (deg)
     - 1.08
     - 1.93
     - 0.89
   * - Amplitude variation (dB)
     - 0.60
     - 0.54
     - 0.39
   * - Worst S11 / S22 (dB)
     - -13.5 / -16.2
     - -15.2 / -17.1
     - -13.3 / -14.0
   * - Least S21 (dB)
     - -3.07
     - -4.63
     - -1.04
   * - Worst bit return loss (dB)
     - -16.9
     - -18.1
     - -18.0
   * - Worst bit step error, 45 / 180 / 90 (deg)
     - 0.73 / 1.67 / 0.51
     - 1.02 / 1.75 / 1.03
     - 0.31 / 1.69 / 0.54
   * - Start-up ratio, settling (ns)
     - 0.99998, 75
     - 0.99999, 52
     - 1.00000, 47

12. Input P1dB stretch goal
===========================

The macro's input P1dB misses the -5 dBm stretch goal at four of five corners (-7.70 dBm at tt,
-9.00 dBm at ss_cold, -4.11 dBm at ff_hot, from ``signoff run signoff/indigo_vane.toml`` on the
schematic). The gain stage's own P1dB is about -12.3 dBm at tt, and the bits lose about 5 dB ahead
of it, so the stage sets the figure. The bleed of section 10 moved it 0.8 dB lower, because the
cascode now carries only part of the CS current. No attempt has been made on this goal beyond the
follower current of at least 2.8 mA at every corner. It stays on the open list, and since it is a
stretch goal it gates nothing.

13. Switch mode set by the source's DC level
============================================

Section 2 treated the two BSIM4 modes of a switch at zero Vds as a numerical spread and held only
their mean to the budgets. That is not enough, because the two modes are an ambiguity of the
model, and a bench must bound both. A DC level of +1 uV or -1 uV at the macro's input flows through
the on arms and the shunt inductors and sets the sign at most switches, so the result no longer
rests on the sign of a 1e-17 V residue. The level is a device of the bench, not a property of the
user's source: a real switch is symmetric, and in the high-pass states no DC passes bit45 at all.
Section 23 checks the bound against modes forced between the bits. The states bench now runs
every word at both signs and prints the drain-source voltage of each switch (``run.log``, lines
``switch vds``). Most switches change sign with the source, but where bit45 is in its high-pass
state no DC passes it, and the switches of bit180 and bit90 then sit at residues of 1e-24 V and
below (1e-58 V at the least, word 0 at tt on the centred cores of section 23). The bits bench runs
each bit with its two ports at +1 uV and -1 uV in all four pairings, which gives both modes of the
input and the output switch in every combination. Both benches report the worse case.

The table gives the states bench's RMS phase error at each sign, from ``signoff sim
signoff/indigo_vane.toml states --corner CORNER`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - +1 uV (deg)
     - -1 uV (deg)
     - Before, residue sign (deg)
   * - tt
     - 0.76
     - 1.37
     - 0.93
   * - ss_cold
     - 1.71
     - 1.41
     -
   * - ss_hot
     - 2.66
     - 1.83
     - 2.34
   * - ff_cold
     - 1.17
     - 1.02
     -
   * - ff_hot
     - 2.03
     - 1.90
     -

The peak error at ss_hot is 5.14 degrees at +1 uV against 2.74 degrees at -1 uV. The bit budgets
hold in every pairing at the five corners, except the two bit180 rows at tt that section 3
already lists. bit45's step error at ff, 1.62 V, 105 C with low passives had read 1.02 degrees
with residue modes, because the two states of the bit could sit in different modes. With the
modes set by the ports it reads 0.34 degrees in the worst pairing (``signoff sim
signoff/crossings.toml bits --corner ff_hot_vlow``), and that open item is closed.

The bit optimiser had bounded the modes by the sum of single-switch deviations and held only the
mean to its margin. It now evaluates the four pairings of the port signs and holds the worst
pairing to the margin with the full weight. On the drawn values this model gives 0.37, 1.82 and
0.75 degrees for the worst step errors of bit45, bit180 and bit90 (ff_hot, ff_cold and ff_hot),
against 0.37, 1.81 and 0.73 degrees from the bits bench. A fresh search with the new cost moves
bit45 to wider switches and a larger high-pass capacitor, trading phase margin for return loss
margin. The drawn values were kept, because they hold every bit budget in every pairing and the
cores are laid out from them.

14. ready ahead of the output
=============================

The first sequencer raised ready one clock after amp_on. At that edge S21 was still 21.7 dB below
its settled value at tt and 74.8 dB at ss_cold, and ready stayed high while a word change blanked
the output for 30 to 47 ns as gh and gl swapped. ready now waits six gated cycles (120 ns) after
unmute or after the switches take a new word, and falls one cycle before the switches move, which
is the edge where the agreed word first differs from the applied one. A repeated word leaves it
high. With the clock stopped, every output holds, so a system can stop the 50 MHz clock (whose 48th
harmonic is 2.400 GHz) once ready is high. The self-checking bench covers the stop and the restart.

The wake-up bench releases en twice: 0.5 ns after a clock edge, so that the clock gate waits almost
a whole period, and about 1.2 ns before one. The table gives the worse release at each corner,
from ``signoff sim signoff/indigo_vane.toml wakeup --corner CORNER`` on the schematic, before the
gain stage repairs of sections 16 to 18.

.. list-table::
   :header-rows: 1

   * - Corner
     - en to settled (ns)
     - en to ready (ns)
     - ready after settled (ns)
     - Switching time (ns)
   * - tt
     - 313.6
     - 399.9
     - 86.3
     - 30.8
   * - ss_cold
     - 339.4
     - 399.9
     - 60.5
     - 47.4
   * - ss_hot
     - 344.0
     - 399.9
     - 55.9
     - 48.3
   * - ff_cold
     - 300.7
     - 399.9
     - 99.2
     - 19.9
   * - ff_hot
     - 305.7
     - 399.9
     - 94.2
     - 25.8

The row on the time from settled to ready is written as ready after settled, at least 0, because
signoff fails a figure that meets a lone maximum only by being negative.

15. Bit cores on the extracted layout
=====================================

The three cores are drawn by ``layout/cores.tcl`` (``make layout``) from the kit's Magic generators and
signed off in ``signoff/bit45_core.toml``, ``bit180_core.toml`` and ``bit90_core.toml``. Every bench
of ``signoff/indigo_vane.toml`` and ``signoff/crossings.toml`` simulates their capacitance-only
extraction, and the schematics lost their estimated wire loads. ``doc/bit*_core.png`` show the cores
(``make layout-png``).

On the first drawn cores the macro's RMS phase error at ss_hot rose from 2.66 to 5.16 degrees at the
worse source sign, over the 5 degree limit, and bit180's own step error to 2.65 degrees. Two causes
were separated by editing the extracted netlists:

- Magic's sky130A extraction counts the metal4-to-metal3 overlap (84 aF/um2) across the whole top
  plate of each MIM, although the capm between them carries the top plate's potential. This adds
  about 4 percent to every MIM (56 of the 65 fF between hp_a and hp_b of bit180).
- The switches' drain and source columns couple the common node to the arm node by 25 fF (bit180,
  24 fingers) to 40 fF (bit45, 38 fingers), and the routes to the inductor terminals add load.

The signed-off netlist is Magic's as it comes, so the design was trimmed to it. The error of the
macro sits in the states that set bit180 and grows towards 2.5 GHz, where bit180 sees bit45 and bit90
rather than 50 ohm. The table gives the MIM sides of bit180 that were tried, with the worst RMS phase
error of the macro and the worst step error of bit180 alone (``signoff sim signoff/indigo_vane.toml
states bits`` at the five corners, extracted cores, before the gain stage repairs unless marked).

.. list-table::
   :header-rows: 1

   * - High-pass / low-pass side (um)
     - Macro RMS, worst corner (deg)
     - bit180 step, worst corner (deg)
   * - 18.71 / 25.14 (model optimum)
     - 5.16 (ss_hot)
     - 2.65 (ss_hot)
   * - 18.53 / 24.90
     - 4.62 (ss_hot)
     - 2.07 (ff_cold)
   * - 18.35 / 24.65
     - 4.07 (ss_hot)
     - 2.10 (ff_cold)
   * - 18.16 / 24.40
     - 3.59 (ss_hot), 3.80 with the repaired gain stage
     - 2.04 (ff_cold)
   * - 18.16 / 24.28, repaired gain stage
     - 3.36 (ss_hot)
     - 2.55 (ff_cold)
   * - 18.16 / 24.90
     - 5.54 (ss_hot)
     - 3.61 (ss_hot)
   * - 18.35 / 24.40
     - 3.12 (ss_hot)
     - 3.16 (ff_cold)
   * - 18.16 / 24.15
     - 2.66 (ss_hot)
     - 3.09 (ff_cold)

A bit180 trimmed for its own step in 50 ohm leaves the macro near its limit, and one trimmed for the
macro alone misses the bit budget by up to 2 degrees. The cores keep 18.16 / 24.40 um, about 6
percent less capacitance than the model optimum. The macro holds with 1.2 degrees of margin and the
bit180_phase row misses by 0.04 degrees at ff_cold, where it stays on the open list.

bit45's return loss misses its budgets on the extracted core (-15.46 dB at ss_hot against -16 dB,
-17.52 dB at tt against -20 dB), mostly from the switches' drain-source wiring. Without that
coupling its return loss at tt is -18.7 dB, and without any wiring -20.6 dB. Three trims of its MIMs
were tried: high-pass 20.80 and low-pass 9.50 um gave -15.62 dB at ss_hot, and low-pass 9.20 um gave
-15.88 dB but a step error of 0.95 degrees at ss_cold against 1.0. The drawn values (21.23 and 9.69
um) were kept and both rows stay open.

At the three crossings of ``signoff/crossings.toml`` the macro holds on the extracted cores (``signoff
sim signoff/crossings.toml states bits``, run once outside CI): RMS phase error 1.72, 2.56 and 1.54
degrees at ss_hot_plow, ff_hot_vlow and ss_cold_plow, S11 at worst -11.8 dB, S21 at least -4.16 dB.
bit45's return loss reads -14.5 dB at ss_hot_plow there, and the bit step errors hold their budgets.

The extracted fingers simulate as separate 5 um devices and lose about 0.2 dB less than the
schematic's one device of W and nf, so bit180's set-state loss at tt now holds (2.27 dB against 2.5).
Each analog configuration carries one row on its core alone (``benches/core*.sp``: the bit, its
driver and 50 ohm ports, both states at both signs of the source's DC level). bit90's row is its
step error. bit45 and bit180 miss their step budgets in that bench, so their rows are the
state-to-state imbalance of the same bench, and their step errors are judged by bit45_phase and
bit180_phase in ``signoff/indigo_vane.toml``.

16. Power-down entry
====================

When en fell, nothing discharged ib, vb, g1, vcas or gsk. At ff_hot the supply averaged 133 uA from
0.1 to 1.0 us after the edge and 44 uA from 1.0 to 2.0 us, while the old bench read 0.04 uA from the
en-low operating point. gain_stage now takes en and makes its own complement (M14, M15), which drives
nfets M16 to M19 that pull g1, vb, vcas and gsk to vss, and bias_gen pulls ib to vss with M16. amp_on
is not used for this, because it is low during the wake-up wait and in mute, when the bias must stay
up. The powerdown bench starts from the active operating point, drops en at 200 ns with a 200 ps edge
through 100 ohm and amp_on 40 ns later, and averages the supply current from 1.0 to 2.0 us after the
edge. It reads 0.077 uA at ff_hot (0.083 uA from 0.1 to 1.0 us), from ``signoff sim
signoff/indigo_vane.toml powerdown --corner ff_hot`` on the schematic gain stage.

17. Settled bias and headroom
=============================

Read on g1 and vb, the stage's bias took 239 ns to settle at tt. The reference current must first
charge C1 (9.8 pF) and C2 with its Miller factor of about 11, and then settles with (C1 + C2 (1 + A))
(R7 + 1/gm5), about 58 ns. A switch across R7 while muted gave 200 ns at tt, ib and its diode twice
as large 147 ns, three times as large 122 ns at tt and 168 ns at ss_cold, and three times with the
switch 157 ns at ss_cold. ib is now eight times the reference (bias_gen M5 960/1, 440 uA at tt), M5
and M13 of the stage are 32 um, and M20 (40 um) shorts R7 while amp_on is low. g1 and vb settle
within 136 ns at ss_cold (``startup`` bench), and active power is 14.32 mW at tt.

The headroom and p1db benches had read each level after 30 ns. They now run 300 ns a level, and the
headroom figure includes the bleed devices M7 to M10. Settled, ss_hot_plow fell to -0.086 V, set by
M10 under vcas and by M2 at the stage's P1dB. M10's gate was moved to vb (M7 then left saturation),
then to a tap at half of Rc (0.029 V at ss_hot_plow), then to a tap at 0.4 of Rc with a 6 um M7
(0.068 V there, but 0.020 V at ss_cold_plow). M7 is now back at 4 um with M9 at 336 um, which lowers
the M8 diode drop, and the least headroom over the five corners and three crossings is 0.066 V at
ss_hot_plow (``signoff sim signoff/crossings.toml headroom``, schematic gain stage).

18. MIM bottom plates and the stage match
=========================================

The kit's MIM model has no bottom plate. With 12.4 aF/um2 and 41 aF/um of edge, C1 to C4 of the gain
stage add 14 to 72 fF (Cb1 to Cb4 in the schematic, with the arithmetic beside each), and the stage's
S11 fell from -21.7 to -18.5 dB at tt and from -15.4 to -13.2 dB at ss_hot. The input resistance of
the stage spreads from about 70 ohm at ss_hot to 39 ohm at ff_cold, mostly through gm RD, and the
plates add about -12 ohm of reactance at g1. Four retunes were tried on a scratch S-parameter deck:

- C1 of 70 to 100 um and C2 of 20 to 52 um, plates flipped: -13.4 / -14.9 dB at ss_hot / ff_cold
- Rf of 2.6 to 4.1 um: ss_hot and ff_cold move in opposite directions, best -14.3 / -14.4 dB, with a
  stage S21 of only 4.1 dB at tt
- M2 of 150 to 400 um, capacitance added at x or d, a 1.41 um port shunt, R7 at 2 kohm: the spread
  stays or grows
- feedback from the follower source: -8.3 dB at ss_hot

The values were kept (C1 70, C2 36, Rf 3.5 um), so bit90's optimised load barely moves, and
stage_s11 and stage_s11_typical stay open. The macro's S11 row holds at every corner. R7 stays at 761
ohm, because with C1 and the Miller-multiplied C2 it sets the bias time constant. Mute now holds
1.59 dB of margin at ff_hot_vlow. The unmute spike on rfout was not examined again.

19. Run time of the compression bench
=====================================

With 300 ns a level, 16 levels and an 8 ps step limit, the p1db bench on the extracted cores had not
finished after the 30 minutes that signoff allows a run, at every corner of one whole ``signoff
run`` while a second run shared the machine. The bench now runs the two linear levels (-30 and -20
dBm) for 100 ns, where the bias does not move, and eleven levels from -12 to +4 dBm for 250 ns
each, past five time constants of the settled bias (37 ns at tt and 46 ns at ss_cold), with a 10 ps
step limit. The five corners took 17.7 minutes on five cores and give -7.83 dBm at tt, -9.00 dBm at ss_cold
and -4.70 dBm at ff_hot with the extracted cores (``signoff sim signoff/indigo_vane.toml p1db``), so
the stretch goal of section 12 is still missed at four of five corners.

Those five runs were the two longest of a whole sign-off with the wake-up bench, so CI took 43
minutes. The step limit is now 20 ps (20 points a period at 2.4 GHz). ``signoff sim
signoff/indigo_vane.toml p1db --out build/so_p20 -j 4`` took about 10 minutes a corner against 17,
and moved the figures by at most 0.04 dB, as the table shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB, 10 ps (dBm)
     - Input P1dB, 20 ps (dBm)
   * - tt
     - -7.83
     - -7.83
   * - ss_cold
     - -9.00
     - -9.00
   * - ss_hot
     - -7.46
     - -7.45
   * - ff_cold
     - -8.04
     - -8.08
   * - ff_hot
     - -4.70
     - -4.71

The same limit on the wake-up bench gave the same times within 0.01 ns, but only the cold corners
ran faster. At tt and ss_hot the simulator's own error control keeps the step near 10 ps, and the
runs took 22 minutes, so the wake-up bench keeps its 10 ps limit.

20. Cascade model and bit order
===============================

The Python model (``indigo_vane/model.py``) cascades the bits and the gain stage from their own
S-parameters. Each two-port is converted to its ABCD matrix at 50 ohm, the matrices of the eight
states are multiplied in the macro's order (bit45, bit180, bit90, gain stage), and the product is
converted back. The figures are those of the states bench, taken by the same code. The model also
ranks the 48 arrangements of the bits (six orders, each bit either way round) by RMS phase error,
with amplitude variation deciding between errors that agree to 0.001 degree. A flipped bit has its
ports swapped.

The order bench (``signoff sim signoff/indigo_vane.toml order``, or ``make order``) is a command
bench that runs two ngspice decks at the corner it is given. The first holds each bit alone with its
driver between 50 ohm ports, in both states, with its DC level of +1 uV or -1 uV fed at the input
port and the output port at 0 V, then fed at the output port for the flipped arrangements. The same
deck holds the gain stage alone with its bias_gen. The second deck is the macro's eight words at a
source DC level of +1 uV and -1 uV, as in the states bench. In the macro every switch changes sign
with the source, so the model is compared with the transistors at each sign on its own, with every
bit in the mode of that sign. agree_deg is the larger over the two signs of the difference in RMS
phase error between model and transistors. rms_modes_worst_deg is the model's worst RMS phase error
over the eight combinations of the three bits' modes, and the project row model_rms_modes holds it
to the specification's 5 degrees. The ranking goes to ``ranking.csv`` in the run folder.

The first bench fed every bit with both ports at the same DC level, as the bits bench does. At tt
the model then read 0.976 and 0.967 degrees at the two signs against 0.740 and 1.269 degrees on the
transistors, an agreement of 0.30 degrees. The ``switch vds`` lines of the two decks showed the
cause. In the macro the DC level flows from the input of each bit to its output, so the output
switch of an on low-pass arm sits at the opposite sign to its input switch, while with both ports at
one level the two switches take the same sign. With the DC level fed at the input alone, every
switch of bit45 takes the sign that it has in the macro, and the agreement at tt became 0.015
degrees. The signs of the switches further down the macro rest on residues of 1e-24 V and below,
which the bits alone do not reproduce. The remaining difference was not traced further.

The table gives the figures at the five corners, from ``signoff sim signoff/indigo_vane.toml order
--corner CORNER``. They come from the model and from the transistors with the three bit cores as
extracted (capacitance only) and the gain stage, bias generator and drivers as schematics. The RMS
phase errors are at the worse source sign.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model RMS (deg)
     - Transistors RMS (deg)
     - agree_deg
     - Worst over modes (deg)
     - Model amplitude variation (dB)
     - Rank of 45-180-90
   * - tt
     - 1.254
     - 1.269
     - 0.015
     - 1.254
     - 0.387
     - 12
   * - ss_cold
     - 2.169
     - 2.188
     - 0.019
     - 2.169
     - 0.661
     - 31
   * - ss_hot
     - 3.804
     - 3.801
     - 0.043
     - 3.804
     - 0.851
     - 22
   * - ff_cold
     - 1.272
     - 1.267
     - 0.015
     - 1.272
     - 0.398
     - 4
   * - ff_hot
     - 2.168
     - 2.202
     - 0.034
     - 2.168
     - 0.421
     - 29

The model's worst S11 and S22 agree with the transistors within 0.02 dB, and its least S21 within
0.005 dB, at every corner. The bench takes 40 to 50 s a corner (42 s at tt, 49 s at ss_hot), most
of it the two loads of the kit's models.

The order of the bits, rather than their flips, sets the ranking. The cores are symmetric end to
end, so a flip moves the RMS phase error by less than 0.01 degree. The best arrangement changes
with the corner, and the order of the specification comes first only at ff_cold, with bit90 turned
round. The table gives the best arrangement of each run and its RMS phase error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Best arrangement
     - RMS (deg)
     - 45-180-90 (deg)
   * - tt
     - 90-45-180, flips f-f
     - 1.222
     - 1.254
   * - ss_cold
     - 180-45-90, flips --f
     - 1.512
     - 2.169
   * - ss_hot
     - 180-90-45, flips --f
     - 1.950
     - 3.804
   * - ff_cold
     - 45-180-90, flips --f
     - 1.267
     - 1.272
   * - ff_hot
     - 90-45-180, flips fff
     - 1.673
     - 2.168

Over the five corners the order 180-90-45 would keep the RMS phase error under 2.50 degrees, against
3.80 degrees for the order of the specification. The error at ss_hot sits in the states that set
bit180 (section 15), and in that order bit180 faces the 50 ohm source. The bits keep the
specification's order.

The planted fault ``bit180_inductor_digits`` enters bit180's low-pass series inductor as 3.72 nH in
place of 3.27 nH. bit180's step grows from about 178.5 to 186 degrees at tt. The table gives the
model's worst RMS phase error over the modes with the fault, from the order runs of ``signoff run
signoff/indigo_vane.toml --only faults -j 2`` on the patched copy. model_rms_modes fails at every
corner, while the model still agrees with the transistors within 0.03 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without the fault (deg)
     - With the fault (deg)
   * - tt
     - 1.254
     - 6.866
   * - ss_cold
     - 2.169
     - 9.633
   * - ss_hot
     - 3.804
     - 11.463
   * - ff_cold
     - 1.272
     - 5.080
   * - ff_hot
     - 2.168
     - 6.517

The whole ``signoff run signoff/indigo_vane.toml`` of a CI run on commit e3c29c9 caught the fault
with the same figures (11.463 degrees at ss_hot, 5.080 at ff_cold), and its faults check passed
three of three. The ff_cold figure is only 0.08 degree over the limit, so a smaller slip in bit180
would pass at that corner and still fail at the other four.

21. Sequencer through the OpenROAD flow and in the power benches
================================================================

The sequencer is taken through the stock OpenROAD-flow-scripts flow on sky130hd by ``flow/run.sh``,
which runs it in build/flow (``make flow``) or afresh in the flow bench's own folder. Its
constraints clock it at 50 MHz with a 5 percent derate, early and late. phase comes from registers
of the system on the same clock, so it carries an input delay of 6 ns (0 ns for hold), and the
outputs carry 4 ns (0 ns for hold) and 15 fF, the gate drivers' and enables' inputs with their wire.
en and rst_n are asynchronous, so they keep a 20 ns bound and no hold check. The table gives the
flow's settings.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - SYNTH_HDL_FRONTEND
     - slang
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES, FAST_LIB_FILES
     - ss_100C_1v60, ff_n40C_1v95 of sky130_fd_sc_hd
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns, 0.1 ns
   * - DIE_AREA, CORE_AREA
     - 60 x 60 um, 49.2 x 49.0 um
   * - PLACE_DENSITY
     - 0.5
   * - MAX_REPAIR_ANTENNAS_ITER_DRT
     - 5
   * - NUM_CORES
     - 2

Of the flow settings that the sign-off tool's notes on closing give, the two corners with their
Liberty files and a hold margin are used. Its port budgets at the mean clock arrival are not, because
the flow bench takes the flow's own slack and the block is not timed again by signoff. A hook after
the final report (``flow/corner_slack.tcl``) writes the worst slack of every path group at each
corner, and ``indigo_vane/flow_report.py`` takes the worse corner of each, and adds the detailed
router's DRC violations to the nets that fail the last antenna check. The table gives the figures of
``signoff sim signoff/indigo_vane.toml flow --out build/so_flow``, which took 70 to 85 s in two
runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Row
   * - Worst setup slack (ns)
     - 11.617
     - 13.144
     - at least 0
   * - Worst hold slack (ns)
     - 0.641
     - 0.161
     - at least 0
   * - Route violations
     - 0
     -
     - 0

The routed block holds 117 logic cells, 30 taps and 191 fills, in 1433 um2 of cells. Among the
logic cells are 26 flops, the clock gate, three clock buffers and a dummy clock load, a buffer at
every port but clk, and two hold delay cells on each phase bit, which the fast corner needs with a
hold input delay of 0 ns. The clock port reaches only the clock gate, and the tree is built behind
it.

``indigo_vane/gate_netlist.py`` writes the routed netlist (6_final.v) as the subcircuit wake_seq,
with ports clk rst_n en ph2 ph1 ph0 bias_en amp_on d45 d180 d90 ready vdd vss, every cell's VPWR and
VPB on vdd and VGND and VNB on vss, and an include of the kit's transistor-level cell netlists
(sky130_fd_sc_hd). It is listed as a cell of the models configuration with its netlist, so the
power and powerdown benches simulate the kit's cells without the routed wires. Both benches drive
clk at 50 MHz through 50 ohm with 200 ps edges, and rst_n, en and the word through 50 ohm with 200 ps
edges, and the sequencer drives bias_en, amp_on and the three word lines of the macro and 15 fF on
ready. The sequencer has a supply of its own, and each figure is the sum of both supplies. The table
gives the figures of ``signoff sim signoff/indigo_vane.toml power --corner tt --out build/so_power``
and ``signoff sim signoff/indigo_vane.toml powerdown --corner ff_hot --out build/so_powerdown``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Macro
     - Sequencer
     - Total
     - Limit
     - Run time
   * - Active power, 600 to 800 ns, word 0
     - tt
     - 14.32 mW
     - 0.053 mW
     - 14.38 mW
     - 15 mW
     - 4.9 min
   * - Power-down current, 1.0 to 2.0 us after en falls, word 5
     - ff_hot
     - 0.089 uA
     - 0.60 uA
     - 0.69 uA
     - 10 uA
     - 3.6 min

In the power bench en rises at 100.5 ns, bias_en follows at 126 ns, amp_on at 366 ns and ready at
486 ns (385 ns after en), and the macro's current settles at 7.96 mA within about 50 ns of unmute. The
sequencer draws a spike of about 1.8 mA at every rising clock edge once the gate opens. In the
powerdown bench en falls at 600.5 ns with the clock running, bias_en, amp_on and ready fall within
1 ns, and the macro's current falls to about 0.1 uA within 200 ns. The sequencer still shows a
spike at every clock edge, where only the clock gate sees the clock, and reads 0.54 to 0.72 uA over
single periods. A rerun of
the powerdown deck outside signoff with a 0.2 ns step limit in place of 2 ns read 0.57 uA for the
sequencer and the same 0.089 uA for the macro, and took 9.2 minutes, so the bench's figure is about
6 percent high.

The self-checking testbench and the reset test also run on the routed netlist (6_final.v) with the
kit's functional cell models in Icarus, as the command bench seq_routed (``bash tests/seq/run.sh
routed``). Its 1394 checks pass and no output is unknown after reset (``signoff sim
signoff/indigo_vane.toml seq_routed --out build/so_seqr``), so the word mapping of the netlist that
the power benches simulate is covered by the same checks as the RTL. The project rows
logic_routed_bench and logic_routed_reset hold both figures at 0.

The first power bench averaged from 500 to 700 ns, which began only 14 ns after ready. The window
now starts at 600 ns, and a ready later than 580 ns voids the run. No failure of the sequencer's
logic or of the macro was met with the gate-level netlist. The wake-up bench keeps the sequencer in
d_cosim.

22. Inductor tolerance
======================

The inductors of the bits are lumped parts outside the drawn cores, so no corner moves them.
Inductors made together track to about 3 percent in common and about 1 percent from one group to
another. Each bit takes a factor for its high-pass shunt pair (tol_hp), its low-pass series inductor
(tol_lp) and its low-pass return pair (tol_ret), and ``spice/indigo_vane.spice`` sets them from a
common factor ltol and one factor a group, ltol45_hp to ltol90_ret.

The tolerance bench (``indigo_vane/tolerance.py`` with ``benches/tolerance.sp``, or ``make
tolerance``) is a command bench. Every case runs the eight words with the source's DC level at +1 uV
and at -1 uV, and takes the states bench's figures at the worse sign. The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Factors
     - Netlists
   * - nominal
     - every factor 1
     - both
   * - common_up, common_down
     - ltol 1.03 or 0.97
     - both
   * - ltol45_hp_up to ltol90_ret_down (18 cases)
     - one group 1.01 or 0.99
     - Magic's
   * - combination
     - every group at the 1 percent step that gave the higher RMS phase error alone
     - both
   * - mirror
     - every group at the other step
     - both

The second netlist is Magic's with the metal4-over-metal3 capacitance that the extraction counts
across each MIM top plate taken off (section 15). For a top plate of w by l um it is 0.08403 (w -
0.4)(l - 0.4) + 0.0908 ((w - 0.4) + (l - 0.4)) fF, which an extraction of the kit's cap_mim_m3_1
alone gives for a square (52.8 fF on 24.4 um). The bench writes this netlist from the one that
signoff gives at every run, taking the count off the wiring capacitor between the two plate nets
of every MIM in the three cores. It fails if a MIM has no such capacitor, if a capacitor would go
below zero, or if the cores hold no MIM. On the present cores it takes 178.8 fF off bit45 (six
MIMs), 165.0 fF off bit180 and 128.1 fF off bit90 (four each).

The first version reset the circuit before every word, as the states bench does. A reset reloads
the whole netlist with the kit's models, and ngspice kept every plot, so at ss_hot the process grew
to 8 GB and took 10.8 minutes. The words and the source's level are now set by alter, each case's
factors by alterparam and a single reset, and the plots are destroyed after each wrdata. Every one
of the 448 S-parameter files at ss_hot stayed the same, bit for bit, and the nominal case on
Magic's netlist writes the same files as the states bench (``signoff sim signoff/indigo_vane.toml
states --corner CORNER``) at tt, ss_cold, ss_hot and ff_cold, and files that differ by at most 1 in
the eleventh digit at ff_hot. Magic's netlist runs in two decks, because the combination is picked
from its own single-group cases, and the second netlist in one.

The table gives the figures of ``make tolerance CORNER=CORNER`` (``signoff sim
signoff/indigo_vane.toml tolerance --corner CORNER``) at the five corners. They come from the
extracted cores (capacitance only) with the gain stage, bias generator and drivers from their
schematics. Each worst figure names the case that set it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Nominal RMS (deg)
     - Worst RMS (deg)
     - Amplitude variation (dB)
     - S11 (dB)
     - S22 (dB)
     - S21 (dB)
   * - tt
     - Magic's
     - 1.27
     - 2.68 (combination)
     - 0.43 (common_up)
     - -12.90 (common_up)
     - -16.62 (common_up)
     - -0.46 (common_down)
   * - tt
     - without the count
     - 1.27
     - 2.69 (combination)
     - 0.39 (combination)
     - -13.00 (common_up)
     - -16.63 (common_up)
     - -0.45 (common_down)
   * - ss_cold
     - Magic's
     - 2.19
     - 3.62 (combination)
     - 0.73 (common_up)
     - -11.42 (common_up)
     - -17.20 (common_up)
     - 0.34 (common_up)
   * - ss_cold
     - without the count
     - 1.35
     - 2.80 (combination)
     - 0.65 (common_up)
     - -11.88 (common_up)
     - -17.21 (common_up)
     - 0.43 (common_up)
   * - ss_hot
     - Magic's
     - 3.80
     - 5.27 (combination)
     - 0.94 (common_up)
     - -10.06 (common_up)
     - -17.73 (combination)
     - -2.46 (common_up)
   * - ss_hot
     - without the count
     - 2.88
     - 4.35 (combination)
     - 0.86 (common_up)
     - -10.38 (common_up)
     - -17.74 (combination)
     - -2.34 (common_up)
   * - ff_cold
     - Magic's
     - 1.27
     - 2.66 (combination)
     - 0.47 (common_down)
     - -12.30 (common_up)
     - -13.70 (common_up)
     - 0.46 (common_down)
   * - ff_cold
     - without the count
     - 1.51
     - 2.98 (mirror)
     - 0.64 (common_down)
     - -12.12 (common_up)
     - -13.69 (common_up)
     - 0.34 (common_down)
   * - ff_hot
     - Magic's
     - 2.20
     - 3.65 (combination)
     - 0.45 (mirror)
     - -13.13 (common_up)
     - -15.93 (common_up)
     - -2.92 (common_down)
   * - ff_hot
     - without the count
     - 3.15
     - 4.64 (combination)
     - 0.45 (mirror)
     - -12.86 (common_down)
     - -15.93 (common_up)
     - -2.92 (common_down)

The single groups point to the same pattern in all three bits. At ss_cold, ss_hot and ff_hot the
combination takes every high-pass shunt pair 1 percent low and every low-pass inductor and return
pair 1 percent high, and at tt and ff_cold the reverse. The second netlist lowers the nominal RMS
phase error at the slow corners and raises it at the fast ones (3.15 against 2.20 degrees at
ff_hot), because bit180's MIMs were trimmed to Magic's count.

The figures above are those of the cores trimmed in section 15, before the centring of section 23.
tolerance_rms missed at ss_hot, where the combination on Magic's netlist gave 5.27 degrees against
the specification's 5. The trim of section 15 holds the macro at 3.80 degrees there, and bit180's
low-pass series inductor alone moves it to 4.35 degrees at +1 percent and 3.26 at -1 percent. The
same inductor 3 percent high gives 5.47 degrees, from a run of the tolerance deck with ltol180_lp
at 1.03 alone at ss_hot, outside signoff with its header and start-up file. The project budget
tolerance_rms_budget of 3.5 degrees misses at ss_cold (3.62), ss_hot (5.27) and ff_hot (4.64 on the
second netlist). The other four rows hold at every corner. The fix is the redesign of the bits in section 23.

The bench took 255 s at tt, 70 s at ss_cold, 71 s at ss_hot, 420 s at ff_cold and 65 s at ff_hot,
by its own count, with two or three corners at once on a shared machine. At tt and ff_cold every
operating point of the macro needs gmin stepping, in the states bench as well. Without the ``op``
line ahead of each S-parameter analysis the nominal case at ff_cold wrote the same files in 8.1 s
against 13.7 s, so the bench now runs without it, and the states bench alone logs the switches'
drain-source voltages.

23. Bits centred on the macro
=============================

The cores of section 15 were trimmed to Magic's netlist at ss_hot alone, so the macro sat at 3.80
degrees there and 1.27 at tt, and any inductor tolerance pushed ss_hot over the limit (section 22).
The three bits are now sized together by ``indigo_vane/centre_bits.py`` (``make centre-bits``) on the
macro cascade, and its values go into the layout script, the schematics and the bit decks with no
trim after layout (``--write``).

The bit model of ``bits_network.py`` now carries the drawn wiring in place of the estimated loads.
``indigo_vane/parasitics.py`` fits it from each core's extraction, as the table gives for the cores
of section 15 (from the ss_hot order run's netlist). Each switch couples its common node to its arm
node by about 1.05 fF a finger. The high-pass nodes carry their route and half the series MIMs'
bottom plates (12.4 aF/um2 and 41 aF/um of edge, on a plate 1.86 by 0.4 um larger than capm), and
Magic's metal4 count across each top plate (section 22) can be switched on or off. The MIM itself
takes its physical value from the kit's model.

.. list-table::
   :header-rows: 1

   * - Core
     - Switch, per finger (fF)
     - Port to vss (fF)
     - High-pass node, route (fF)
     - Low-pass node, route (fF)
     - High-pass series, route (fF)
   * - bit45
     - 1.047
     - 4.83
     - 8.76
     - 6.19
     - 6.40
   * - bit180
     - 1.056
     - 4.08
     - 6.71
     - 9.35
     - 1.67
   * - bit90
     - 1.043
     - 5.38
     - 6.61
     - 7.09
     - 2.75

With this wiring the model's step errors came within 0.1 degree of the extracted bit180 and within
0.2 to 0.9 degree of bit45 and bit90, and its losses about 0.25 dB high, because the kit's model
of one device of nf fingers loses more than nf separate 5 um devices. The search therefore does not
use the model alone. Each bit is taken as its transistor S-parameters from the order bench (drawn
cores as extracted, both modes, at each corner) plus the model's change from the drawn values, so
at the drawn values it reproduces the order bench's cascade exactly. The gain stage enters as its
own S-parameters from the same runs. At each corner the cost takes, on both netlists, the nominal
parts, every inductor 3 percent high and low, each group alone 1 percent high and low, and the
combination and mirror of section 22, each at both source signs, and adds every combination of the
bits' modes with nominal parts. Its figure is the worst RMS phase error over all of them, with the
bit budgets that the design already met (imbalance, the steps of bit45 and bit90, the losses at tt)
held to 0.9 of their limits. A search takes 11 to 15 minutes on three or four processes.

The searches are listed below in the order they ran, with the model's figures. The first three
took every combination of the bits' modes in every case, and the later ones the two source signs,
as the benches do, with every combination for nominal parts only. The search without the bit
budgets shows what they cost. It detunes bit45's step (1.63 times its budget
at ff_hot) and bit180's imbalance (1.26 times at ss_hot) against each other to centre the macro, and
those rows are met today, so it was not drawn.

.. list-table::
   :header-rows: 1

   * - Search
     - Worst case, all corners (deg)
     - Worst nominal (deg)
     - Kept
   * - drawn values of section 15
     - 5.20 (ss_hot, combination)
     - 3.80
     -
   * - budgets held at 0.9, widths fixed, from the drawn values
     - 5.38
     - 3.99
     - no, return loss held too
   * - no budgets, from the drawn values
     - 3.61 (ss_cold, combination)
     - 2.56
     - no, bit budgets missed
   * - budgets held at 0.9, from the search without them
     - 4.29 (ff_cold)
     - 2.93
     - start of the next
   * - the same, another seed, from the one above
     - 4.27 (ss_hot, combination)
     - 2.91
     - drawn
   * - budgets held, from the search without them, 30 generations
     - 5.02 (tt)
     - 3.74
     - no

The first search still held the return loss budgets, which no design of these arms meets (sections
3 and 15), and they outweighed the macro. They were taken out of the cost after it. In the search
from the unbudgeted values the worker processes kept the module's default margin of 0.9 where 1.0
was meant. The values drawn are listed below, against those of section 15.

.. list-table::
   :header-rows: 1

   * - Bit
     - Fingers, high-pass / low-pass
     - MIM side, high-pass / low-pass (um)
     - High-pass shunt (nH)
     - Low-pass series (nH)
     - Low-pass return (nH)
   * - bit45
     - 28 / 32 (38 / 38)
     - 21.31 / 9.28 (21.23 / 9.69)
     - 9.20 (8.52)
     - 1.41 (1.51)
     - 29.63 (20.05)
   * - bit180
     - 26 / 24 (24 / 20)
     - 18.09 / 24.49 (18.16 / 24.40)
     - 3.01 (2.87)
     - 3.23 (3.27)
     - 82.46 (54.60)
   * - bit90
     - 52 / 60 (42 / 48)
     - 24.25 / 13.33 (22.84 / 13.85)
     - 4.75 (4.86)
     - 2.66 (2.58)
     - 24.38 (20.10)

The gate resistors follow the widths at 58 times the gate reactance at tt (section 5). The redrawn
cores pass DRC and LVS (``signoff run signoff/bit45_core.toml`` and the two others) and hold their
own rows. The table gives the model's prediction beside the extracted cores, from ``signoff sim
signoff/indigo_vane.toml states`` and ``tolerance`` at each corner on the redrawn cores (capacitance
only, gain stage, bias generator and drivers from their schematics). The prediction was made on the
wiring of the cores of section 15.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, model (deg)
     - Nominal, extracted (deg)
     - Worst case, model, Magic's / without the count (deg)
     - Worst case, extracted, Magic's / without the count (deg)
   * - tt
     - 2.62
     - 2.68
     - 3.95 / 4.00
     - 4.07 / 4.16
   * - ss_cold
     - 2.27
     - 2.30
     - 3.59 / 3.77
     - 3.68 / 3.90
   * - ss_hot
     - 2.86
     - 2.83
     - 4.27 / 3.77
     - 4.31 / 3.89
   * - ff_cold
     - 2.83
     - 2.92
     - 4.17 / 4.26
     - 4.33 / 4.46
   * - ff_hot
     - 2.84
     - 2.96
     - 4.21 / 4.26
     - 4.38 / 4.48

The macro now spreads its error evenly over the corners, 2.3 to 3.0 degrees with nominal parts
against 1.3 to 3.8 before, and the worst tolerance case falls from 5.27 to 4.48 degrees, so
tolerance_rms holds at every corner on both netlists. The aims of 3.5 degrees over every tolerance
case and 2.5 with nominal parts are not reached, and tolerance_rms_budget stays open with its three
recorded searches. The sensitivities did not move much, as the table of the step of each bit alone
per percent of each group shows (from the model, at ss_hot, drawn values before in brackets). A
high-pass/low-pass step cancels a common shift only where its two arms move alike, and bit180's
arms move by about -0.6 and +0.7 degree per percent, so a common 3 percent shift takes about 0.3
degree off its step and a 1 percent split between the groups up to 1.2 degrees.

.. list-table::
   :header-rows: 1

   * - Bit
     - High-pass shunt pair
     - Low-pass series
     - Low-pass return pair
   * - bit45
     - -0.22 (-0.23)
     - +0.12 (+0.13)
     - +0.07 (+0.09)
   * - bit180
     - -0.56 (-0.58)
     - +0.68 (+0.65)
     - +0.02 (+0.03)
   * - bit90
     - -0.38 (-0.37)
     - +0.32 (+0.28)
     - +0.07 (+0.09)

Lower sensitivity would need arms whose steps move together, for example bit180 in T sections or
two sections an arm. That change of topology, with a new layout script for the cores, was not made.
bit180 alone in 50 ohm now errs by up to 3.70 degrees (ff_cold, bits bench), against 2.04 before,
because centred on the macro it offsets the reflections of bit45 and bit90. bit180_phase, bits_return
(-15.45 dB at ss_hot) and bits_return_typical (-18.42 dB at tt, up from -17.52) stay open.

Other rows moved with the bits, each from ``signoff sim`` on the redrawn cores. The least S11 of the
macro is -10.20 dB at ss_hot (-9.91 dB in the tolerance bench's common_up case), mute holds 21.20 dB
at ss_hot, the cascade model agrees with the transistors within 0.03 degree, and its worst RMS
over the modes is 2.94 degrees. bit180's mismatch sigma is 0.059 degree at tt.

The switch modes forced between the bits (``benches/modes.sp``, 10 nA into n1, n2 and n3 in all
eight sign patterns, each at both source signs) gave at most 2.41 degrees at ss_hot and 2.83 at
ff_hot, against 2.83 and 2.96 at the worse source sign alone, so the source signs bound the model's
mode ambiguity there (row modes_bounded, 0.85 and 0.95). The mode is a property of the simulator's
model at zero Vds, not of the user's DC level: in the high-pass states no DC passes bit45, and
section 13 is worded so.

The noise figure is now printed at every corner (stretch row noise_figure_corners). It reaches 14.26
dB at ss_hot in the worst state, over the 14 dB that the specification states at typical, where it
is 10.82 to 11.24 dB over the eight states.

24. Run time on two cores
=========================

The five wake-up runs took 17.5 to 19.5 minutes each on one core of a shared machine (1052 s at tt,
1168 s at ss_hot), and the compression runs 9 to 10 minutes, so on a two-core machine one wake-up
run neared signoff's 30-minute time-out. Four changes shorten the benches without dropping a case or
a figure.

- The wake-up bench keeps the release 0.5 ns after a clock edge, with word 7 and the steps to words
  1 and 2 while ready. The release about 1 ns before a clock edge moves to a bench of its own,
  ``wakeup_pd``, which starts from the active operating point with word 2, drops en, holds the macro
  in power-down for 304 ns and releases en with word 7. Its rows hold the wake-up time, the time from
  settled to ready and en to ready to the same limits as the first release's.
- The compression levels run 175 ns above -20 dBm and 40 ns at the two linear levels, and the sweep
  stops once the gain has dropped 2 dB peak to peak, past the 1 dB point of the fundamental. At tt
  the figure stayed -7.84 dBm, from 3.4 minutes of CPU against about 7.7.
- The headroom sweep stops at the first level compressed by 1 dB, since no later level enters its
  figure.
- The tolerance cases run without an operating point of their own ahead of each S-parameter
  analysis, which writes the same files (section 22). At ff_cold the bench took 4.9 minutes of CPU.

The table gives single runs at one corner each, on one core of a machine shared with other runs
(``signoff sim ... --corner CORNER``, wall time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Run time (s)
   * - wakeup
     - ss_cold, ff_cold, ss_hot, tt, ff_hot
     - 339, 354, 420, 445, 593
   * - wakeup_pd
     - ss_cold, tt, ff_cold, ss_hot, ff_hot
     - 259, 272, 283, 297, 687
   * - p1db, every level
     - ss_cold, tt, ss_hot, ff_cold, ff_hot
     - 371, 463, 469, 484, 541
   * - headroom
     - tt, ss_hot, ff_cold, ff_hot together
     - 469
   * - crossings, whole ``signoff run``
     - three crossings
     - 403

Every bench run now ends within 10 minutes on one core except wakeup_pd at ff_hot (687 s on the
shared machine). The whole CI was measured once, as ``taskset -c 0,1 bash .ci/run`` in a fresh clone
of commit 9d42431 with the specification's documents beside it and an empty HOME, while other runs
shared the remaining six cores. It passed (exit 0, every configuration PASS or OPEN on its pending
rows, faults three of three) in 4700 s, 78 minutes, of which the sign-off of indigo_vane took 4032 s
for its rows and 223 s for its faults. The sum of the bench times above and of the other benches
gives about 145 minutes of CPU for the sign-off, so two cores need about 72 minutes for it alone,
against the 60 minutes that the whole CI may take. The largest shares are the two wake-up benches
(about 66 minutes of CPU) and the compression bench (about 23 with the early stop), where further
cuts must come from. The requirement of 60 minutes on two cores is not met yet.

25. Parallel fingers in the simulated netlist
==============================================

The cuts of section 24 left the sign-off near 145 minutes of CPU because every step of a transient
still evaluated 492 BSIM4 devices, 444 of them switch fingers. Magic writes each 5 um finger of a
switch as a device of its own. A 200 ns piece of the wakeup deck at tt took 20219 time points, three
Newton iterations each, and 80 s of CPU with KLU (97 s with Sparse). The step was already held by
the 10 ps limit, and a 20 ps limit gave more points, not fewer, because the XSPICE bridges of the
sequencer make ngspice reduce trtol to 1 and the error control then rejected a third of the steps.

``make merged`` extracts each core with ``signoff extract`` and passes Magic's netlist through
``indigo_vane/fingers.py``, which keeps one device for every set of transistors that share their four
nets in the same order, their model and every geometry value. The device takes m for the count, and
the kit's mult, which scales its mismatch term to the area of all its fingers. A finger drawn the
other way round stays apart, because the switch model takes its drain from the sign of Vds
(section 2) and the fingers must keep the mix of modes that Magic's netlist gives them. The edge
fingers, with their larger drain or source, stay apart as well, so each switch becomes four devices
and the three cores 48. The wiring capacitors and MIMs are Magic's, line for line. The cores'
``extracted`` key in ``signoff/parts/circuit.toml`` names this netlist, and signoff matches it against
the schematic and against Magic's wiring capacitance at every run. Magic's own netlist stays in
``build/extracted/``. The core configurations of section 15 still simulate it unmerged.

The merge was checked three ways.

- The 200 ns wakeup piece at tt on both netlists gave the same 20219 points, and every saved node
  agreed to 1e-12 V, the resolution of the record. It took 13.3 s against 80.4 s.
- ``tests/test_fingers.py`` runs an operating point of seven fingers against the three devices they
  merge into. The currents agree to 1e-6, so a count that ngspice dropped (three sevenths of the
  current) fails the test.
- A whole ``signoff run`` of indigo_vane on each netlist (commit c8f8d0b with Magic's netlist on six
  cores, and the merge on eight cores) gave 226 of its 229 figures equal to every printed digit. The
  compression point at ff_hot moved from -4.6972 to -4.7019 dBm and the wake-up mapping at ss_hot
  from 0.9229 to 0.92265 deg. The mismatch sigma of bit180 moved from 0.059 to 0.072 deg, because a
  merged device takes one draw for all its fingers, so the 30 samples are other draws from the same
  spread.

The sign-off took 47 minutes of CPU against 147, and the table gives the bench times of both runs
(wall time of each run, with six or eight runs sharing the machine). The gain stage benches
(headroom, startup) and the power benches, whose sequencer is on the kit's transistor-level cells,
hold no core and are unchanged.

.. list-table::
   :header-rows: 1

   * - Bench
     - Magic's netlist (s)
     - Fingers merged (s)
   * - wakeup, five corners
     - 515 to 784
     - 88 to 126
   * - wakeup_pd, five corners
     - 379 to 682
     - 60 to 107
   * - p1db, five corners
     - 149 to 324
     - 31 to 66
   * - tolerance, five corners
     - 41 to 229
     - 9 to 52
   * - order, five corners
     - 34 to 55
     - 26 to 30
   * - modes, two corners
     - 91 to 92
     - 19 to 20
   * - headroom, five corners
     - 91 to 128
     - 95 to 124
   * - power, tt
     - 349
     - 315
   * - powerdown, ff_hot
     - 269
     - 241

The whole CI was measured again as ``taskset -c 0,1 bash .ci/run`` in a fresh clone of commit
51b4d3e with the specification's documents beside it (read-only), an empty HOME and CI=true, with
no other run on the machine. It passed (exit 0) in 1779 s, 29.7 minutes, against the 60 allowed.
The build, the tests (286 passed), the main job and ``make order CORNER=tt`` took about 2
minutes, the three core configurations under half a minute, the crossings 3.2 minutes, and
indigo_vane 23.9 minutes (1271 s for its rows and 159 s for its faults). Every configuration ended PASS, and indigo_vane OPEN on its pending rows
alone. The README and datasheet figures come from this run.

The datasheet's Source column first called every bench with a core "on the schematic" here,
because ``indigo_vane/runs.py`` read the last comment ahead of each subcircuit, and signoff puts the
cell's own header line between its label ("bit45_core, extracted by the project") and the
``.subckt`` of a project's netlist. It now takes any label of that form for its cell.

26. Inductors that can be built
===============================

The bits of section 23 held their rows only with inductors that no part can give. Their model was
an inductance in series with the resistance for a Q of 10 at 2.4 GHz, and the low-pass returns were
29.63 nH (bit45), 24.38 nH (bit90) and 82.46 nH (bit180), two an arm. The kit's spirals
(``sky130_fd_pr__ind_03_90``, ``_05_125`` and ``_05_220``, ac between a and b with ct open and sub at
ground) read 1.521, 5.784 and 9.913 nH at low frequency and resonate at 16.47, 6.51 and 3.53 GHz,
so 61.4, 103.3 and 205.3 fF across the part. Design review RV-12 gives the macro of section 23 with
such a capacitance across every inductor as 52 to 66 degrees RMS, because its returns then resonate
at 0.4 to 1.5 GHz.

``spice/ind_q10.spice`` now adds the capacitance of a line fitted to the three spirals by least
squares, 25.15 fF plus 17.11 fF per nH, and sets its resistance so that Im(Z)/Re(Z) is 10 at 2.4
GHz with the capacitance in place. The fit resonates at 18.0, 5.9 and 3.6 GHz on the spirals'
values, within 11 percent of the kit, and at 5 GHz for 7.0 nH. No inductor of the bits is larger
than 6.5 nH, which resonates at 5.35 GHz, and at 5.10 GHz with its capacitance 10 percent high.
``bits_network.py`` takes the same model, and ``tests/test_inductor.py`` runs the deck at 1.52, 5.78
and 9.91 nH in ngspice and checks its Q at 2.4 GHz, its self-resonance against the fit and its
impedance against the nodal model. A ``.param`` inside the subcircuit failed to parse once the bit
decks passed it expressions, so the resistance is written out in full.

The returns had to become small, so they are tuned elements of their arms, not chokes. One return an
arm is enough, because the series inductor joins the two inner switch terminals at DC. A single
return at one inner node, with the two shunt MIMs unequal, would have broken the mirror symmetry of
the drawn arms, and a T section with its MIM at the centre would have needed a new core port and a
new layout. The series inductor is therefore split into two halves with the return at their tap,
outside the core. That T of inductors is the PI of a series inductor 2 L + L^2/Lr and a shunt
L + 2 Lr at each end, so a return of about 6 nH acts as about 13 nH at each inner terminal, and the
core and its layout script keep their ports. ``tests/test_dc_paths.py`` runs one operating point a
word with 1 uA into every switch terminal of the three bits. Every terminal stays within microvolts
of vss in every word, and with bit180's return taken out of a copy its lp_a and lp_b float in the
four words where bit180 is in its reference state, as they must.

bit45's high-pass shunts (9.20 nH, self-resonant near 3.9 GHz) were over the limit too. The first
cut of ``indigo_vane/optimize_bits.py`` on the new model, now with the drawn cores' fitted wiring
(``--drawn``) and every inductor bounded by 6.5 nH, kept the PI arms and moved bit45's step between
them. The high-pass arm leads by 8.9 degrees at 2.4 GHz and the low-pass arm lags by 35.7, against
22.5 each in the textbook split. Its shunts at 6.29 nH, with the wiring of the wider switches and
the bottom plates of four 27.7 um MIMs, give little net susceptance, so the arm needs no larger
inductor. A second high-pass section would have needed a new core, and the split held bit45's own
budgets, so it was kept.

The search of section 23 was then run on the new model. Its cost takes the earlier tolerance cases on
both netlists, every self-capacitance 10 percent high and low, and the combination and its mirror
each with the common 3 percent up and down on top (RV-13). The tolerance bench takes the same cases
(``indigo_vane/tolerance.py``). ``--span`` sets how far the search may move from the drawn values.
The table gives the searches in the order they ran, with the model's figures over every case at the
five corners, and for the one drawn also the same model on its own extraction.

.. list-table::
   :header-rows: 1

   * - Search
     - Worst case (deg)
     - Worst nominal (deg)
     - Kept
   * - first cut of optimize_bits, drawn
     - 6.63 (ss_hot, combination with common up)
     - 4.05
     - start of the next two
   * - budgets held at 0.9, span 0.15
     - 5.66 (ff_cold, combination with common up)
     - 4.20
     - no
   * - budgets held at 0.9, span 0.3
     - 4.57 (ss_cold, combination with common down); 4.90 on its extraction (ss_hot)
     - 2.92; 2.96 on its extraction
     - drawn
   * - no budgets, span 0.3
     - 3.48 (ff_hot, mirror with common down)
     - 2.54
     - no, bit45 imbalance 1.76 dB and step 3.58 deg
   * - budgets held at 0.9, span 0.15, from the drawn values
     - 5.00 (ss_hot, mirror with common up)
     - 3.36
     - no

The search held to the bit budgets cannot reach the aims of 3.5 degrees over every case and 2.5
with nominal parts. The drawn values sit at 0.94 of bit45's step budget (ff_hot), 0.94 of the
imbalance budget (bit180, ff_cold) and 0.93 of bit90's step budget (ff_hot), so the last search
bought margin on them with RMS error. Without the budgets the macro reaches the aim, at the cost of
bits that are far outside their own. On the redrawn cores (bits bench) bit180's step in 50 ohm
moves from 3.70 to 4.96 degrees (ff_cold), bit45's return loss at ss_hot from -15.45 to -14.43 dB,
and bit180's at tt from -18.42 to -16.54 dB, because centred on the macro bit180 offsets the
reflections of its neighbours. These rows stay open.

The drawn values come from ``python3 -m indigo_vane.centre_bits --span 0.3`` on the first cut
(``make centre-bits`` keeps the default span of 0.15), written with ``--write``, and are listed below. The gate resistors follow the widths at 58 times the gate
reactance at tt, and the redrawn cores pass DRC and LVS in their own configurations.

.. list-table::
   :header-rows: 1

   * - Bit
     - Fingers, high-pass / low-pass
     - MIM side, high-pass / low-pass (um)
     - High-pass shunt (nH)
     - Low-pass series, each half (nH)
     - Return at the tap (nH)
   * - bit45
     - 48 / 56
     - 27.35 (4 squares) / 9.18
     - 6.26
     - 0.87
     - 6.08
   * - bit180
     - 26 / 20
     - 18.70 / 23.98
     - 2.42
     - 1.54
     - 5.38
   * - bit90
     - 52 / 50
     - 23.64 / 13.30
     - 4.21
     - 1.34
     - 5.97

Each inductor as a part, from the model (``indigo_vane.datasheet``'s table of the bit decks):

.. list-table::
   :header-rows: 1

   * - Bit
     - Position
     - L at low frequency (nH)
     - L at 2.4 GHz (nH)
     - Q at 2.4 GHz
     - Self-resonance (GHz)
   * - bit45
     - high-pass shunt, 2
     - 6.26
     - 7.70
     - 10.0
     - 5.5
   * - bit45
     - low-pass series half, 2
     - 0.87
     - 0.88
     - 10.0
     - 27.0
   * - bit45
     - return at the tap
     - 6.08
     - 7.39
     - 10.0
     - 5.7
   * - bit180
     - high-pass shunt, 2
     - 2.42
     - 2.51
     - 10.0
     - 12.5
   * - bit180
     - low-pass series half, 2
     - 1.54
     - 1.57
     - 10.0
     - 17.9
   * - bit180
     - return at the tap
     - 5.38
     - 6.27
     - 10.0
     - 6.3
   * - bit90
     - high-pass shunt, 2
     - 4.21
     - 4.64
     - 10.0
     - 7.9
   * - bit90
     - low-pass series half, 2
     - 1.34
     - 1.36
     - 10.0
     - 19.8
   * - bit90
     - return at the tap
     - 5.97
     - 7.20
     - 10.0
     - 5.8

The sensitivities of each bit's step to each group, in degrees per percent (from the model at the
drawn values, at ss_hot, with section 23's in brackets), show that the returns now count, at about
0.1 degree per percent against 0.02 to 0.07, while the other groups moved little.

.. list-table::
   :header-rows: 1

   * - Bit
     - High-pass shunt pair
     - Low-pass series halves
     - Return at the tap
   * - bit45
     - -0.29 (-0.22)
     - +0.19 (+0.12)
     - +0.10 (+0.07)
   * - bit180
     - -0.63 (-0.56)
     - +0.66 (+0.68)
     - +0.09 (+0.02)
   * - bit90
     - -0.41 (-0.38)
     - +0.35 (+0.32)
     - +0.11 (+0.07)

The table gives the model's figures on the drawn values beside the extracted cores, from ``signoff
run signoff/indigo_vane.toml`` on the redrawn cores (tolerance bench, worst over its cases, on
Magic's netlist and without the metal4 count). The model and the bench pick their combination from
their own single-group steps, so at ss_hot they judge different combinations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, model (deg)
     - Nominal, extracted (deg)
     - Worst case, model, Magic's / without the count (deg)
     - Worst case, extracted, Magic's / without the count (deg)
   * - tt
     - 2.86
     - 2.83
     - 4.36 / 4.22
     - 4.37 / 4.27
   * - ss_cold
     - 2.88
     - 2.90
     - 4.57 / 4.48
     - 4.66 / 4.58
   * - ss_hot
     - 2.94
     - 2.93
     - 4.90 / 3.89
     - 4.31 / 3.25
   * - ff_cold
     - 2.61
     - 2.62
     - 4.01 / 3.94
     - 4.08 / 4.04
   * - ff_hot
     - 2.82
     - 2.87
     - 4.31 / 4.55
     - 4.41 / 4.72

The worst case is 4.72 degrees (ff_hot, the mirror with the common 3 percent down, without the
count) against 4.48 in section 23, so tolerance_rms holds and tolerance_rms_budget stays open. Its
three searches on ideal inductors (section 23) are joined by the three held to the budgets above.
The combinations with the common shift on top set the worst case at every corner, and every
self-capacitance 10 percent high adds about 0.2 degree to the nominal. With nominal parts the macro
reads 2.62 to 2.93 degrees over the corners, over the aim of 2.5. The states bench gives S11 of
-10.63 dB at ss_hot (-9.63 dB in the tolerance bench's worst case, 0.13 dB inside the limit),
amplitude variation 0.69 dB, and the cascade model agrees with the transistors within 0.08 degree.

The forced-mode bench now injects 1 uA, which wins over the source's 1 uV where bit45 passes DC
(design review, RV-13). Its worst forced pattern gives 2.47 degrees at ss_hot and 2.36 at ff_hot,
against 2.93 and 2.87 at the worse source sign, so modes_bounded reads 0.84 and 0.82.

The compression bench now finds the word of highest gain at 2.4 GHz at its corner (RV-14) by one
AC point a word. That is word 3 at tt, ss_cold and ss_hot, word 5 at ff_cold and word 1 at ff_hot.
The input P1dB reads -7.93 dBm at tt, -9.16 dBm at ss_cold and -4.92 dBm at ff_hot, against -7.84,
-9.04 and -4.70 dBm in state 0 on the bits of section 23. Part of the change is the new bits, which
were not run in state 0.

The wakeup_pd bench and the datasheet now say that its 304 ns is a short power-down, after which
several bias nodes are still far from their power-down levels, that the wakeup bench starts from
the power-down operating point and so covers a long one, and that the hold switches are ideal and
act only before en falls. ``make states CORNER=ss TEMP=-400`` had run for over five minutes with no
word, ``make bits CORNER=ff VDD=-1`` had stopped in signoff with "Not a sign-off", and ``VDD=3.3``
had run as if nothing were wrong. ``indigo_vane/conditions.py`` now checks VDD and TEMP when the
Makefile is read for a bench target, refuses a supply at or below 0 V, a temperature below -273.15
C or a value that is not a number, and warns outside 1.62 to 1.98 V and -40 to 105 C.

The whole sign-off of indigo_vane on eight cores took 7.3 minutes on the redrawn cores, with its
three faults caught. The fault of bit180's low-pass inductor now enters the whole series value in
each half, a slip that the split invites, and the cascade model then reads 37.6 degrees over the
modes at tt.

The whole CI was measured as ``taskset -c 0,1 bash .ci/run`` in a fresh clone of commit 47101c5
with the specification's documents beside it (read-only), an empty HOME and CI=true. It passed (exit
0) in 1802 s, 30.0 minutes, against the 60 allowed, with 330 tests passed, the crossings in 198 s
and indigo_vane in 1303 s for its rows and 143 s for its faults. Every configuration ended PASS,
and indigo_vane OPEN on its pending rows alone. The README and datasheet figures come from this
run.

27. The gain stage, bias generator and gate driver drawn
=========================================================

The three blocks that stayed schematic are drawn in Magic from the kit's device generators, each by
one script in ``layout/`` in the manner of the cores: ``gain_stage.tcl``, ``bias_gen.tcl`` and
``gate_drv.tcl``. Each has a configuration of kind analog with DRC in KLayout and Magic, LVS and one
row on the block alone, and the macro's benches and the crossings simulate their extraction. Their
schematics lost every estimated wire and bottom-plate load, and take the kit's width-class symbols
for their resistors, because Magic extracts res_high_po by width class. Only the inductors stay
lumped.

The table gives the blocks as drawn (``signoff run`` of each configuration).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Wiring (fF)
     - Row on the block alone
   * - gain_stage
     - 336.0 x 146.6
     - 2539
     - stage_s21, S21 at 2.4 GHz between 50 ohm ports, at least 2 dB: 2.50 dB at ff_hot
   * - bias_gen
     - 93.0 x 109.1
     - 1063
     - bias_ib, ib into the gain stage at tt, 396 to 484 uA: 436.3 uA
   * - gate_drv
     - 6.8 x 7.0
     - 6.9
     - drv_delay, d to gh and gl at 50 percent on bit45's buses, at most 50 ns: 39.5 ns at ss_cold

The gain stage lies along its RF line, from in on the left edge through the C1 array, M1 and M2
side by side, R2 and R3 at d, C3, the follower M3, R9 to R14 and the C4 array to out on the right
edge. M9 stands over M2 and M6 over M3, each with its drain strap straight down, and M4 and the C2
array lie under the line. A channel of metal3 tracks above the line carries the bias nets to a row
of bias, mute and enable devices. The four MIMs over 30 um are arrays of units with one metal3
bottom sheet and metal4 bars joining the top plates: C1 as nine units of 23.22 um, C4 four of 29.91
um, C2 and C5 two of 25.40 and 22.57 um, each within 1 percent of the one plate at every MIM corner.
The bias generator stands in rows: the start-up and enable devices apart at the bottom, then M2 in
two halves either side of M1 with R1 beside them, the cascodes M15 and M14 above them in the same
slots, and a block of five 48-finger pfet rows with M3 and M4 in the middle row, drains in the
order ABBA, and M5's 192 fingers in the four rows around it. The gate driver is one cell of two
inverters, nfets below and pfets above, which the macro places three times.

The layout failures met on the way, with cause and fix, were these.

- Magic counted 3237 via enclosure errors in the gain stage and 1248 in the bias generator,
  because the metals stopped at the cut in the direction of the wire. Both metals now run 0.06 um
  past every via1 and via2 in y, or a metal2 patch of 0.16 um surrounds each via1.
- A via2 of g1 fell inside C1's MIM area (capm.8). It moved to a metal3 tab above the plate.
- R7 and R9 to R14 at L = 0.5 broke the poly width rule, because the generator draws the body
  0.16 um shorter than L and Magic wants 0.35 um. They are 0.51 um long in the layout and the
  schematic alike, since LVS compares L.
- Wide metal2 and metal1 spacing (met2.3b, met1.3b) failed between the bands over the 8 um fingers,
  and between M1's vss strap and its gate bar. The bands were pulled in and the strap stopped at
  the ring.
- The gate driver's devices, with one gate contact each, are not centred in their generated cells,
  which gave 12 Magic errors until the ring, column and pad positions were taken from the generated
  cells.
- With the bias generator drawn, bias_settle read 219 ns at ss_cold against 150 ns. The start-up
  node s carries about 35 fF of wiring against the few femtofarads of the schematic, and M10's
  1 uA took some 100 ns to raise it after en. M10 is now 0.42/2 um, about 4 uA, and the row reads
  126 ns at ss_cold on the extraction. The bias generator's own current reads 306 uA at ss_cold
  on the extraction against 324 uA on the schematic, and 436 against 443 uA at tt.
- The headroom bench reads Vds and Vdsat of the stage's devices by their schematic names, which
  Magic's extraction does not keep. ``indigo_vane/fingers.py`` now names each merged device after
  the one schematic device of its class (model, gate, channel nets, body, L and finger width),
  so the probes read the extraction.
- The planted fault no_startup took the start-up out of the schematic alone. With the bias
  generator drawn, that copy no longer matched its layout, so the fault now takes the same devices
  out of the layout script as well.

Unmuting had put 0.32 V (ff_cold) and 0.21 V (tt) on rfout against 35 mV of signal (design review,
RV-10). The follower's output so sat at 0 V while muted and jumped to about 0.85 V within a few
nanoseconds as M6 turned on, and the 7 pF of C4 into 50 ohm passed the step on. When en fell, the
enable devices pulled the sink's gate down in about 2 ns, and so rose by 0.43 V to the follower's
gate less its threshold (58 mV on rfout at tt). When the bias started from power-down, so fell from
the 1.5 V at which it floats (40 mV at tt). The fix has two parts. M6 takes its gate through R20
(0.35 x 30 um, about 31 kohm) with C8 (20 um MIM to vdd), so the follower turns on over some tens
of nanoseconds. The pull-downs M16 to M19 of g1, vb, vcas and gsk are 0.42/4 um, so the sink and the
CS let go over tens of nanoseconds when en falls. R20 at 60 um gave 15 mV at ss_cold but left ready
only 5 ns after the output settled there, so 30 um was kept. A third device, 0.42/4 um from fd to
vss in power-down, took the bias start's step off rfout, but it gave M6's leakage a path past the
sink, and the power-down current rose from 0.69 to 9.04 uA at ff_hot against the limit of 10. It was
taken out, and the bias start now moves rfout by at most 39 mV (tt). The wakeup bench now drops en at 1000 ns and
records 100 ns after it, and ``indigo_vane/wakeup.py`` takes rfout's mean over each period of the
tone and prints its largest value from en rising to the fall (excursion_release_mv), from the fall to
the end (excursion_disable_mv), and the larger of the two, which wakeup_excursion holds to 100 mV.
On the drawn blocks it reads 35.4 mV at tt and 44.5 mV at ff_hot at unmute, and 6.7 to 21.8 mV
when en falls (``signoff run signoff/indigo_vane.toml``). The wake-up time is 349 ns at ss_cold
against 336 ns before, and ready still rises 51 ns after the output has settled.

The stage's own S11 rows (stage_s11 and stage_s11_typical) had three more attempts on the drawn
stage, each run on the stability bench at every corner with the extraction edited to match a copy
of the schematic. Rf at 2.9 um gave -11.74 dB at ss_hot and -13.39 dB at ff_cold, with S21 down to
2.03 dB at ff_hot. R1 at 1.41 um wide (554 ohm) gave -11.59 and -13.90 dB. Both, with Rf at 3.1 um,
gave -12.58 and -13.25 dB, with S21 2.02 dB at ff_hot. The input conductance runs from 11.6 mS at
ss_hot to 23.2 mS at ff_cold, with 220 to 540 fF across the corners, and a shunt change moves every
corner the same way, so no such change meets -15 dB at both ends. R1 at 554 ohm is kept for the
macro's tolerance rows (below), and both rows stay open. ``make pex CORNER=ss_hot`` gives the stage
alone as 3.98 dB, -17.44 dB and -19.60 dB (S21, S11, S22) on its schematic, which has no estimated
loads left, and 3.68, -12.72 and -16.78 dB extracted, and the macro's RMS phase error as 5.34 degrees
on the schematics against 3.28 extracted, since the bits are centred on the extracted blocks.

With the drawn stage in the macro, the tolerance bench read 6.07 degrees at ss_hot against the
specification's 5 (tolerance_rms), and its worst S11 -9.33 dB against -9.5 (tolerance_s11), both
met before. The stage's input admittance at 2.4 GHz and ss_hot had gone from 13.6 mS and 188 fF
(the schematic with its estimated loads) to 11.6 mS and 249 fF. g1 carries 157 fF to vss against
the 99 fF estimated, and the cascode node x about 210 fF against 7 fF, mostly the straps of M1, M2
and M9. The cascade model (``centre_bits --evaluate``) gave 5.99 degrees for the drawn bits on the
drawn stage and 4.90 on the schematic stage, and 5.76 and 5.45 on the schematic stage with 55 fF
more at g1 or 143 fF more at x, so the stage's input capacitance sets most of the loss. No change of
the stage alone recovered it in the model: Rf at 2.9 um gave 5.78, R1 at 1.41 um wide (554 ohm) 5.88,
both with Rf at 3.1 um 5.76.

The bits were then centred again on the drawn stage, with the model and then on the tolerance bench.
The table gives the steps in order, each the worst RMS phase error over the cases and both core
netlists. Model figures come from the cascade model on the extracted blocks, bench figures from
``signoff sim signoff/indigo_vane.toml tolerance`` on a redrawn copy.

.. list-table::
   :header-rows: 1

   * - Step
     - Model (deg)
     - Bench (deg)
   * - drawn bits, drawn stage
     - 5.99 (ss_hot)
     - 6.07 (ss_hot)
   * - search, budgets held to 0.9, span 0.3
     - 5.36, worst nominal 3.71
     - not drawn
   * - search, budgets held to 1.0, span 0.3
     - 5.14
     - not drawn
   * - R1 at 554 ohm, search, budgets held to 1.0
     - 4.86 (ss_cold)
     - 5.71 (ss_hot)
   * - and every MIM side 1.5 percent smaller
     - not run
     - 4.97 at ff_hot, 4.87 at ss_hot, but bit180_imbalance 0.338 dB at ff_cold
   * - and bit180's high-pass switches 28 fingers, kept
     - not run
     - 4.98 at ss_cold, 4.93 at ss_hot, bit180_imbalance 0.290 dB

The model's tolerance cases parted from the bench by up to 1.3 degrees near the chosen values,
because the combination takes each group's sign from its own 1 percent step, and those steps are a
few hundredths of a degree apart, so the model and the bench picked different combinations. The
last steps were therefore taken on the bench alone. Scaling every MIM side by 0.99 and 0.98 gave
5.16 and 4.84 degrees at ss_hot but 4.71 and 5.25 at ff_hot; every inductor 1 and 2 percent lower
gave 5.14 and 4.95 at ss_hot; bit180's sides alone at 0.99, or its inductors 1 percent either way,
left bit180_imbalance over 0.3 dB or the worst case over 5. The kept values hold tolerance_rms with
0.02 degree to spare and bit180_imbalance with 0.01 dB, and the figure moves by a few tenths of a
degree for a 1 percent step of a single part, so the margin is thin.

The whole CI, ``taskset -c 0,1 bash .ci/run`` in a fresh clone of commit 7de2003 with the
specification's documents beside it (read-only), an empty HOME and CI=true, passed (exit 0) in
2666 s, 44.4 minutes, against the 60 allowed (1802 s before the blocks were drawn). Every
configuration ended PASS, and indigo_vane OPEN on its pending rows alone, with its three faults
caught.

The same CI of commit b14aa2a (the tree after the pull-down of fd came out, with the datasheet's
operating conditions and inductor tolerance restated), in a fresh clone with nothing beside it, an
empty HOME, CI=true and no other run on the machine, passed (exit 0) in 4338 s, 72.3 minutes, over
the 60 allowed: crossings 568 s, the rows of indigo_vane 2916 s and its faults 460 s. Every
configuration ended PASS, and indigo_vane OPEN on its pending rows alone. On the same machine the
headroom bench at tt (``signoff sim signoff/indigo_vane.toml headroom --corner tt``, one core) took
213 s on commit 7de2003 and 210 s on this tree, run side by side, and 217 s inside that CI, so
this bench is no slower than on 7de2003 and ran in the CI at the speed of a lone run; no other bench
was compared, and the cause of the longer CI is not known. The requirement of 60 minutes on two
cores is not met. The README and datasheet figures come from that CI run.
