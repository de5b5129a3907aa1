# Suband design failures

Each entry is a failure met while designing, with its cause and fix. Figures
come from the schematic, in ngspice with the PDK's combined model library.

## 1. Common-mode amplifier out of headroom at 1.62 V

- **Failed:** at tt, 85 C and 1.62 V every node of bq1 latched, node a at 1.33 V
  and node b at 0.63 V, and the filter gain fell by 44 dB.
- **Cause:** the standard pfet_01v8 diode loads of the cmfb need a VSG of about
  1.35 V, so the drains of its NMOS pair sat below their common source.
- **Fix:** every PMOS except the start-up pull-up is pfet_01v8_lvt.

## 2. Common-mode amplifier tail starved at high current

- **Failed:** with the cmfb pair at W=1 L=4 the same latch returned at 85 C, and
  at code 15 every common-mode loop had a gain under 0.1.
- **Cause:** the narrow pair needed more VGS than the 1.1 V input common mode
  leaves, which pushed its tail into triode at the high codes.
- **Fix:** a W=2 L=2 pair with split tails and a 57 kOhm resistor between the
  sources, so the loop transconductance stays near 1/Rd at every code.

## 3. Common-mode pole at 1.5 MHz

- **Failed:** the joint loop of bq1 node a had about 20 degrees of margin.
- **Cause:** the pcm loads were L=8 devices, so the cmfb diode drove over 5 pF.
- **Fix:** the pcm share of each load is one short PMOS unit (W=6 L=2) mirrored
  one to one from the cmfb diode. The worst margin at tt is now 83 degrees.

## 4. Loads in triode when hot at low supply

- **Failed:** at tt, 85 C and 1.62 V the trimmed corner fell 20 % and the gain
  by 1.6 dB.
- **Cause:** the constant-gm bias raises the pair current by about 60 % when
  hot, and the W/L 1.3 loads left saturation.
- **Fix:** PMOS units of W/L 3 at L=8 and NMOS units of W/L 1.5.

## 5. Corner frequency drift over temperature

- **Failed:** with the pair at the reference's current density the trimmed
  corner at tt moved from -11.7 % (85 C, 1.62 V) to +7.7 % (-40 C, 1.98 V).
- **Cause:** besides the 514 ppm/K of res_high_po, gm times Rb drifts in
  moderate inversion, and node losses grow when hot.
- **Fix:** the pair runs at half the reference density. W=16 gave -6.9 % to
  +5.4 % but HD3 of -38.2 dBc at ff (see 6). W=12 gives -5.8 % to +5.6 % at tt.

## 6. HD3 at the fast corner

- **Failed:** with a W=16 pair, HD3 was -38.2 dBc at ff, code 2.
- **Cause:** the fast corner trims near code 1, where the pair carries little
  current and its degeneration factor is near 0.6.
- **Fix:** W=12 gave -40.8 dBc at code 3, but once the trim range was
  recentred the fast corner trims to code 1 and misses again. Entry 12 keeps
  the attempts.

## 7. Q about 4 % low

- **Failed:** bq1 showed Q 0.519 against 0.541 and bq2 1.249 against 1.307.
- **Cause:** sense resistors and output conductance load every node.
- **Fix:** the capacitor ratios CA/CB are raised by 8 % in bq1 and 10 % in bq2.

## 8. Slow supply start-up

- **Failed:** the supply current settled 24 us after a 1 us ramp.
- **Cause:** about 180 pF of load gates hung on the core's own diode.
- **Fix:** pbias comes from a diode at four times the core current, fed by an
  NMOS sink of eight units. Start-up now settles in under 10 us at tt.

## 9. Model parameter check at the slow corner

- **Failed:** ngspice stopped at ss with "Pclm is not positive" for the
  start-up pull-up, pfet_01v8 W=0.42 L=20.
- **Cause:** that geometry falls in a model bin with a negative parameter at ss.
- **Fix:** L=10, which every corner accepts.

## 10. Corner frequency moved with the supply

- **Failed:** at tt and code 8 the trimmed corner rose 3.1 % from 1.62 V to
  1.98 V, and the node common modes sat 40 mV to 100 mV above vcm.
- **Cause:** the core's M2 and the pbias sink saw their drains move with the
  supply, so the core current rose 5.6 % and the loads outgrew the tails.
- **Fix:** a cascode at vcm on M2 and a replica pair device at vcm above the
  pbias sink. The core current now moves 1.2 % over the supply range and the
  nodes stay within 13 mV of vcm.

## 11. Slow corner hot at low supply

- **Failed:** f3db_wide at ss, 85 C and 1.62 V was 12.67 MHz at code 14,
  against 12.88 MHz.
- **Cause:** the slow corner trims to a high code, where the pair carries its
  most current, and node losses lower both Q values by about 5 % when hot.
- **Fix:** the supply fix of entry 10 brings it to 13.22 MHz. The slow corner
  now trims to code 15, 1.6 % above 14 MHz, so trimmed exactly it would sit
  near 13.0 MHz. It also uses the top code, so the trim range has no margin
  left on that side.

## 12. HD3 at the fast corner, attempts

The limit is -40 dBc. Each attempt below was run with `signoff sim
signoff/suband.toml hd3 --corner ff` on the schematic.

| attempt | change | ff code | HD3 | what it cost |
|---|---|---|---|---|
| 1 | pair W=16 L=1, half the reference density | 2 | -38.2 dBc | none, baseline |
| 2 | pair W=12 L=1 | 1 | -37.9 dBc | none; -40.8 dBc at code 3 before the trim range was recentred |
| 3 | pair W=8 L=1, the reference density | 4 | -42.1 dBc | ss leaves the trim range, ss hot falls to 12.0 MHz |
| 4 | pair W=16 L=2 | 4 | -40.2 dBc | range ratio 0.240, ss hot 12.6 MHz |
| 5 | W=12 with 3 % more capacitance, so more current | 3 | -38.6 dBc | ss hot 12.8 MHz |

