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
     - RD and Rf in res_high_po, bit losses allocated at the worst corner, bit90 optimised into
       the stage's simulated input impedance.
     - s21 (states bench, every corner); stage_s21 (stability bench).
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
