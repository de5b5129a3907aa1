# Suband

Suband is a fully differential fourth-order Butterworth gm-C channel-select
low-pass filter for one I or Q path of an LMDS zero-IF receiver, on SKY130 at
1.8 V. Its corner is 14 MHz for 22.4 MBd 64-QAM, and a narrow range at 3.5 MHz
serves the 5.6 MBd mode. It takes the quadrature mixer's differential IF
output (150 Ohm and 1.6 pF per side, 1.1 V common mode) directly and drives
2 pF per output side.

A constant-gm bias sets every transconductor's gm against a trimmed
res_high_po bridge of the same kind as the source degeneration, so Gm tracks
1/R and the corner tracks R·C. A 4-bit resistor code is the only trim. It
switches the bias resistor and every cell's degeneration together, branch for
branch from one 0.35 um unit, so the degeneration factor r = g/Gm - 1 stays
near 1.5 at every code and the code acts on the corner at full leverage. The
range bank switches capacitance alone. The integrator nodes sit at two
thirds of the supply (nodecm), which gives the tail sinks the supply's
headroom above 1.62 V. Both biquads run at half impedance, each cell placed
twice with its own common-mode amplifier. The second biquad, bq2, is drawn
with its capacitor banks and simulated from its extracted layout in every
run of the filter.

```
 inp ──┬──►┌──────────┐    ┌──────────┐    ┌────────┐──► outp
       │   │ bq1      │───►│ bq2      │───►│ buffer │        2 pF each side
 inn ──┼──►│ Q 0.541  │    │ Q 1.307  │    │ 2 x SF │──► outn
       │   └──────────┘    │ drawn    │    └────────┘
   ┌───┴──┐   ▲  ▲         └──────────┘         ▲
   │cmref │   │  │nbias,pbias ▲  ▲              │nbias
   └──┬───┘   │  └────────────┴──┴──────────────┤
      │vcm  vcmi          ┌──────────────────────┴┐
      │  ┌────┴───┐       │ bias: constant-gm,    │◄── t3 t2 t1 t0
      │  │ nodecm │       │ trimmed R, start-up   │
      │  │ 2/3 vdd│       └───────────────────────┘
      │  └────────┘                 ▲
      └─────────────────────────────┘   rng: range bank in bq1 and bq2
                                          t3..t0: bias and every gm cell
```

## 1. Results

The table below predates the half-step branch th and bq2's smaller trim
units (5.0 and 4.55 um). `signoff sim signoff/suband.toml ac` on the
changed circuit gave the same codes, the corner within a few kHz, the range
ratio within 0.0002 and the attenuation at 28 MHz 0.5 dB lower at every
corner (22.43 dB at ss_rc_low); the tuning mode is a first cut whose rows
are listed in signoff/pending.

The figures below come from the run of `.ci/run` on a clean clone of
commit 434bdb6 with an empty HOME and a fresh Python environment, which took
18 min 30 s on 8 cores (`signoff run signoff/suband.toml`, read from its
bench logs, and `signoff run signoff/bq2.toml` for bq2_q). Runs of the same
benches took 15 min 43 s to 20 min 1 s as the machine's speed varied
(doc/ci_speed.md). Every row is
simulated in ngspice from the schematic of bq1, the bias, the references and
the buffer (with junction areas and estimated wire loads) and from the
extracted layout of bq2 (capacitance only); model_agreement compares the
model with those transistors. Each
bench trims the code at 27 C and 1.8 V first (code 7 at tt, 13 at ss, 2 at
ff and ss_rc_low, 14 at ff_rc_high). ss and ff_rc_high carry the high MIM
and resistor corner, ff and ss_rc_low the low one. The margin is the least
over the corners.