The fast corner trims to a degeneration factor near 0.6 whatever the sizes,
because its resistors and capacitors are both low. The pair current at that
point sets HD3, and every change that raises it also raises the slow corner's
current at its high code, where headroom runs out. The design keeps W=12 with
the supply fix of entry 10 (-37.1 dBc) and lists the row as pending.

## 13. Common-mode latch at the fast corner, code 15

- **Failed:** at ff, 85 C, 1.98 V and code 15 the plain operating point of
  `make sch` finds bq2 latched, node a at 1.46 V and node b at 0.87 V, and
  the stab bench finds a negative loop gain at DC for each node b loop with
  its own loop broken. A supply ramp still reaches the right state, and the
  fast corner trims to code 2.
- **Cause:** at that current the tails leave saturation, so a gm cell passes
  its input common mode to its output. Node b of a biquad feeds node a
  through the feedback cell and node a feeds node b through the integrator,
  which closes a positive common-mode loop around the cmfb loops.
- **Fix:** not found yet. Tails of W/L 3 removed the latch from the operating
  point but not the negative loop gain. Listed in signoff/pending. The
  startup bench now refuses an operating point whose integrator nodes sit
  more than 100 mV from vcm.

## 14. Notes from cell checks

- A fingered NMOS of k fingers conducts about 8.5 % more than k single-finger
  units at one gate voltage. Every mirror in the design therefore uses the
  same finger width, and the nbias diode has four fingers.
- In the wide range the bottom plates of the switched units float. With a
  0.4 V peak per side the switch node dips below vss and the off switch
  conducts, pumping the node by 77 mV. At the 50 mV per side of normal
  operation it stays within 16 mV. This was checked at tt only.

## 15. Common-mode latch at ss_rc_low, code 15

- **Failed:** at ss with low passives, 27 C, 1.8 V and code 15, the plain
  operating point finds bq1 node a at 1.24 V, bq2 node a at 1.53 V and both
  node b at 0.82 V to 0.94 V, against vcm at 1.10 V. The trim search takes
  its AC from that point and reads 16.3 MHz at code 15 against 23.0 MHz at
  code 14 (`make trim`). After a 1 us supply ramp and 40 us the same nodes
  sit within 31 mV of vcm.
- **Cause:** not analysed. It has the signs of the latch of entry 13.
- **Fix:** none yet. The corner trims to code 2, and the stab and startup
  benches, which run code 15 at the corner's own -40 C and 1.62 V, passed
  there in the faults check's clean run.

## 16. Layout script broke the resistor generator

- **Failed:** `make layout` drew no res_high_po, and Magic reported
  `wrong # args: should be "snap value"` inside the generator.
- **Cause:** the script defined a procedure named `snap`, which replaced
  Magic's own `snap` command that the generator calls.
- **Fix:** the grid procedure is named `on_grid`.

## 17. MIM units too close to the next plate

- **Failed:** 2095 Magic errors capm.11 (MIM cap spacing to unrelated metal3
  below 1.34 um) with capacitor rows at an 8.0 um pitch.
- **Cause:** the capm of one unit sat 0.8 um from the metal3 plate of the
  unit above it.
- **Fix:** row pitch 8.6 um.

## 18. PMOS loads too far from their well tap

- **Failed:** LU.3 (p-diffusion within 15 um of an n-tap) on every 24 um load
  unit, and nwell.4 on the row's well.
- **Cause:** one n-tap strip below a row of 24 um high units.
- **Fix:** every PMOS row gets a second n-tap strip above its units.

## 19. Dummies left floating

- **Failed:** LVS counted 44 nfet_01v8_lvt against 16 and 32 res_high_po
  against 16, because no dummy was dropped.
- **Cause:** a net with buses on both sides of a row (vss, vdd) got its stubs
  on the lower bus only, so dummy gates and the upper ends of dummy resistors
  floated, and a floating dummy is a device.
- **Fix:** the row procedure wires each net on each of its sides.

## 20. Extracted bq2 slower than its schematic

- **Failed:** the bq2 bench (`signoff sim signoff/bq2.toml q --corner tt`)
  gave f0 = 10.24 MHz and Q = 1.247 from the extracted layout against
  14.49 MHz and 1.289 from the schematic. In the whole filter at tt
  (`signoff sim signoff/suband.toml ac --corner tt`) the trim moved from
  code 8 to 13, and range_ratio fell to 0.279.
- **Cause:** the wide-range node capacitance grows by about a third. Magic
  adds 4.9 fF between the plates of every 7 um MIM unit and about 3 fF from
  each floating bottom plate to the substrate, and the wiring adds about
  0.54 pF to each side of node a and 0.25 pF to node b. The switched share
  stays the same, so the narrow range is no longer four times slower.
- **Fix:** partly. A narrower channel at a wider pitch, with the two sides of
  each node never adjacent, raised f0 to 10.68 MHz and Q to 1.259. The
  capacitor plan of bq2.spice (fixed and cpad counts) has to be derived
  again from the extracted node capacitance, and a floorplan with the arrays
  beside the gm outputs would shorten node a. Listed in signoff/pending.

## 21. HD3 at ff and at ss_rc_low, attempts with a narrower pair

The limit is -40 dBc. Entry 12 holds the first five attempts. Each attempt
below was run from the schematic with the shared trim search at 27 C and
1.8 V and the hd3 and noise benches at the corner's own temperature and
supply. The tails in attempts 7 to 10 are 16 units of W=6 L=1 (the landed
tails are 8 units of W=6 L=4), with the nbias diode, the replica sink, the
cmfb tails and the buffer sinks on the same unit.

