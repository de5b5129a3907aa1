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