| row | limit | tt | ss | ff | ss_rc_low | ff_rc_high | margin | from |
|---|---|---|---|---|---|---|---|---|
| function_typical, function: 28 MHz below a 3 MHz tone (dB) | at least 20 | 24.7 | 23.4 | 25.2 | 23.0 | 25.2 | 2.98 dB | schematic, extracted bq2 |
| f3db_wide (MHz), -40 C to 85 C, 1.62 V to 1.98 V | 12.88 to 15.12 | 13.09 to 14.52 | 13.26 to 14.77 | 13.16 to 14.53 | 13.45 to 14.88 | 13.20 to 14.69 | 0.215 MHz | schematic, extracted bq2 |
| f3db_die (MHz), worst die trimmed anywhere in its step | 12.88 to 15.12 | 12.968 to 15.034 | 12.969 to 15.005 | 12.928 to 15.088 | 12.896 to 15.113 | 12.994 to 14.978 | 0.0066 MHz | schematic, extracted bq2 |
| range_ratio | 0.240 to 0.260 | 0.2487 | 0.2429 | 0.2566 | 0.2588 | 0.2415 | 0.00118 | schematic, extracted bq2 |
| range_ratio_mismatch, 10 samples | 0.240 to 0.260 | 0.2486 to 0.2500 |  |  |  |  | 0.00862 | schematic, extracted bq2 |
| atten_28mhz (dB) | at least 20 | 24.7 | 23.4 | 25.2 | 22.9 | 25.3 | 2.91 dB | schematic, extracted bq2 |
| noise (uVrms), 10 kHz to 14 MHz | at most 400 | 288.6 | 233.5 | 332.4 | 248.9 | 309.9 | 67.6 uV | schematic, extracted bq2 |
| hd3 (dBc), 3 MHz at 200 mVpp | at most -40 | -53.5 | -50.5 | -54.9 | -48.5 | -57.6 | 8.51 dB | schematic, extracted bq2 |
| hd3_slow_hot (dBc), ss at 85 C and 1.62 V | at most -40 |  | -57.7 |  |  |  | 17.7 dB | schematic, extracted bq2 |
| cm_phase_margin (deg), every loop, codes 0 and 15, both ranges | at least 50 | 82.6 | 82.3 | 81.7 | 82.5 | 82.5 | 31.7 deg | schematic, extracted bq2 |
| startup (us), slowest node, 1 us and 100 us ramps | at most 20 | 8.62 | 13.36 | 8.87 | 8.23 | 10.06 | 6.64 us | schematic, extracted bq2 |
| power (mW) | at most 9 | 2.75 |  |  |  |  | 6.25 mW | schematic, extracted bq2 |
| bq2_q, pole Q of bq2 alone at code 8, wide range | 1.241 to 1.372 | 1.326 | 1.328 | 1.322 |  |  | 0.044 | extracted bq2 |
| model_agreement: model against transistors, -3 dB (%) | at most 3 | 0.23 | 0.11 | 0.38 | 0.47 | 0.08 | 2.53 % | model against schematic, extracted bq2 |
| offset (mV), sigma of 30 samples, stretch row | at most 8 | 5.94 |  |  |  |  | 2.06 mV | schematic, extracted bq2 |