| attempt | change | ff | ss_rc_low | what it cost |
|---|---|---|---|---|
| 6 | native nfet_03v3_nvt pair, reviewed as a plan (doc/design_review.rst, NR1 to NR7) | | | the pair's drain sits at its gate's common mode, so with a threshold near 0 V it leaves saturation at the top codes |
| 7 | lvt pair W=7.5, pcm share a quarter of the load | -42.6 dBc | -35.9 dBc | noise at ff_rc_high 473 uVrms; ss trims to code 15 |
| 8 | lvt pair W=6 | | -40.3 dBc | codes 13 to 15 collapse once the ladder is recentred |
| 9 | lvt pair W=4.5 | | -46.1 dBc | ss and ff_rc_high leave the trim range; recentred, every corner loses codes 12 to 15 |
| 10 | W=9, recentred ladder, pcm share a quarter or a half | -39.8 dBc | -33.3 dBc | noise at ff_rc_high 486 uVrms; code 15 latches at tt and ss |

The three limits meet at the same devices. HD3 at the coldest low code wants
the pair's current raised for the same g, which is a narrower pair. The top
code of a low-passive die then needs a wide, short tail to stay saturated,
because the trim acts on g through the bias resistor and a low-passive die's
code 15 carries about 4.6 times its trimmed g. A wide short tail has a large
gm, and the split tails put their noise current straight into the output:
at ff_rc_high the tails already give about half of the output noise. The
pair stays at W=12 L=1 with the landed tails, and hd3 stays on
signoff/pending at ff (-37.0 dBc) and ss_rc_low (-31.0 dBc). With bq1 at
half impedance and the nbias units at L=2 (entries 27 and 29), `.ci/run`
reads -37.1 dBc and -30.7 dBc.

## 22. Two spare trim codes at each end

- **Failed:** ss and ff_rc_high trim to code 14, ff and ss_rc_low to code 1
  or 2, so a die slower than the ss model has one code left.
- **Cause:** the passive spread is 1.69 between the ss and ff families, so
  codes 2 to 13 need steps of at least 4.4 %, and the ladder steps 4.2 %.
- **Attempt 1:** a ladder refitted for 5 % steps (Rf 46.1 um, Rx3 89.1 um,
  Rx2 39.2 um, Rx1 19.1 um, Rx0 9.6 um) trims tt to 8, ss and ff_rc_high to
  13 and ff and ss_rc_low to 2. Code 15 at ss, 27 C, 1.8 V then reads
  9.93 MHz against 14.55 MHz at code 14: the bias gives about 150 uA a pair
  device and bq2 latches with its tails in triode. A pcm share of half the
  load removed the latch at 27 C but took the joint margin of bq1 node a to
  25.6 degrees at tt, and ff at 85 C, 1.98 V still latched.
- **Attempt 2:** with bq1 at half impedance (entry 27), the ladder was
  refitted for 4.5 % steps from the law that the trim table follows within
  1.2 %, f = K / (Rb + 144 um) with Rb the ladder's length at W 2.85 um:
  Rf 52.69, Rx3 87.18, R32 13.94, R31 6.73, R30 2.80, Rx2 40.12, R21 2.35,
  R20 0.53, Rx1 19.10 and Rx0 9.03 um. `make trim` in a copy then trimmed
  tt to code 8, ss to 13 (13.988 MHz), ff_rc_high to 13 (14.074 MHz), ff
  and ss_rc_low to 2, so two codes were left at each end, and code 15 at
  ss read 15.150 MHz with no latch. The local step at code 13 is 4.11 %
  at ss and 4.21 % at ff_rc_high, against 3.8 % and 3.9 % at code 14 of
  the landed ladder, and `signoff sim signoff/suband.toml drift` gave
  f3db_die 12.822 MHz at ss and 12.830 MHz at ff_rc_high, where the landed
  ladder gives 12.838 MHz and 12.887 MHz. The spare codes would cost the
  worst die at ff_rc_high its pass, so the ladder was not landed.
- **Attempt 3:** a graded ladder, 3.9 % steps over codes 0 to 4 and 11 to
  15 and 4.8 % between, keeps the worst die's local step while widening the
  span. Fitted by least squares to the same law, the binary ladder with its
  t3 and t2 corrections cannot hold it: the fit wants R20 below zero, and
  with R20 at zero its steps run from 3.7 % to 5.8 % (5.8 % at code 7 to
  8) and 4.3 % to 4.4 % over codes 12 to 15. It was fitted, not simulated.
- **Left after three attempts:** the spare codes and the worst die asked
  for opposite steps: two spare codes need 4.1 % or more on average over
  codes 2 to 13 once the nearest-code choice is counted, and f3db_die kept
  its pass at ff_rc_high only with a local step of about 3.9 % or less at
  the trimmed code.
- **Fix:** with the nbias units at L=2 (entry 29) f3db_die had margin
  again, and the landed ladder's one short step, 3.5 % from code 12 to 13,
  was what kept ss on code 14. The ladder was refitted to the same law
  with codes 13 to 15 lifted 1 % against codes 0 to 12 and every other
  step kept: Rf 58.93, Rx3 81.13, R32 14.42, R31 6.95, R30 2.58, Rx2
  36.82, R21 2.64, R20 0.50, Rx1 16.87 and Rx0 8.15 um. `make trim` gives
  code 8 at tt, 13 at ss (13.811 MHz) and ff_rc_high (13.872 MHz), and 2
  at ff and ss_rc_low, so two codes are left at each end of every corner.
  The local step at the trimmed code is 3.76 % at ss and 3.90 % at
  ff_rc_high, and `signoff sim signoff/suband.toml drift` gives f3db_die
  12.932 MHz at ss and 12.938 MHz at ff_rc_high. Code 15 carries about
  8 % more current than before (Rf from 61.26 um to 58.93 um).

## 23. Corner frequency moves with the supply

- **Failed:** with the nodes at three quarters of the supply, the trimmed
  corner at tt, code 8, -40 C rose 3.3 % from 1.62 V to 1.98 V (14.38 MHz
  to 14.85 MHz), where the nodes at 1.1 V moved it under 1 %. At
  ff_rc_high, code 14, 85 C it fell 6.4 % from 1.98 V to 1.62 V, and
  f3db_wide there read 12.57 MHz against 12.88 MHz.
- **Cause:** the tail, pair and load voltages now follow the supply, and
  their output conductance moves Gm and the node losses.
