.. ----------------------------------------------------------------------------
.. design_review.rst -- review findings and the checks that cover them
.. ----------------------------------------------------------------------------

=====================
Suband design review
=====================

1. Findings
===========

The plan was reviewed before design work, and again later by reading the plan
against the specification. Each finding below gives the failing case, its
severity, the fix and the bench or row that covers it. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - HD3 near -37 dBc at tt with the pair at gm/Id 15 to 17 and followers
       with body effect.
     - serious
     - Pair near gm/Id 10 at mid code, followers in deep n-well with body
       on source. The pair later went to half the reference density (W=12)
       for the corner's temperature drift, which costs HD3 at the low codes.
     - hd3 row at every corner, hd3_slow_hot
   * - DR2
     - Non-MIM share of bq1 node a (12 %) makes the narrow range 3.7 times
       slower instead of 4.
     - serious
     - cpad cells pad the switched capacitance of each node to three times
       its whole wide-range capacitance, counted from its simulated
       parasitics.
     - range_ratio, range_ratio_mismatch
   * - DR3
     - Binary series trim segments give 3 % to 6 % steps and the -3 dB
       budget reaches 8 %.
     - serious
     - Nested segments, sized from the simulated Gm at each code (see SR4).
     - f3db_wide at its twelve points
   * - DR4
     - Sense resistors load a node most at code 0.
     - moderate
     - 500 kOhm sense pairs, three on a node take under 5 % of Gm at code 0.
       Q loss is absorbed in the capacitor ratios at the tt code.
     - ac, stab
   * - DR5
     - Output offset had no budget, 10 mV with small loads and sinks.
     - moderate
     - Loads of 7 units of W=24 L=8 and tails of 192 um^2.
     - offset (stretch)
   * - DR6
     - A settling time counted from 90 % of the ramp measures the ramp.
     - moderate
     - Settling counted from the end of the ramp, input common mode ramps
       with the supply.
     - startup
   * - DR7
     - Common-mode loops differ by node, code and range.
     - moderate
     - Stability and start-up benches run codes 0 and 15 in both ranges.
     - cm_phase_margin, startup
   * - DR8
     - One cmfb per node contradicts the specification.
     - moderate
     - One low-gain cmfb for each gm cell, driving only its own pcm.
     - cm_phase_margin
   * - SR1
     - Breaking one of three loops on a node with the other two closed reads
       at most L/(3+2L), so a poor joint margin shows no crossover at all.
       The simulated single breaks at node a peak at 0.44.
     - serious
     - The stab bench also breaks all three loops of node a together and
       reports that joint margin for each of the three transconductors.
       Single breaks stay as an extra check.
     - cm_phase_margin
   * - SR2
     - A bias stuck in its zero-current state would equal its own final
       values and pass a settling test.
     - serious
     - The startup bench takes its reference from a separate operating point
       at the same corner and code, refuses one that draws under 50 uA, and
       fails when any current or common mode ends outside its tolerance.
     - startup
   * - SR3
     - The constant-gm bias raises the pair current when hot, so the tails
       and loads lose headroom at ss, 85 C and 1.62 V.
     - moderate
     - PMOS loads of W/L 3 at L=8, tails of W/L 1.5, a cascoded bias core and
       a replica pbias diode so that currents and common modes hold over the
       supply. The slow corner hot at its trimmed code still has little
       margin (doc/design_failures.md).
     - f3db_wide at 85 C, hd3_slow_hot
   * - SR4
     - Series segments cannot give even steps because the corner moves as
       1/(Rb + k Rdeg).
     - moderate
     - Each higher bit bypasses a span that also holds part of every lower
       bit. `make trim` gives steps of 3.3 % to 4.7 % at tt, ss and ff.
     - f3db_wide, make trim once built

2. Review of the first landing
==============================