The gm cell alone, with its real load at each crossing's trimmed code
(`make crossings`, doc/crossings.md), gives HD3 of its output current from
-54.6 to -60.7 dBc at the trimmed codes and from -54.1 to -63.5 dBc at
codes 0 and 15. The drawn core's own configuration (`signoff run
signoff/bq2.toml`) ended in `SIGNOFF PASS` in the same clean-clone run: DRC,
LVS, its row (the extracted bq2's pole Q at code 8 within 1.241 to 1.372)
and its planted fault. Its layout is 937.6 um by 403.9 um, 378,700 um^2
(doc/bq2_layout.png), 12.8 times its MIM plate in use.

At the trimmed code the in-band IIP3 of two tones at 2 and 2.5 MHz is 1.8 to
2.4 V differential peak per tone at the source, and a 3 MHz tone compresses
by 1 dB at 452 to 564 mV differential peak in (372 to 457 mV out) over tt,
ss and ff (`make linearity`, doc/linearity.md, schematic with the extracted
core). The narrow range gives 3.38 to 3.66 MHz at the trimmed codes at 27 C
and 1.8 V (doc/trim_table.md) and 3.20 to 3.84 MHz over temperature and
supply (ac bench of the CI run above).

The trim code switches the bias bridge and every cell's degeneration
together, so the corner follows R(code)·C at full leverage. The code spans
about 1.9 times from code 0 to 15 (doc/trim_table.md, `make trim`), about
+-31 %, because the kit's resistor and MIM corners together spread the corner
1.72 times. This departs from the specification's wording of a half-leverage
trim of +-25 % (design review BR2), and it is what lets every corner keep r
near 1.5 and meet HD3. The range ratio hardly moves with the code; the MIM
corner moves it, through the share of each wide-range node that is not MIM
(device junctions, wiring and the off range switches). The differential
nets of the drawn cells are kept apart and the range switches are at their
least width so that this share stays small, and the ratio spreads by 0.0173
over the five corners (doc/design_failures.md, entry 35).

The model (model/suband_model.sv) is real-number SystemVerilog run in
Icarus Verilog; its bench fits each section's pole frequency and Q from
block simulations at the corner and compares its -3 dB frequency with the
transistors'. Three planted faults stand in the configurations: bq1's range
pin on vss fails range_ratio, bq1's damping cell placed a third time fails
f3db_die (code 15 leaves tt, ss and ff_rc_high at 12.3, 9.3 and 8.8 MHz), and
bq2's n-side range switches drawn unmirrored fail bq2's LVS.

Rows, budgets and records that miss or are not built are listed in
`signoff/pending` with their reasons.

## 2. Set-up and use

The project needs these tools, which are installed on the machine that runs
it: ngspice 45, xschem 3.4.7, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8,
Icarus Verilog 13.0 and OpenROAD's flow scripts under `$FLOW_HOME` (Yosys 0.69,
OpenROAD 26Q2), with the sky130A PDK under `$PDK_ROOT`, python3 with
pip, and `signoff`, the project's sign-off command. The Python packages that
the benches, tests and plots import (numpy, pytest and matplotlib) are listed
once in `requirements.txt`, and every make target that runs Python installs
them first where one of them does not import (`make deps`). Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine.

```
make sch CORNER=ss TEMP=-40 RANGE=wide TRIM=9   # AC, .noise and a transient of the whole filter
make test                                      # measurement tests beside signoff run of each configuration
```

`make test` runs the unit tests and both sign-off configurations at once;
each configuration writes its own log (build/logs/signoff_NAME.log), and the
logs are printed in turn when both have ended.

`make sch` netlists the leaf cells, draws and extracts bq2, and prints the
operating point, the -3 dB frequency, gain, attenuation at 28 MHz,
integrated noise from 10 kHz to 14 MHz and HD3 of a 3 MHz tone at 200 mVpp.
Without `TRIM` it searches the code at 27 C and 1.8 V first. CORNER takes
tt, ss, ff, ss_rc_low or ff_rc_high. The other targets follow.

| target | what it does | record |
|---|---|---|
| make trim | sweeps the 16 codes at 27 C and 1.8 V at each corner, checks the benches' bisection against the sweep and gives the narrow range at the chosen code | doc/trim_table.md |
| make mc RANGE=narrow | fixed-seed mismatch run of the whole filter, 10 samples (SAMPLES=) | doc/mc.md |
| make crossings | each block's shortest bench at the crossings of the ranges | doc/crossings.md |
| make headroom | saturation margins at code 15 at four extreme points | doc/headroom.md |
| make layout | draws bq2 with Magic (layout/bq2.tcl) | build/layout/bq2.gds |
| make drc, make lvs | signoff's DRC (Magic and the KLayout deck) and LVS of bq2 | |
| make pex | extracts bq2 (capacitance only) and runs its own row | build/extracted/bq2.spice |
| make png | picture of the layout | doc/bq2_layout.png |
| make model | fits both sections at every code in both ranges at CORNER, runs the SystemVerilog model and records its magnitude, group delay and step response (PLOTS=0 leaves out the plots) | doc/model_CORNER.md |
| make curves | typical curves of the datasheet: responses, group delay, noise density, HD3 against amplitude, -3 dB frequency against code | doc/curves.md |
| make linearity | two-tone IIP3 at 2 and 2.5 MHz and 1 dB compression of a 3 MHz tone at tt, ss and ff at the trimmed code | doc/linearity.md |
| make tune | one tuning run at CORNER through signoff's tune bench, and its plot | doc/tune_run_CORNER.png |
| make flow | OpenROAD's flow on the tuner logic (rtl/config.mk, rtl/tuner.sdc) at its slow and fast corners, then KLayout's DRC of the GDS | build/flow/ |

## 3. Ports

The top cell `suband` (spice/suband.spice) has the following ports.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | input | 1.1 V common mode | IF input from the mixer |
| outp, outn | output | 0.33 V to 0.76 V common mode | filtered output, 2 pF per side |
| rng | input | 0 or vdd, static | 0 selects 14 MHz, 1 selects 3.5 MHz |
| t3, t2, t1, t0 | input | 0 or vdd, static | trim code, t3 the MSB, a higher code gives a higher corner |
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | one supply |

The tuned filter `suband_auto` (spice/suband_auto.spice) places the same
blocks with the master integrator, its comparator and the search logic, and
adds the following ports to those of `suband`.

| port | direction | level | function |
|---|---|---|---|
| clk | input | 0 or vdd, 20 MHz | reference clock, used only while tuning |
| rst_n | input | 0 or vdd | low holds the tuner in reset; its rising edge starts a run |
| auto | input | 0 or vdd, static | 1: the tuner's code drives the filter; 0: t3..t0 drive it |
| done | output | 0 or vdd | high once a run has ended and its code is held |
| sat | output | 0 or vdd | high when the held code is 0 or 31 |
| q4..q0 | output | 0 or vdd | the 5-bit code that drives the filter, for the host to read |

The output common mode is one follower VGS below two thirds of the
supply, so the next stage must accept 0.33 V to 0.76 V over corners, codes
and supply (`make crossings`, doc/crossings.md, schematic). Supply ripple
reaches both outputs as common mode at about 0.67 V/V below the nodecm
filter's 4.5 MHz pole, and no row limits it.

## 4. Blocks and files

The repository is laid out by view. The leaf cells are xschem schematics, the
levels above them hand-written SPICE.

| cell | view | contents |
|---|---|---|
| gm | cells/gm.sch | nfet_01v8_lvt pair W=12 L=1 with split tails, a res_high_po degeneration bridge with one switched branch a code bit, PMOS loads shared between pbias and the cell's own pcm |
| cmfb | cells/cmfb.sch | resistive-sense common-mode amplifier, one for each gm cell |
| capbank, cpad | cells/capbank.sch, cells/cpad.sch | range bank units of cap_mim_m3_1 with NMOS switches |
| bias | cells/bias.sch | constant-gm core whose resistor is the cells' bridge, branch for branch, start-up leg, nbias and pbias |
| cmref | cells/cmref.sch | input common mode, held for the bias core's cascode |
| nodecm | cells/nodecm.sch | three like res_high_po units that set the integrator nodes to 2/3 vdd |
| buffer | cells/buffer.sch | two NMOS source followers in deep n-well with their sinks |
| bq1, bq2, suband | spice/ | Tow-Thomas biquads (each cell placed twice in parallel) and the top level |
| bq2 layout | layout/bq2.tcl | Magic script that draws bq2 and both capacitor arrays |
| model | model/ | real-number SystemVerilog model (biquad.sv, suband_model.sv) and its testbench |
| tuner | rtl/tuner.sv | synthesisable successive-approximation search of the 5-bit code, with its start synchroniser and clock gate, and its testbench rtl/tuner_tb.sv |
| mctl | cells/mctl.sch | master reset gate, enable of the master's tails and cmfb, and the share pad that sets the node's non-MIM share |
| mdiv | cells/mdiv.sch | res_high_po divider for the step dV and the threshold k·dV (k = 2.5), with the switches that hold the pair's gates at the mid tap |
| comparator | cells/comparator.sch | clocked comparator of (ap - an) against (refp - refn) |
| master, suband_auto | spice/ | master integrator (one filter cell on a node built as a wide-range filter node) and the tuned top level |

| folder | contents |
|---|---|
| benches/ | ngspice benches, the trim search, the model's fits and runs, and the measurement code |
| signoff/ | suband.toml, the locked suband.limits.toml, bq2.toml and the pending list |
| doc/ | datasheet (datasheet.md), design review, design failures, generated records and plots |
| tests/ | tests of the measurement code and the model, with their inputs in tests/cases and the planted faults in tests/faults |