- **Fix:** the divider is three like units at 2/3 of the supply, which gives
  the loads back their 0.52 V at 1.62 V. At tt the corner then moves 2.9 %
  over the supply at -40 C, and ff_rc_high holds 13.21 to 14.93 MHz over
  its four points (`signoff sim signoff/suband.toml ac`). The term still
  uses about half of the margin that the half step leaves, which f3db_die
  shows.

## 24. Capacitor plan of the drawn core

- **Failed:** entry 20, the extracted bq2 at 10.68 MHz and a range ratio of
  0.279.
- **Cause:** the layout's capacitance, as entry 20 gives.
- **Fix:** the counts of bq2.spice and the layout script were derived again
  from three extractions, each read through the bq2 bench in both ranges
  (pole frequency and Q). With 12 capbanks and 42 cpads on node a and 6
  capbanks and 17 cpads on node b, and trim units of 6.83 um and 3.4 um, the
  extracted bq2 gave 14.58 MHz and Q 1.316 in the wide range and 3.646 MHz
  and Q 1.310 in the narrow one, a ratio of 0.2500. bq1's pads were
  re-counted the same way from its schematic, because the cells inside it
  lost their estimated wire loads. The whole filter's ratio then ran from
  0.2516 at ff_rc_high to 0.2639 at ss_rc_low, so three more pads went onto
  node a of bq2 and one onto node b, and bq1 has 20 pads on node a and 14 on
  node b: the ratio now runs from 0.2452 (ff_rc_high) through 0.2501 (tt) to
  0.2578 (ss_rc_low). A trim unit larger than a 7 um unit shorts to its
  neighbours in the array, so node b's extra capacitance is a sixth capbank
  with a small trim unit.

## 25. Common-mode loop gain under 1 at the top code

- **Failed:** with the nodes taken from the supply, the stab bench at ff
  (85 C, 1.98 V) stopped at code 15: the joint return ratio of bq1
  node a was 0.92 at DC and never crossed unity, against 10.9 at code 0.
- **Cause:** each cmfb's transconductance is held near 1/Rd, while the
  conductance that the node offers its common mode grows with the bias
  current, about eight times from code 0 to code 15.
- **Fix:** Rd of 27 kOhm instead of 57 kOhm. With the nodes at 2/3 of the
  supply the worst margin over every transconductor, codes 0 and 15 and
  both ranges is 73.5 degrees at ff (`signoff sim signoff/suband.toml stab
  --corner ff`, bq2 extracted); the README gives every corner.

## 26. Model read the -3 dB frequency high

- **Failed:** the first model took the output followers as a plain gain read
  at 100 kHz. Its wide-range -3 dB frequency lay 0.5 % to 1.4 % above the
  transistors' at tt over the 16 codes (`make model`) and 1.45 % above at ff
  (`signoff sim signoff/suband.toml model --corner ff`), inside the 3 %
  limit but biased one way.
- **Cause:** the followers drive 2 pF from a transconductance that scales
  with the bias, so their pole sits at 40 MHz at code 0 and 134 MHz at
  code 15, and takes up to 7 % of the gain at 14 MHz at the lowest code.
- **Fix:** the followers are one real pole in the model (model/follower.sv),
  fitted from the block simulation up to 50 MHz. The same tt data then give
  differences of -0.45 % to -0.03 % in the wide range and -0.06 % to 0.22 %
  in the narrow range.

## 27. Noise band ended at 12.59 MHz

- **Failed:** the noise bench asked ngspice for `noise ... dec 20 10k 14meg`
  and took `onoise_total`. A decade sweep stops on its last grid point below
  the stop frequency, here 12.59 MHz, so the band from 12.59 MHz to 14 MHz,
  where the density of the Q 1.3 section is highest, was left out. Read up to
  14 MHz, the same spectrum at ff_rc_high (code 14) gives 406.6 uVrms against
  400 uVrms, where the bench had printed 380.4 uVrms.
- **Cause:** the bench trusted the sweep's stop frequency as the end of the
  band.
- **Fix of the bench:** the sweep runs to 20 MHz and the bench integrates the
  density from 10 kHz to 14 MHz itself (measure.integrated_rms, with tests).
  `signoff sim signoff/suband.toml noise --corner C` now gives 320.7 uVrms at
  tt, 308.9 at ss, 341.8 at ff, 257.8 at ss_rc_low and 406.6 at ff_rc_high
  (schematic with bq2 extracted), so the noise row misses at ff_rc_high.
- **Where the noise comes from:** per-device contributions of `.noise` at
  ff_rc_high, code 14, give 47.5 % of the output noise power to bq2's
  transistors, about 7 % to bq2's resistors, 13.6 % to bq1's tail sinks,
  7.7 % to bq1's PMOS loads, 4.1 % to bq1's input pairs, about 4 % to bq1's
  degeneration and about 3 % to flicker noise. The split tails feed their
  channel noise to each side on its own, so it is differential.
- **Attempts:** four resizes at equal currents, screened on the schematic
  with bq2's extracted netlist resized to match (its layout was not
  redrawn). Figures are at ff_rc_high unless named.

  | attempt | noise (uVrms) | tail margin at code 15, ff, 85 C, 1.62 V (mV) | start-up (us) | other rows |
  |---|---:|---:|---:|---|
  | landed circuit | 406.6 | 35 | 19.8 | |
  | A: every nbias sink W halved | 376.4 | -92 | 19.41 | tails in triode at three of four extreme points |
  | B: gm loads and Mp6 W x2/3 | 396.7 | 27 | not run | atten_28mhz at ss 20.8 dB |
  | C: nbias sinks x5/6, loads x2/3 | 387.8 | 3 | 20.13 | f3db_wide upper margin 0.06 MHz |
  | C2: nbias sinks and loads x5/6 | 392.9 | not run | 20.16 | |

  At a fixed current a sink's noise power goes as 2I/Vov, so every step
  down in noise is paid from the code-15 headroom of the tails (35 mV
  left) or the loads, and each resize of the loads slows the common mode
  of bq1's node b in the narrow range at code 0 after a 1 us ramp, the
  start-up row's worst case, past 20 us. hd3 moved by less than 0.2 dB in
  every attempt. None is landed; the noise row stays open at 406.6 uVrms.
