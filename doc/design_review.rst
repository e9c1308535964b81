.. ===========================================================================
.. design_review.rst  review findings against the plan and their cover
.. ===========================================================================

==================================
indigo-vane design review findings
==================================

1. Scope
========

The plan of the macro was read against its requirements before design work, by hand calculation
and the PDK's model files. Every finding below changed the plan, and no requirement was eased. A
second reading of the plan added case R2-1. The cover column names the bench or row of
``signoff/indigo_vane.toml`` (or of ``signoff/crossings.toml``) that exercises the case, or the later
work that will.

2. Findings
===========

The table lists each failing case with its severity, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - Power-down at ff_hot with the clock running: about 1.4 uA of clock power per free-running
       flop adds 17 to 22 uA against a 10 uA limit, and a bench with the analog macro alone would
       pass falsely.
     - Blocks powerdown_current
     - The clock enters through sky130_fd_sc_hd__dlclkp gated by en, and every flop is in reset
       while en is low. Budget: analog 5 uA, sequencer 2 uA.
     - powerdown_current on the powerdown bench at ff_hot, with the flow's routed netlist of the
       sequencer on the kit's cells and the clock running. The sequencer draws 0.60 uA of the
       0.69 uA total.
   * - DR-2
     - Gain stage at 1.62 V, ss_cold, with Rf carrying DC and the follower gate on the cascode
       drain: 0.13 V across RD, stage gain near 1.5 and chain S21 near -12 dB.
     - Blocks s21, function_corners
     - Rf in series with a MIM capacitor, CS gate biased from ib, follower gate MIM-coupled and
       biased near the top rail.
     - stage_headroom (headroom bench, every corner); s21 and function_corners (states bench);
       input_p1db (p1db bench).
   * - DR-3
     - Interfaces between stages: state-dependent reflections give 0.4 dB and 2.6 degrees of
       ripple, which with the bit errors reaches 1.6 to 2.0 dB and 5.3 degrees RMS.
     - Blocks amplitude_variation, rms_phase_error
     - Interface ripple has its own budget, bit ports -20 dB at tt and -16 dB worst, gain stage
       S11 -20 dB at tt, bit imbalance 0.3 dB.
     - bits_return, bits_return_typical, bits_imbalance, bit45_phase, bit180_phase, bit90_phase
       (bits bench); amplitude_variation and rms_phase_error (states bench). The cascade with the
       gain stage comes with the model.
   * - DR-4
     - Start-up row: a dead start-up and one that never lets go both pass a one-sided ratio
       against the deck's own operating point.
     - Blocks bias_startup
     - Two-sided row, reference from a .op with a nodeset on the live state, run voided under half
       the hand current, an en drop of 40 ns mid-start.
     - bias_startup (startup bench, every corner); the fault no_startup fails bias_startup.
   * - DR-5
     - Wake-up with word 7 only: a reversed phase vector or swapped d45 and d90 pass, while word 1
       would give 180 degrees.
     - Functional error
     - The bench steps to words 1 and 2 while ready; each settled step must be within 22.5
       degrees of its ideal.
     - wakeup_mapping (wakeup bench, every corner).
   * - DR-6
     - Word change while ready (011 to 100) with 0.2 ns of skew across a clock edge visits 111 or
       000 for a cycle.
     - Functional glitch
     - Two sampling flops, and the applied word changes only when two successive samples agree.
     - logic_bench (seq testbench, skewed 011 to 100 steps across a clock edge in both
       directions); the fault no_word_agreement fails logic_bench.
   * - DR-7
     - Input P1dB at ss_cold: the follower current falls to 1.6 to 2.1 mA and the stretch goal is
       missed by up to 0.8 dB.
     - Margin on a stretch row
     - The follower carries at least 2.8 mA at every corner (about 4 mA at tt), CS 2.5 mA.
     - input_p1db (p1db bench, every corner). The stretch goal is still missed and listed open.
   * - DR-8
     - MIM spread with fixed inductors: the textbook 180-degree bit reads 183.5 degrees, 0.63 dB
       imbalance and -14.5 dB return loss at the cap-high corner, worse with a small low-pass
       return inductor.
     - Margin, bit budgets
     - Bits co-optimised over cap high and low and the on-resistance extremes; low-pass return
       inductor at least 40 nH in bit180 and 20 nH in bit45 and bit90.
     - the bits rows and the states rows at every corner.
   * - DR-9
     - Gain stage mu at 10 MHz with 5 pF series coupling is about 1.0005.
     - Margin
     - Shunt res_high_po at the ports, mu printed to five decimals, 1.2 allocated from 1 to
       10 GHz only.
     - stage_mu_10mhz and amp_stability (stability bench, every corner).
   * - DR-10
     - Gate resistors at ten times the gate reactance cost about 0.28 dB a bit.
     - Margin
     - Gate resistors at least fifty times the gate reactance.
     - the bit loss rows (bits bench); wakeup.
   * - DR-11
     - S21 at ss_hot: switch on-resistance rises about 1.8 times and the stage gain falls with
       RD not in poly, leaving the chain near -8.9 dB.
     - Puts s21 at risk
     - RD and Rf in res_high_po, bit90 optimised into the stage's simulated input impedance. The
       bit losses are allocated at tt, and the worst corner's loss is held in the chain with the
       gain stage by the chain allocation of -6 dB (restated, see RV-11).
     - s21 and chain_s21_allocation (states bench, every corner); the bit loss rows at tt (bits
       bench); stage_s21 (stability bench).
   * - R2-1
     - Headroom at a crossing of slow transistors with low poly: bias current goes as 1/R^2, so
       at ss, 1.62 V, 105 C with poly 10 percent low the RD drop rises by 1.22 and the cascode
       can leave saturation while all five corners pass.
     - Can break every gain-stage row
     - A pfet bleeds part of the CS current past RD and the cascode, so the RD drop no longer
       takes the stage out of saturation. The crossings are corners of their own configuration.
     - crossing_headroom and crossing_stability of ``signoff/crossings.toml`` at ss_hot_plow,
       ff_hot_vlow and ss_cold_plow.