The landed schematic was simulated at its trimmed codes and at the passive
crossings. The findings below keep their numbers. Figures in the fix column
come from `signoff sim` on the filter with bq2 extracted unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - RV1
     - HD3 is set by the pair's bias point: gm/Id near 15 at the trimmed code
       of tt and ff, -43.3 dBc at tt and -37.1 dBc at ff.
     - serious
     - Open. The trim acts on g through the bias resistor, so a low-passive
       die carries about 4.6 times its trimmed g at code 15, and in strong
       inversion about 20 times the current. Narrower pairs with wider tails
       met -40 dBc at ff but broke the top codes or raised the noise of the
       hot high-passive crossing above 400 uVrms (doc/design_failures.md,
       entry 21). The pair is unchanged; `.ci/run` reads -37.1 dBc at ff
       and -30.7 dBc at ss_rc_low.
     - hd3 at five corners, make crossings
   * - RV2
     - The passive crossings fail HD3: -31.3 dBc with slow transistors and
       low passives at -40 C.
     - serious
     - Both crossings are corners of the project's configuration (ss_rc_low,
       ff_rc_high), so every locked row runs there. HD3 at ss_rc_low is open
       with RV1.
     - every row at ss_rc_low and ff_rc_high
   * - RV3
     - The -3 dB budget fails for a die trimmed half a step off.
     - serious
     - The project row f3db_die applies the simulated drift of the trimmed
       code to 14 MHz moved by half the local step. With the nbias units at
       L=2 it reads 12.93 MHz at ss and 12.94 MHz at ff_rc_high at worst,
       within 12.88 to 15.12 MHz at every corner (doc/design_failures.md,
       entry 29). The drift beyond the resistor's own coefficient is not
       under 1.5 %: the drift bench prints -2.07 % (tt) to -2.84 % (ss).
     - f3db_die
   * - RV4
     - The trim range has no margin: ss trims to the top code.
     - serious
     - A ladder with 5 % steps latched at code 15, and one with 4.5 % steps
       cost the worst die its pass. With the nbias units at L=2 the ladder
       lifts codes 13 to 15 by 1 %: `make trim` puts tt on 8, ss and
       ff_rc_high on 13, ff and ss_rc_low on 2, two codes from either end at
       every corner and crossing (doc/design_failures.md, entry 22).
     - make trim
   * - RV5
     - Common-mode loops at the top code: at ff, code 15 the return ratio of
       node b's loop starts at -180 degrees.
     - moderate
     - The node common mode is taken from the supply (CR rows below), so the
       tails gain 0.22 V at 1.98 V and the positive loop between the nodes
       falls away, and the cmfb's Rd is halved so that the top code keeps a
       loop gain above 1 (doc/design_failures.md, entry 25).
     - cm_phase_margin, startup at five corners
   * - RV6
     - The output common mode is not stated.
     - minor
     - The README's port table gives it, with its dependence on the supply.
     - README

3. Review of the native pair plan
=================================

A plan that made the pair a native nfet_03v3_nvt at L = 0.9 um was reviewed
by a reader given only the specification and that plan. Device-level decks
confirmed the 0.47 V of VGS that it saves. The plan was not taken.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - NR1
     - No pair width meets gm/Id 9 at the cold low-passive code and keeps VGS
       under 1.1 V at code 13 of the hot high-passive crossing.
     - serious
     - Plan not taken. A prototype also showed the native pair at the edge
       of saturation (VDS - VDSsat 0 to 0.12 V), because its drain sits at
       its gate's common mode and its threshold is near zero.
     - none, not built
   * - NR2
     - At the plan's own currents the cold crossing returns to gm/Id 14.6 and
       a cell HD3 of -41.7 dBc.
     - serious
     - Plan not taken.
     - none, not built
   * - NR3
     - Two spare codes at each end need every step between 4.39 % and 4.5 %.
     - moderate
     - Steps up to 5 % would be needed; see RV4.
     - make trim
   * - NR4
     - The trimmed -3 dB budget sums to 8.65 %.
     - moderate
     - Covered by the f3db_die row.
     - f3db_die
   * - NR5
     - The native pair's mismatch gives 13 to 18 mV of output offset.
     - minor
     - Plan not taken.
     - offset (stretch)
   * - NR6
     - A start-up leg that senses a native reference gate cannot tell a
       running core from a dead one.
     - moderate
     - Plan not taken.
     - startup
   * - NR7
     - The native pair brings thick-oxide rules and a marker layer into the
       drawn core.
     - minor
     - Plan not taken.
     - drc, lvs

4. Review of the node common-mode change
========================================