- **Fix:** bq1 runs at half the impedance of bq2. Each of its four gm cells
  and their cmfb cells is placed twice in parallel, the twins' cmfbs driving
  one pcm line, and every capacitor of its two nodes is doubled (12 capbanks
  and 40 pads on node a, 56 capbanks and 28 pads on node b, two trim units
  and twice the wire load on each side). The circuit is two copies of the
  old bq1 in parallel, so its pole frequency, Q, swings, current densities
  and headroom are unchanged, while each noise source's power doubles and
  the impedance that it sees halves: bq1's share of the output noise power
  halves. The gm cells and the drawn bq2 are unchanged. `signoff run
  signoff/suband.toml` on the schematic with bq2 extracted gives 293.6 uVrms
  at tt, 281.5 at ss, 313.5 at ff, 235.9 at ss_rc_low and 372.3 at
  ff_rc_high. It costs supply power, 1.39 mW at tt instead of 1.04 mW, and
  moves no other row out of its limit: start-up 18.96 us at worst (ss),
  common-mode margin 74.95 degrees at worst (ff), model agreement 0.44 % at
  worst, hd3 within 0.1 dB of its figures. f3db_die at ff_rc_high rose from
  12.86 MHz to 12.887 MHz and at ss from 12.827 MHz to 12.838 MHz.

## 28. Crossing bench of the gm cell pulled its own reference

- **Failed:** `make crossings` showed the gm cell alone latched at code 15 at
  every crossing (output common mode 107 mV to 150 mV below vcmi), a
  common-mode loop gain of 0.76 to 1.30 at code 15, and the bias settling in
  20.8 us to 21.6 us at code 15, while the whole filter held node b within
  17 mV of vcmi at code 15 (operating point, bq2 extracted).
- **Cause:** the bench, not the circuit. The drains of the two load cells of
  the gm block, and of every gm cell of the bias block, were tied to vcmi,
  the output of the nodecm divider (about 44 kOhm), which in the filter
  drives gates only. At code 15 their unbalanced current pulled vcmi from
  1.200 V to 0.957 V at the reference point, which put the tails in triode
  and moved the replica and every cmfb reference with it. The bias block
  also counted only bq1's cells (bq2 is extracted and names no cells), and
  the cell under test took its input at the mixer's 1.1 V instead of the
  node common mode.
- **Fix of the bench:** those drains sit on a held copy of the reference,
  the bias block counts the cells of both biquads, and the cell's input sits
  at two thirds of the supply. `make crossings` then gives a loop gain of at
  least 2.70 (fast, hot, low supply, code 15) with at least 88 degrees of
  margin, output common modes within 48.5 mV of vcmi, and bias settling
  within 9.1 us (doc/crossings.md). The gm cell's HD3 still misses its
  -46 dBc budget at code 0 and at some trimmed codes, as the hd3 row does.

## 29. Worst die at code 14

- **Failed:** f3db_die reads 12.83 MHz at ss and 12.86 MHz at ff_rc_high
  against 12.88 MHz (`.ci/run`, drift bench). Both trim to code 14. At ss
  the ratio at 85 C and 1.62 V would have to reach about 0.9374 and is
  0.9334.
- **Cause:** at 85 C and 1.62 V the tail sinks of the gm cells sit 0.140 V
  from triode (0.369 V at 1.98 V, ss, code 14, operating point of bq1).
  Their current falls 2.5 % through channel-length modulation, their
  intrinsic drain capacitance grows from 3.8 fF to 37.2 fF, and the pair's
  body effect grows. Section fits of the drift deck give, from 1.98 V to
  1.62 V at ss, 85 C, bq1's pole -1.75 % and Q -0.6 %, bq2's pole -1.41 %
  and Q -2.53 %, and -3.54 % for the -3 dB frequency. Added 33 fF from
  every pair source to vss moves the corner -1.17 % at 1.98 V, so the tail
  capacitance takes about 1.2 % of the term and the falling Gm of the
  degenerated pair about 1.1 %; node losses are a minor term. The
  common-mode loop is not the cause: at code 14 its loop gain is 7 to 11
  (entry 28).
- **Attempts:** besides the node common mode at 3/4 and 2/3 of the supply
  (entry 23), four changes were screened with `signoff sim
  signoff/suband.toml drift` on the schematic, bq2's extracted netlist
  edited to match where a cell changed (its layout was not redrawn).

  | attempt | ss low / high (MHz) | ff_rc_high low / high (MHz) |
  |---|---:|---:|
  | landed circuit, nodes at 2/3 | 12.827 / 15.055 | 12.861 / 15.048 |
  | nodes at 0.70 of vdd | 12.728 / 15.086 | 12.749 / 15.095 |
  | nodes at 0.625 of vdd | 12.835 / 15.023 | 12.907 / 15.008 |
  | pcm devices W=12 L=4 in gm and cmfb | 12.825 / 15.049 | 12.850 / 15.047 |
  | cascode on the nbias diode (Mcas, gate on vcmi) | 12.815 / 15.048 | 12.874 / 15.046 |

  At 0.625 of vdd, ff_rc_high passes and ss gains only through a smaller
  trim step (its supply term grows from 3.64 % to 3.74 %); its ac bench
  at ss, start-up at ff_rc_high (18.9 us) and noise at ff_rc_high
  (407.7 uVrms) were run as well. The cascode cut the tail current's
  supply change from 2.5 % to 1.46 % and barely moved the corner.
- **Left then:** a node common mode that follows the supply less (for
  example 0.4 vdd + 0.44 V from a buffered reference, estimated to cut the
  supply term by about 40 %) costs tail headroom at 1.98 V and code 15, and
  shorter nbias units cost noise, which then missed. The first was not run.