3. Findings on the first whole circuit
======================================

The first whole circuit was read again after it landed, with its netlists, benches and measurement
scripts, the wake-up waveform and short runs of one bench at one corner on the schematic. The
findings below were fixed at their cause and no limit was eased. The table lists each failing
case with its fix and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 32 26

   * - ID
     - Failing case
     - Fix
     - Run and cover
   * - RV-1
     - A series switch at zero Vds takes its BSIM4 mode from the sign of a 1e-17 V residue. A
       source DC level of +1 uV or -1 uV moved the macro's RMS phase error from 0.93 to 0.76 or
       1.37 degrees at tt and from 2.34 to 2.66 or 1.83 degrees at ss_hot (peak 5.14 against 2.74).
     - The states bench runs every word with the source at +1 uV and -1 uV and prints every
       switch's Vds for each. The bits bench runs each bit with its ports in all four sign
       pairings. Both judge the worse case. The bit optimiser holds the worst pairing to its
       margin.
     - rms_phase_error, function_corners, amplitude_variation, s11, s22, s21 (states bench, every
       corner) and the bit rows (bits bench); design notes, section 13.
   * - RV-2
     - Nothing discharged ib, vb, g1, vcas or gsk when en fell. At ff_hot the supply averaged 133
       uA from 0.1 to 1.0 us and 44 uA from 1.0 to 2.0 us after the edge, while the bench read
       0.04 uA from the en-low operating point.
     - gain_stage makes the complement of en and pulls g1, vb, vcas and gsk to vss, and bias_gen
       pulls ib to vss. The powerdown bench starts active and drops en with a real edge.
     - powerdown_current (powerdown bench at ff_hot, mean from 1.0 to 2.0 us after en falls);
       design notes, section 16.
   * - RV-3
     - ready rose one clock after amp_on, while S21 was still 21.7 dB (tt) to 74.8 dB (ss_cold)
       below its settled value, and stayed high through the 30 to 47 ns that a word change blanks
       the output. The bench raised en close to the best phase of the clock.
     - ready rises six gated cycles (120 ns) after unmute or after the switches take a new word,
       and falls one cycle before they move. en is released 0.5 ns after a clock edge (wakeup
       bench) and about 1 ns before one after power-down (wakeup_pd bench), and both releases
       are judged. The switching time is measured.
     - wakeup, wakeup_ready, wakeup_ready_drop, wakeup_switching and wakeup_ready_time (wakeup
       bench, every corner); wakeup_pd_time, wakeup_pd_ready and wakeup_pd_ready_time (wakeup_pd
       bench, every corner); logic_bench with the new ready, a stopped clock and its restart;
       design notes, sections 14 and 22.
   * - RV-4
     - The headroom and p1db benches read each level after 30 ns, before the bias settled.
       Settled, the headroom at ss_hot_plow fell to -0.086 V (M10 under vcas, M2 at the stage's
       P1dB), and bias_settle read the bias generator's current, not g1 and vb (239 ns at tt).
     - Levels run 300 ns and the headroom figure includes M7 to M10. M10's gate moves to a tap
       of Rc, ib is eight times the reference, and M20 shorts R7 while muted.
     - stage_headroom, crossing_headroom (headroom bench, five corners and three crossings),
       bias_settle on g1 and vb (startup bench); design notes, section 17.
   * - RV-5
     - The MIM model has no bottom plate. C1 to C4 of the gain stage add 14 to 72 fF, and the
       stage's S11 fell to -18.5 dB at tt and -13.2 dB at ss_hot.
     - Bottom-plate loads on every MIM of the blocks that are not drawn (the drawn cores carry
       theirs in the extraction), then four retunes of the stage match.
     - stage_s11 and stage_s11_typical (stability bench), still missed and listed open; s11
       (states bench) holds; design notes, section 18.
   * - RV-6
     - The README's main job, ``make states CORNER=ss VDD=1.62 TEMP=-40``, exited 2 on a fresh
       clone, because make exported TEMP and iverilog took it as its temporary folder. ``make
       order`` had no recipe and exited 0.
     - CORNER, VDD and TEMP are kept out of the recipes' environment, the states bench no longer
       builds the sequencer, targets not built yet exit 2 with a message, and ``make help`` lists
       the targets.
     - ``.ci/run`` runs the main job on its clean clone after the tests.

