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

The table below gives the worst value of each row of the specification at
each corner, from the run of `.ci/run` on a clean clone of this version
(`signoff run signoff/suband.toml`), which `make test` also makes. bq2 is
simulated from its extracted layout (capacitance only); bq1, the bias, the
references and the buffer are simulated from their schematics with junction
areas and estimated wire loads. Each bench trims the code at 27 C and 1.8 V
first (codes 8 at tt, 13 at ss and ff_rc_high, 2 at ff and ss_rc_low). The
margin is the worst value's distance to its limit.

| row | limit | tt | ss | ff | ss_rc_low | ff_rc_high | margin |
|---|---|---|---|---|---|---|---|
| function_typical: 28 MHz below 3 MHz tone | at least 20 dB | 23.6 | | | | | 3.6 dB |
| function | at least 20 dB | 23.6 | 22.6 | 24.8 | 24.4 | 24.2 | 2.6 dB |
| f3db_wide (MHz), -40 C to 85 C, 1.62 V to 1.98 V | 12.88 to 15.12 | 13.43 to 14.84 | 13.01 to 14.55 | 13.52 to 14.86 | 13.46 to 14.82 | 13.07 to 14.60 | 0.13 MHz |
| range_ratio | 0.240 to 0.260 | 0.2475 | 0.2441 | 0.2544 | 0.2562 | 0.2421 | 0.0021 |
| range_ratio_mismatch, 10 samples | 0.240 to 0.260 | 0.2475 to 0.2480 | | | | | 0.0075 |
| atten_28mhz | at least 20 dB | 23.6 | 22.7 | 24.7 | 24.0 | 24.2 | 2.7 dB |
| noise (uVrms), 10 kHz to 14 MHz | at most 400 | 301.6 | 297.6 | 314.8 | 238.4 | 394.6 | 5.4 uVrms |
| hd3 (dBc), 3 MHz at 200 mVpp | at most -40 | -43.2 | -50.5 | -37.1 | -30.7 | -57.9 | missed at ff and ss_rc_low |
| cm_phase_margin (deg) | at least 50 | 82.9 | 82.0 | 80.6 | 82.0 | 82.6 | 30.6 deg |
| startup (us), 1 us and 100 us ramps | at most 20 | 11.9 | 16.4 | 9.2 | 12.9 | 12.9 | 3.6 us |
| power (mW) | at most 9 | 1.38 | | | | | 7.62 mW |
| model_agreement (%), model against transistors | at most 3 | 0.43 | 0.32 | 0.46 | 0.51 | 0.28 | 2.49 % |
| offset (stretch), sigma of 30 samples | at most 8 mV | 7.35 | | | | | 0.65 mV |

The project's own rows give the following. hd3_slow_hot (ss at 85 C and
1.62 V) is -58.0 dBc. f3db_die, the worst die trimmed half a local step
away from 14 MHz, runs from 13.01 to 14.98 MHz at tt, 12.93 to 15.02 MHz at
ss, 13.04 to 14.96 MHz at ff, 13.03 to 14.96 MHz at ss_rc_low and 12.94 to
15.03 MHz at ff_rc_high, within 12.88 to 15.12 MHz at every corner. The
drawn core's own configuration (`signoff run signoff/bq2.toml`) passes DRC,
LVS and its row, the extracted bq2's pole Q at code 8 (1.320 at tt, 1.309
at ss, 1.330 at ff, against 1.241 to 1.372), and ends in `SIGNOFF PASS`. Its layout is 241,400 um^2
(doc/bq2_layout.png).

Three changes bought the noise and worst-die margins (doc/design_failures.md,
entries 22, 27 and 29). bq1 runs at half the impedance of bq2: each of its
cells is placed twice in parallel and its node capacitors are doubled, which
halves its share of the output noise for about 0.35 mW more supply power.
Every nbias unit is L=2 instead of L=4, so the tail sinks stay clear of
triode at 85 C and 1.62 V. The trim ladder lifts its top three codes 1 %, so
ss and ff_rc_high trim to code 13 and two codes are left at each end of every
corner. The offset stretch row moves with the draw of its 30 fixed-seed
samples: it read 8.07 mV with bq1 doubled and the L=4 units, where 300
samples gave 6.36 mV (entry 30).