- **Fix:** once bq1 ran at half impedance (entry 27) the noise row had
  27.7 uVrms to spare, and every nbias unit (the gm and cmfb tails, the
  nbias diode, the replica sink and the follower sinks) went from L=4 to
  L=2 at the same W, so every mirror ratio holds. The tails' VDSsat falls
  by about a third, so they stay well clear of triode at 85 C and 1.62 V.
  Screened first on the schematic with bq2's extracted netlist edited to
  match, L=3 gave 12.878 MHz at ss and L=2 12.909 MHz. With L=2, bq2
  redrawn (gm_tail and cmfb_tail of layout/bq2.tcl), DRC and LVS clean and
  bq2 extracted again, `signoff sim signoff/suband.toml drift` gives
  12.909 MHz at ss (code 14, step 3.70 %) and 12.950 MHz at ff_rc_high,
  which now trims to code 13 (step 3.86 %). The cost is noise, 392.9 uVrms
  at ff_rc_high against 372.3 uVrms with L=4, and hd3 at ss_rc_low 0.3 dB
  worse (-30.7 dBc, screened on the edited extraction). The 30-sample
  offset sigma moved from 8.07 mV to 8.04 mV on the same draw. With the
  refitted ladder of entry 22 as well, `.ci/run` gives f3db_die 12.93 MHz
  at ss and 12.94 MHz at ff_rc_high (both at code 13), and 394.6 uVrms of
  noise at ff_rc_high.

## 30. Offset stretch row over 8 mV at 30 samples

- **Failed:** with bq1 at half impedance (entry 27), `signoff run
  signoff/suband.toml` read the untrimmed output offset sigma of its 30
  fixed-seed samples at 8.07 mV against the stretch limit of 8 mV, where
  the circuit before read 6.23 mV.
- **Cause:** the draw, not the circuit. Each device instance draws its own
  mismatch from the seed, so the added cells of bq1 change every sample,
  and the sigma of 30 samples scatters by about 13 % (one standard error).
  Over 300 samples (`signoff sim signoff/suband.toml offset --corner tt
  --samples 300`) the circuit with bq1 doubled gives 6.36 mV and the
  circuit before it 6.72 mV: doubling bq1 lowers the offset a little, as
  its twin cells average their mismatch.
- **Fix:** none in the circuit. The row is a stretch row, so signoff notes
  the miss instead of failing it, and signoff/pending can hold no row for
  it. With the nbias units at L=2 and bq2 redrawn (entry 29), `.ci/run`
  reads 7.35 mV, where the edited extraction of the old layout read
  8.04 mV: the redrawn layout's extraction is another netlist, and the
  draw of each sample changes with it.

## 31. Two spare trim codes with the code on every degeneration

The code now switches the bias bridge and every cell's degeneration
together, so the corner follows R(code)·C in full. Figures below come from
prototype runs of the whole filter with bq2 from its schematic and an
estimated wire load on each of its nodes, with the shared trim search at
27 C and 1.8 V, unless they say otherwise.

- **Failed:** at code 0 ss_rc_low gave 14.34 MHz and ff_rc_high 8.17 MHz,
  a spread of 1.755, while codes 2 to 13 span 1.59 at tt. ff and ss_rc_low
  trimmed to code 0, with no code to spare.
- **Cause:** with full leverage the res_high_po corner (body 325 Ohm/sq
  +-13.8 %, head +-12.5 %) and the MIM corner (+-11.5 %) both reach the
  corner frequency, about 1.72 together. The half leverage of the landed
  design had halved the resistor's share, and its trim table spread 1.62.
  The 0.35 um unit also carries the transistor corner's poly width into R
  (+-3.4 %, design review BR3).
- **Attempt 1:** the planned law, Gu/Gfix = 0.06 with every resistor on the
  0.35 um unit. Codes 1 to 14 span 1.733 at tt against the spread of
  1.755, so one die at least stays at an end code.
- **Attempt 2:** the fixed resistors of the cell and of Rb on the 0.69 um
  unit (L = 8.27 um, the same resistance), as BR3 proposed. The spread at
  code 0 fell to 1.718 (13.81 MHz against 8.04 MHz). With bq2 extracted,
  tt trims to code 7 at 14.00 MHz (`signoff sim signoff/suband.toml ac
  --corner tt`).
- **Attempt 3:** two spare codes at each end need (1+13k)/(1+2k) of at
  least 1.72 with k = Gu/Gfix, so k of at least 0.075, a first step of
  7.5 % and 4.1 % at code 11, against the step budgets of 6 % and 3.6 %.
  The fast dies trim near code 2, where f3db_die allows a local step of
  about 5.5 % with their -5.4 % drift at 85 C and 1.62 V, so this law was
  worked out and not simulated.
- **Left:** one spare code at each end. The two-code budget and the step
  budgets cannot both hold with a linear law over the kit's passive spread;
  the step budgets are kept, because f3db_die depends on them. Listed in
  signoff/pending as spare-codes.

## 32. Range ratio of the redrawn core above 0.26

- **Failed:** with the first capacitor plan of the redrawn bq2, the whole
  filter at tt gave a range ratio of 0.2611 against 0.240 to 0.260
  (`signoff sim signoff/suband.toml ac --corner tt`), though bq2 alone
  gave 0.2513 and bq1 alone 0.2500 at code 8.
- **Cause:** the extraction puts about 44 fF from each source node of a gm
  cell to vss and 23 fF between the two sources, most of it the bridge's
  interleaved wiring. At 14 MHz the source capacitance leads the cell's
  phase by about 1 degree, which lowers bq2's Q in the wide range only, and
  the first plan restored it with node a's fixed capacitance (33 capbanks
  instead of 24). bq2's narrow-range Q then read 1.398 against 1.314 in the
  wide range, and the narrow filter's extra peaking raised its corner.
- **Fix:** sixteen cpads moved from node a to node b (70 and 38), so the
  switched capacitance sets the narrow range's own Q. The extracted bq2
  then gives Q 1.297 in the wide range and 1.316 in the narrow one at
  code 8, and a ratio of 0.2522 (`signoff sim signoff/bq2.toml q --corner
  tt` and the same deck with the range pin high). The source capacitance
  stays over the 40 fF budget and is listed in signoff/pending. The ratio
  still moves with the code, which entry 34 takes up.