4. Findings on the drawn cores, model, flow and datasheet
=========================================================

The landing with the drawn cores, the cascade model, the sequencer's flow and the datasheet was read
from a fresh clone, and copies of the states decks were rerun with one element changed at a time.
The table lists each failing case with its fix and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 32 26

   * - ID
     - Failing case
     - Fix
     - Run and cover
   * - RV-7
     - No bench moved an inductor. At ss_hot, bit180's low-pass series inductor 3 percent high
       gave 5.50 degrees of RMS phase error against 5, and the worst 1 percent combination of
       groups 5.27 degrees.
     - Every inductor group of a bit takes a tolerance factor. The tolerance bench runs the
       common 3 percent shifts, each group alone at 1 percent, and the worst combination with its
       mirror, at every corner, and the bits are centred over these cases. The datasheet gives the
       inductors as effective values at 2.4 GHz.
     - tolerance_rms, tolerance_amp_var, tolerance_s11, tolerance_s22, tolerance_s21 and the
       project budget tolerance_rms_budget (tolerance bench, every corner). The worst case is now
       4.48 degrees (ff_hot); the 3.5 degree budget stays open. Design notes, sections 22 and 23.
   * - RV-8
     - Magic counts metal4 over metal3 across every MIM top plate, about 4.5 percent of each MIM,
       and bit180 had been trimmed 6 percent to that netlist.
     - The bits are designed on the MIM's physical value with the count as an option of the
       model, and the tolerance bench writes a second netlist without the count from the one that
       signoff gives, at every run. No trim is made after layout.
     - The tolerance rows on both netlists; design notes, sections 22 and 23.
   * - RV-9
     - The RMS phase error spanned 1.27 (tt) to 3.80 degrees (ss_hot), and 1 percent of bit180's
       MIMs moved the macro by about 0.5 degree.
     - The three bits are centred together on the macro cascade, from the drawn cores' fitted
       wiring, over the five corners, both netlists, the switch modes and the tolerance cases, and
       redrawn. bit180's topology was kept; T sections or two sections an arm were not tried.
     - rms_phase_error (states bench, 2.30 to 2.96 degrees over the corners) and the tolerance
       rows; ``make centre-bits``; design notes, section 23.
   * - RV-10
     - Unmuting puts 0.32 V (ff_cold) and 0.21 V (tt) on rfout against 35 mV of signal, and en
       falling about 0.1 V.
     - The follower switch M6 takes its gate through 30 kohm (R20) with a 20 um MIM to vdd (C8),
       so the follower's output ramps over tens of nanoseconds at unmute. The four pull-downs of the
       bias nodes are weak (0.42/4 um), so the sink and the CS let go slowly when en falls. The
       wakeup bench now drops en at 1000 ns and records 100 ns after it.
     - wakeup_excursion (wakeup bench, every corner): the peak of rfout with the tone averaged
       out, at most 100 mV from en rising through unmute to after en falls; design notes, section
       27.
   * - RV-11
     - The records presented the switch mode as a dependence on the user's DC level, the noise
       figure's min and max were its best and worst states at tt, and the bit loss rows were
       judged at tt while DR-11 stated them at the worst corner.
     - The mode is recorded as an ambiguity of the model at zero Vds, bounded by the worse source
       sign and checked against modes forced by 10 nA at n1, n2 and n3. Datasheet ranges are taken
       over corners only, with the states' spread stated apart, and the noise figure is printed at
       every corner. DR-11 is restated: the bit losses are allocated at tt, and the chain holds
       the worst corner's loss.
     - modes_bounded (modes bench, ss_hot and ff_hot), noise_figure_corners (noise bench, every
       corner), chain_s21_allocation (states bench, every corner); datasheet sections 4 and 9.2;
       design notes, section 23.