The model (model/suband_model.sv) is real-number SystemVerilog run in Icarus
Verilog. The model bench fits each section's pole frequency and Q and the
followers' pole and gain from block simulations at the corner, runs the
model, and compares its wide-range -3 dB frequency with the whole transistor
filter's at the same code (doc/datasheet.md, section 8). Three planted
faults stand in the configurations, and the run above caught each one:
bq1's range pin on vss fails range_ratio, bq1's damping cell placed a third
time fails f3db_wide (and moves the model's bq1 Q from 0.54 to 0.38), and bq2's
n-side range switches drawn unmirrored fail bq2's LVS.

Rows and parts that miss or are not built are listed in `signoff/pending`
with their reasons.

## 2. Set-up and use

The project needs these tools, which are installed on the machine that runs
it: ngspice 45, xschem 3.4.7, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8
and Icarus Verilog 13.0, with the sky130A PDK under `$PDK_ROOT`, python3 with
pip, and `signoff`, the project's sign-off command. The Python packages that
the benches, tests and plots import (numpy, pytest and matplotlib) are listed
once in `requirements.txt`, and every make target that runs Python installs
them first where one of them does not import (`make deps`). Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine.

```
make sch CORNER=ss TEMP=-40 RANGE=wide TRIM=9   # AC, .noise and a transient of the whole filter
make test                                      # measurement tests, then signoff run
```

`make sch` netlists the leaf cells, draws and extracts bq2, and prints the
operating point, the -3 dB frequency, gain, attenuation at 28 MHz,
integrated noise from 10 kHz to 14 MHz and HD3 of a 3 MHz tone at 200 mVpp.
Without `TRIM` it searches the code at 27 C and 1.8 V first. CORNER takes
tt, ss, ff, ss_rc_low or ff_rc_high. The other targets follow.

| target | what it does | record |
|---|---|---|
| make trim | sweeps the 16 codes at 27 C and 1.8 V at each corner | doc/trim_table.md |
| make mc RANGE=narrow | fixed-seed mismatch run of the whole filter, 10 samples (SAMPLES=) | doc/mc.md |
| make crossings | each block's shortest bench at the crossings of the ranges | doc/crossings.md |
| make headroom | saturation margins at code 15 at four extreme points | doc/headroom.md |
| make layout | draws bq2 with Magic (layout/bq2.tcl) | build/layout/bq2.gds |
| make drc, make lvs | signoff's DRC (Magic and the KLayout deck) and LVS of bq2 | |
| make pex | extracts bq2 (capacitance only) and runs its own row | build/extracted/bq2.spice |
| make png | picture of the layout | doc/bq2_layout.png |
| make model | fits both sections at every code in both ranges at CORNER, runs the SystemVerilog model and records its magnitude, group delay and step response (PLOTS=0 leaves out the plots) | doc/model_CORNER.md |
| make curves | typical curves of the datasheet: responses, group delay, noise density, HD3 against amplitude, -3 dB frequency against code | doc/curves.md |

## 3. Ports

The top cell `suband` (spice/suband.spice) has the following ports.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | input | 1.1 V common mode | IF input from the mixer |
| outp, outn | output | 0.31 V to 0.81 V common mode | filtered output, 2 pF per side |
| rng | input | 0 or vdd, static | 0 selects 14 MHz, 1 selects 3.5 MHz |
| t3, t2, t1, t0 | input | 0 or vdd, static | trim code, t3 the MSB, a higher code gives a higher corner |
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | one supply |

The output common mode is one follower VGS below two thirds of the
supply, so the next stage must accept 0.31 V to 0.81 V over corners, codes and supply (`make crossings`, doc/crossings.md, schematic). Supply ripple reaches
both outputs as common mode at about 0.67 V/V below the nodecm filter's
4.5 MHz pole, and no row limits it.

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

| folder | contents |
|---|---|
| benches/ | ngspice benches, the trim search, the model's fits and runs, and the measurement code |
| signoff/ | suband.toml, the locked suband.limits.toml, bq2.toml and the pending list |
| doc/ | datasheet (datasheet.md), design review, design failures, generated records and plots |
| tests/ | tests of the measurement code and the model, with their inputs in tests/cases and the planted faults in tests/faults |