## 33. Drawn core over its area budget

- **Failed:** the redrawn bq2 is 931.6 um by 395.9 um (368,800 um^2), 13.0
  times its 28,300 um^2 of MIM plate in use (10.0 times with the dummy
  ring), against the budget of 5 times.
- **Cause:** the eight gm cells with their bridges and the eight cmfbs take
  about 107 um by 234 um each, about 200,000 um^2 together, which is more
  than the whole budget of about 142,000 um^2. The cells stand in one row
  above the two arrays, each beside the array that it drives.
- **Fix:** none yet. Reaching the budget needs the gm devices under the MIM
  arrays, with their wiring on metal1 and metal2, or much denser cells.
  Listed in signoff/pending as bq2-area.

## 34. Range ratio moves with the trimmed code

- **Failed:** with the pads of entry 32, a `signoff run signoff/suband.toml`
  in a scratch clone (cut off after its ac bench) gave the range ratio
  0.2478 at ff_rc_high (code 14), 0.2498 at ss (code 13), 0.2566 at tt
  (code 7), 0.2655 at ff and 0.2682 at ss_rc_low (code 2), against 0.240
  to 0.260.
- **Cause:** the phase lead of each cell's source capacitance grows with
  Rdeg, which is largest at the low codes, and lowers only the wide
  range's Q, so the narrow corner gains on the wide one at the low codes.
  An off t0 branch also hangs its long wiring on the sources (the
  odd-even pattern of doc/trim_table.md). The spread, 0.0204, is wider
  than the band, so no capacitor plan centres every corner.
- **Attempt 1:** sixteen pads from node a to node b of bq2 (entry 32),
  which set bq2's narrow Q but not the spread.
- **Attempt 2:** the switched capacitance of both biquads lowered by
  about 4 % (bq2 63 and 35 pads, bq1 36 and 13) was the wrong direction:
  a direct run of the ac bench at each corner gave 0.2554 (ff_rc_high) to
  0.2762 (ss_rc_low).
- **Attempt 3:** the switched capacitance raised instead, by about 3.5 %
  from attempt 1 (bq2 76 and 41 pads, bq1 42 and 28), which lowers every
  ratio by about 0.007. The figures of `.ci/run` are in the README.
- **Left:** the spread itself needs less capacitance on the sources
  (shorter, separated sp and sn wiring in the bridge, or the switched
  branches drawn away from the source buses). Listed in signoff/pending.

## 35. Range ratio spread comes from the MIM corner, not the code

Figures marked "direct" come from ngspice runs of the signoff ac bench's
deck at each corner's trimmed code (tt 7, ss 13, ff 2, ss_rc_low 2,
ff_rc_high 14), with bq2 from its extraction, run in a scratch folder.

- **Failed:** `.ci/run` on a clean clone gave the range ratio 0.2619 at
  ss_rc_low and 0.2413 at ff_rc_high against 0.240 to 0.260, so
  `signoff run signoff/suband.toml` failed, and the fault
  bq1_range_pin_on_vss could catch nothing.