The change that sets the integrator common mode from the supply was reviewed
by a reader given only the specification and the changed plan, before the
cells changed. Its findings and what was done about each follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - CR1
     - At ff, 85 C, 1.62 V and code 15 a divider at 0.70 of the supply gains
       the tails only 34 mV, so the positive loop keeps 0.6 of its old gain.
     - serious
     - The divider was first set to 3/4 of the supply, as proposed. That
       took 0.1 V from the loads at 1.62 V, and f3db_wide at ff_rc_high,
       85 C, 1.62 V fell to 12.57 MHz. It is now three like res_high_po
       units at 2/3 of the supply (1.08 V at 1.62 V, 1.32 V at 1.98 V), so
       the fast, hot, low-supply point keeps the first landing's 1.1 V. It
       is run at its trimmed code and code 15 by `make crossings`, where its
       figures are listed.
     - make crossings, cm_phase_margin
   * - CR2
     - The tails' voltage now moves with the supply, which moves Gm and the
       corner by about 1.3 %.
     - moderate
     - Measured: at tt, code 8, -40 C the corner moves 2.9 % from 1.62 V to
       1.98 V. f3db_wide holds it, f3db_die carries it, and the term is
       recorded in doc/design_failures.md, entry 23.
     - f3db_wide, f3db_die
   * - CR3
     - Tables and ports of the plan no longer match the circuit.
     - minor
     - The README gives nodecm, the bias's vcmi port and the output common
       mode.
     - README
   * - CR4
     - Supply ripple reaches every node and both outputs at the divider's
       ratio up to about 5 MHz.
     - minor
     - No row limits it. The README states it with the output common mode.
     - README

5. Review of the second landing
===============================

The landed circuit (every row but HD3 met at five corners, bq2 drawn and
extracted) was read and run: the leaf netlists of gm and bias, the
headroom, crossing and trim records, the drawn core's GDS for its
bounding box and MIM area, and a clean clone's `.ci/run` on a machine
that had only the tools that `.ci/run` installs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV7
     - HD3 misses at ff (-37.1 dBc, code 2) and ss_rc_low (-30.7 dBc,
       code 2): the code acted on g alone, so r fell near 0.5 at the low
       codes and the pair ran at gm/Id 17 to 20.
     - serious
     - The code switches a bridge in every cell's degeneration together
       with the same bridge as Rb (section 7), so r stays near 1.5 at
       every code. Results are in the README's table.
     - hd3, hd3_slow_hot, make crossings
   * - RV8
     - A clean clone without matplotlib stopped at test collection, exit 2,
       because `.ci/run` installed numpy and pytest only.
     - serious
     - Every Python package that a bench, test or make target imports is
       listed once in requirements.txt, and `make deps`, which `.ci/run`
       and every Python target call, installs them where one does not
       import.
     - `.ci/run` on a clean clone with a fresh Python environment
   * - RV9
     - bq2's bounding box was 241,400 um^2 for 19,500 um^2 of MIM plate,
       twelve times.
     - moderate
     - The redrawn bq2 places each cell above the array that it drives,
       but its eight cells with their bridges take about 200,000 um^2
       alone. The box is 368,800 um^2, 13.0 times its 28,300 um^2 of plate
       in use. Not met, listed (doc/design_failures.md, entry 33).
     - make layout prints both areas
   * - RV10
     - The corner's drift beyond the resistor's own coefficient read
       -2.07 % to -2.84 % against a budget of 1.5 %.
     - moderate
     - Measured again with the bridge by the drift bench. At tt, code 5,
       85 C alone moves the corner -3.45 % (the resistor gives about
       -2.9 %) and 1.62 V alone -1.6 %, of which the gm cell gives -0.9 %
       through its tail current.
     - f3db_die, drift bench's res_drift_excess_pct

6. Review of the plan's trimmed degeneration
============================================