5. Findings on the inductors, switch modes and compression
==========================================================

The macro with its bits centred on the drawn cores was read again against its parts and benches,
and copies of its decks were rerun. The table lists each failing case with its fix and the run or
row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 32 26

   * - ID
     - Failing case
     - Fix
     - Run and cover
   * - RV-12
     - The low-pass returns (bit45 29.6 nH, bit90 24.4 nH, bit180 82.5 nH) could not be built. The
       kit's spirals carry about 60 to 210 fF across them, and with such a capacitance across every
       inductor the macro read 52 to 66 degrees RMS, because the returns resonated at 0.4 to 1.5
       GHz. bit45's 9.2 nH high-pass shunts resonated near 3.9 GHz.
     - ind_q10 carries a capacitance fitted to the kit's spirals, with Q 10 at 2.4 GHz, and no
       inductor exceeds 6.5 nH (self-resonant above 5 GHz even with its capacitance 10 percent
       high). Each low-pass series inductor is split in two halves with one return at their tap.
       The bits are re-centred on that model, with the self-capacitance at plus and minus 10
       percent as cases of their own, and redrawn. The datasheet names every inductor as a part.
     - ``tests/test_inductor.py``, ``tests/test_dc_paths.py``; the tolerance rows (tolerance
       bench, every corner, cases selfcap_up and selfcap_down); datasheet section 9.3; design
       notes, section 26.
   * - RV-13
     - The forced-mode bench's 10 nA did not set the mode where bit45 passes DC (word 1 at ff_hot,
       n1 held at +16 nV by the source's +1 uV). The tolerance cases never took the common 3 percent
       together with the 1 percent spread.
     - The bench injects 1 uA. The combination and its mirror also run with the common 3 percent
       up and down on top, in the bench and in the centring's cost.
     - modes_bounded (modes bench, ss_hot and ff_hot); the tolerance rows (cases
       combination_common_up and _down, mirror_common_up and _down).
   * - RV-14
     - The compression bench drove state 0, while state 3 has 0.25 dB more gain at ff_hot, so the
       input P1dB read about 0.2 dB kind.
     - The bench takes one AC point of every word at 2.4 GHz and runs the compression in the word
       of highest gain at its corner. The measurement checks the word held in every record.
     - input_p1db (p1db bench, every corner), which prints the word as p1db.state; design notes,
       section 26.
   * - RV-15
     - Datasheet claimed every figure over all conditions and rows with self-capacitance atop
       inductor steps; S21 falls lower at ff, 1.62 V, 105 C, and RMS error and S11 fail.
     - Sections 3 and 9.3 say only what holds.
     - ``make datasheet``.

Two lesser remarks were taken as well. The wakeup_pd bench and the datasheet now call its 304 ns a
short power-down, name the wakeup bench (which starts from the power-down operating point) as the
cover of a long one, and say that its ideal hold switches act only before en falls. The bench
targets now refuse a supply at or below 0 V or a temperature below absolute zero before any run,
where ``make states CORNER=ss TEMP=-400`` had run for over five minutes with no word, and warn
outside the datasheet's 1.62 to 1.98 V and -40 to 105 C (``tests/test_conditions.py``).