- **Cause (entry 34's is revised):** at one corner the ratio hardly moves
  with the code: ss_rc_low, direct, 0.2606 at code 2, 0.2605 at code 8 and
  0.2591 at code 14, while the wide corner moves from 14.5 to 23.9 MHz. It
  moves with the MIM corner: ff and ss_rc_low (MIM low) read 0.259 to 0.262,
  ss and ff_rc_high (MIM high) 0.241 to 0.244. For one node, with A its
  fixed MIM, S its switched MIM (three times A + P), P every other
  capacitance it has in the wide range (device junctions and overlaps,
  wiring, and the node of each off range switch) and k the MIM corner, the
  ratio is (kA + P) / (kA + P + kS), whose slope in k is
  -(3/16) P / (A + P). The MIM corner of +-11.5 % therefore moves the ratio
  by about +-0.0216 P / (A + P). In the extracted bq2, P is near half of the
  wide node: node a alone carries 2.3 pF of wiring, and each off range
  switch adds about 4 fF (its junction and its bottom plate's wiring).
- **Attempt 1:** the gm cells' source buses drawn apart (never on
  neighbouring tracks, nor beside the body bus or each other on the
  spine): capacitance between the sources 23.1 fF to 2.8 fF. Spread 0.0206
  to 0.0199 (`signoff sim signoff/suband.toml ac --samples 0` in a scratch
  clone: 0.2606 at ss_rc_low, 0.2407 at ff_rc_high).
- **Attempt 2:** every differential pair of a cell apart in the same way,
  with a free track where no other net fits: ap to an 154 fF to 88 fF, outp
  to outn 70 fF to 32 fF. Spread 0.0194 (direct).
- **Attempt 3:** the range switches at the least width that keeps their
  Ron C per unit equal (pad 1.5 um to 0.42 um, bank 4 um to 1.26 um): the
  narrow corner moved by under 0.5 %, and the spread fell to 0.0172
  (direct). The ratio fell with P, so the switched share was recentred:
  bq2 66 and 37 pads (from 76 and 41), bq1 38 and 16 (from 42 and 28).
  `signoff sim signoff/suband.toml ac --corner ss_rc_low` then read 0.2586,
  but with the lighter nodes ss_rc_low trimmed to code 1 and ff_rc_high to
  code 12, and f3db_die at ss_rc_low read 12.884 to 15.118 MHz against
  12.88 to 15.12 (`signoff sim signoff/suband.toml drift --corner
  ss_rc_low`), because code 1 steps by 6.1 %.
- **Fix:** about 5 % more wide-range capacitance on every node, in the
  fixed trim units (bq2 four 6.8 um units a side on node a and two 6.1 um
  on node b, bq1 8.88 um and 11.5 um), with the switched share raised in
  step (bq2 75 and 41 pads, bq1 42 and 25), so that the corners trim near
  the middle of the code range again at the same ratio. Direct runs of this
  plan gave a spread of 0.0170, 0.2580 (ss_rc_low) to 0.2410 (ff_rc_high).
- **Result:** `signoff sim signoff/suband.toml ac --samples 0` at each
  corner: range ratio 0.2487 (tt, code 7), 0.2429 (ss, code 13), 0.2566
  (ff, code 2), 0.2588 (ss_rc_low, code 2) and 0.2417 (ff_rc_high, code
  14; its 85 C, 1.98 V point), a spread of 0.0172 inside the band of 0.020.
  `signoff sim signoff/suband.toml drift` gave f3db_die within its limits at
  every corner, closest at ss_rc_low (12.899 to 15.113 MHz against 12.88 to
  15.12).

## 36. Master reset left the step current in the switch

- **Failed:** the first master had one transmission gate across its two
  sides (nfet_01v8_lvt W=20 and pfet_01v8 W=40, both L=0.15) and its input
  step applied all the time. After reset the master started 2.3 mV off at
  tt and 23.6 mV off at ss (-40 C, 1.62 V), so against the filter it read
  7.4 % fast at ss and 5.7 % fast at ss_rc_low (direct runs of the master
  beside the filter's AC at each corner's trimmed code).
- **Cause:** the cell's step current, Gm·dV of about 19 uA, flows through
  the reset switch, and at a 1.05 V common mode both halves of the gate are
  barely on when cold and slow (about 1.2 kOhm).
- **Fix:** the divider shorts the step (stp to stn) for as long as the
  master is reset, so the reset switch carries no current, and the reset
  PMOS is lvt at L=0.35. The divider's units are W=2.85 so that the step
  settles at the pair's gates in about 1 ns once the short opens. The start
  fell to 0.15 mV to 0.32 mV, and the master's reading per MHz of the
  filter's corner agrees within 1.0 % at ss, ff, ss_rc_low and ff_rc_high,
  2.5 % at ss 85 C and 2.0 % at ff -40 C (direct runs with bq2 extracted
  before the th branch was added).

## 37. Half-step branch in a row of its own moved the static corner

- **Failed:** with the th branch drawn in a row of its own in bq2, the
  static mode moved by -1.2 % to -1.45 % at every code (tt trimmed to
  code 8 instead of 7), and the range ratio at ss_rc_low read 0.2612
  against 0.26 (`signoff sim signoff/suband.toml ac --corner ss_rc_low`).
- **Cause:** the off th chain loads the sources and its own chain nodes
  (31.9 fF to vss and 10.8 fF between its halves, a cell), which lowers
  bq2's Q by 2.3 % in the wide range only. Runs that removed each part of
  the added capacitance split the drop: chain wiring -0.67 %, taller blocks
  -0.39 %, extra source wiring -0.15 %, the chain's own resistor capacitance
  in bq1 -0.05 %.
- **Fix:** the branch moved into the second pair row, its spine line beside
  t0's, and bq2's trim units went from 6.8 to 5.0 um on node a and from
  6.1 to 4.55 um on node b. `make trim` then gave every corner its former
  code (7, 13, 2, 2, 14) within 0.08 %, and the ac bench at each corner
  matched the former range ratio within 0.0002. The attenuation at 28 MHz
  lost 0.5 dB at every corner (22.43 dB at ss_rc_low).

## 38. Resistor dummy too close to diffusion

- **Failed:** the first layout with th failed rpm.3 at 8 places.
- **Cause:** a resistor row that follows a transistor in the same row put
  the resistor's dummy too close to the N+ diffusion.
- **Fix:** rows keep the resistor gap after a transistor.

## 39. Bias-ready from the start-up node alone read started too early

- **Failed:** su through an inverter gave a ready that was high from 38 us
  to 47 us of a 100 us ramp at tt (0.72 V to 0.83 V of supply), before the
  core had started, and at ff, 85 C, su never rose before the core started.
- **Cause:** below about 0.8 V the weak su pull-up loses to leakage, so su
  reads low (started) while nothing runs. Variants gated on pbias failed on
  leakage at ff or were too weak at ss, code 0.
- **Fix:** an idle node is pulled low only when su is low and nbias is
  established, a keeper gated by nbias and ready holds it high otherwise,
  and the output inverter has a low trip point. Ramp runs of the whole
  filter at tt, ss and ff, codes 0 and 15, 1 us and 100 us ramps, show ready
  rising 0.33 us to 1.09 us after a 1 us ramp ends and no early high. With
  nref pulled to vss for 10 us, ready fell within 72 ns and rose again on
  release. The settled stage draws 0.9 nA to 4.6 nA.

## 40. Tuned corner spread over mismatch and temperature

- **Failed:** the first loop (master at k = 2.5, dV = 120 mV, two clock
  periods of integration, the threshold calibrated at tt between codes 15
  and 16) tuned the five corners to 13.32 MHz (ss_rc_low, code 1) up to
  14.70 MHz (ff, code 7), tt at -40 C to 14.84 MHz, and ten mismatch
  samples at tt to 13.80 MHz up to 16.16 MHz, 0.72 MHz sigma (`signoff sim
  signoff/suband.toml tune`, schematic with bq2 extracted). The 3 sigma row
  misses by far, and the cold and the mismatch rows miss the 5 % limit.
- **Cause:** the master's own input offset adds to its step: about 2.6 mV
  sigma for one cell against dV = 120 mV is 2.2 % sigma of the decision,
  and no part of the filter sees it. A run of the master beside the
  filter's AC in one deck gave the corner at the threshold 14.29 MHz
  without mismatch and 14.09, 14.41 and 13.57 MHz for three seeds. Over
  temperature the master tracks Gm/Cr, but the filter's corner also moves
  with what lies beyond its resistor (design review RV10), about 2.5 % at
  each end, so the cold end lands high.
- **Fix:** not made yet. Chopping the step and the reading at half the
  integration would cancel the master's offset; the tracking over
  temperature needs the master's node to carry the filter's frequency
  dependence beyond Gm/C. Both change the master's architecture and wait
  for its review. The rows stay in signoff/pending with these figures.