Section 12 of the plan (the code trims the degeneration too) was reviewed
by one reader given the specification, the plan and the landed records,
before any cell changed. Its findings and what became of each follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR1
     - r held at 1 leaves ss_rc_low near -37 dBc at its trimmed code.
     - serious
     - r near 1.5: the bias's M2 is 5.8 times M1 and Rb is four times the
       cell's Rdeg at every code, which gives r = g/Gm - 1 of 1.41 to 1.66
       over every code, corner and point of the one-cell prototype.
     - hd3 at ss_rc_low and ff, make crossings
   * - TR2
     - A pair at gm/Id 10 cannot be biased at 1.62 V.
     - serious
     - The gm/Id budget is dropped and the pair stays W = 12 um, L = 1 um.
       The current budgets are 2 times at the trimmed code and 6 times
       over every code (doc/headroom.md).
     - make headroom, f3db_wide, hd3_slow_hot
   * - TR3
     - The tails' noise at r = 1.5 takes the fast dies near 410 to
       425 uVrms.
     - serious
     - bq2 runs at half impedance as bq1 does: each of its cells is placed
       twice with its own cmfb and every node capacitor is doubled.
     - noise at every corner
   * - TR4
     - Capacitance on the sources leads the cell's phase and moves the
       wide corner, the range ratio and bq2's Q with the code.
     - serious
     - Bridge branches of the 0.35 um unit with their switches at the
       midpoints. The extraction put about 44 fF from each source to vss
       and 23 fF between the sources, mostly wiring, so the capacitor plan
       was derived again for both ranges (entry 32). The source buses are
       now drawn apart (34 fF to vss, 3 fF between). At one corner the
       range ratio moves by 0.0015 from code 2 to code 14; its spread over
       the corners comes from the MIM corner (entry 35).
     - range_ratio, range_ratio_mismatch, bq2_q
   * - TR5
     - Equal conductance steps break a 3 % to 4.5 % step budget.
     - serious
     - The linear law is kept and the budget restated per end: at most
       3.6 % over codes 11 to 15 and 6 % over codes 0 to 4. The extracted
       filter's steps (doc/trim_table.md) run 6.3 % to 6.7 % from code 0
       to 1 and up to 3.95 % over codes 11 to 15, so both are missed.
     - make trim, f3db_die

7. Review of the bridge cell and ladder
=======================================

The concrete cell and ladder (branch values, switch sizes and r, with the
one-cell and whole-filter prototype figures) were reviewed by one reader
given only the specification and Section 12 with that cell, before the
cells changed. The reader worked by python arithmetic and single-device
and single-bridge ngspice decks on the kit's models; no filter, loop or
start-up was simulated. Its findings and what became of each follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - No capacitor plan gives two spare codes at each end: the passive
       spread at code 0 is 1.755, codes 1 to 14 span 1.735, and two spare
       codes need Gu/Gfix of at least 0.080, a first step of 8 %.
     - moderate
     - BR3's fix lowered the spread to 1.718. The extracted filter trims
       ff and ss_rc_low to code 2, tt to 7, ss to 13 and ff_rc_high to 14,
       so ff_rc_high keeps one spare code. Listed as spare-codes
       (doc/design_failures.md, entry 31).
     - make trim at every corner
   * - BR2
     - The specification describes degeneration that halves the code's
       leverage and a span of +-25 %. The bridge gives full leverage and
       a span of 1.9 from code 0 to 15, about +-31 %, which the kit's
       spread of +-27 % at code 0 needs. r = g/Gm - 1 is near 1.5, where
       the specification gives gm·Rs near 1.
     - moderate
     - The README and the datasheet state the full leverage, the span
       and r, and why. The specification's trim (a constant-gm bias
       against a trimmed res_high_po matched to the degeneration, one
       4-bit code, the corner tracking R·C) stands.
     - doc/trim_table.md (codes 0 and 15 at every corner)
   * - BR3
     - The 0.35 um unit's effective width follows the transistor
       corner's poly width, +-3.4 % of R, so the crossings spread 1.422
       in R against 1.376 with the 0.69 um unit.
     - moderate
     - The fixed resistors of the cell and of Rb are on the 0.69 um unit
       (L = 8.27 um, 4.43 kOhm). The branches stay on the 0.35 um unit for
       their low capacitance.
     - make trim at the crossings
   * - BR4
     - The pair current over every code and point spans 6.4 times against
       the budget of 6.
     - minor
     - Recorded by `make headroom` (doc/headroom.md, sections 4 and 5) and
       listed where missed.
     - make headroom
   * - BR5
     - The prototype's steps are 6.2 % at code 0 and up to 3.7 % over
       codes 11 to 15, against 6 % and 3.6 %.
     - minor
     - Kept, because a smaller Gu/Gfix costs the range that the spread
       needs. Listed with TR5.
     - make trim
   * - BR6
     - The prototype's r = g/Gm - 1 includes gmb·Rdeg; the literal g·Rdeg
       is 1.32 to 1.40 at tt.
     - minor
     - r is g/Gm - 1, the figure that sets the cell's linearity, in every
       project record.
     - make crossings (Gm and HD3 of one cell)
   * - BR7
     - The 8 um MSB switch is 1.19 % of its branch at ss with R low,
       85 C, 1.62 V.
     - minor
     - The switches are 10, 5, 2.5 and 1.25 um in the cell and half that
       in Rb.
     - bq2 LVS of the switch sizes, f3db_die
   * - BR8
     - The kit's resistor model and Magic's extraction carry no fringe
       capacitance of the bridge, about 14 fF a side, about 0.2 degree
       more phase lead at code 0.
     - minor
     - No fix: the lead is small against the extracted wiring of TR4,
       which the capacitor plan absorbs.
     - range_ratio, bq2_q

8. Review of the tuning mode
============================

Section 13.1 of the plan (a master integrator timed against the reference
clock and a 5-bit search) was reviewed before the cells changed, by a reader
who had only the specification and that section. Each finding was worked to
a failing case, and each fix below is in the landed circuit or stands as an
open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TU1
     - An ss or ff_rc_high die (MIM +11.5 %) with a master node that is
       nearly all MIM raises the master's Gm/Cr reading by about 10.5 %,
       while the filter's wide nodes, with much non-MIM capacitance, move
       about 6.9 %. The tuned corner lands about 3.5 % high there and
       3.5 % low at ff and ss_rc_low.
     - serious
     - The master's node is built from the filter's capbank and cpad
       units with their range switches off, plain MIM for the bulk, and a
       share pad of inverted gate capacitance in mctl, so that the MIM
       corner moves it as it moves the filter: with the MIM capacitance
       per area raised 11.5 %, the master reads 7.9 % slower and the
       filter's corner falls 7.7 % (direct runs at tt, code 14).
     - f3db_auto at every corner
   * - TU2
     - Four bits and a threshold half a code-0 step above the target
       leave an ss die near code 13 up to 3.3 % high, and the listed
       terms already sum to 5 %.
     - serious
     - A fifth branch th of half the t0 conductance in every bridge and
       in Rb, driven only in auto mode. The static code and its table did
       not move (`make trim`: the same codes, within 0.08 %). The th step
       is 2.0 % to 3.9 % and the step after it 0.65 % to 2.5 % at tt, so
       the largest half step is 1.9 % against 1.7 % (listed as
       th-half-step).
     - f3db_auto at every corner, make trim
   * - TU3
     - The host releases rst_n at the end of a 1 us ramp, the first
       trials read a master with too little tail current as slow, and the
       run can end at code 15 with done high. With rst_n tied high no run
       starts.
     - serious
     - The bias gives ready from its start-up leg (high once nbias is
       established and su is low), which holds the logic in reset through
       a two-stage synchroniser; a wait of 100 clocks follows. A tied-high
       rst_n gets its run when ready rises.
     - tuner_failures (ready late and falling); the start-up run with the
       tuner is not built yet (tune-after-ramp in signoff/pending)
   * - TU4
     - One gm and cmfb block of bq2 takes 25,900 um^2, so the whole
       filter drawn that way does not fit 0.40 mm^2.
     - serious
     - Not in this change: the block is redrawn before bq1, the bias and
       the master are drawn.
     - bq2-area in signoff/pending
   * - TU5
     - The master cell alone draws about 100 uA at ss, 85 C, so its cmfb,
       divider, comparator and logic share the rest of 150 uA.
     - serious
     - 250 uA while tuning and 1 uA after done. The master is the
       filter's own cell, its tails and cmfb are switched off through
       nbm, and the divider and comparator have enables.
     - tune_current and idle_current at every corner
