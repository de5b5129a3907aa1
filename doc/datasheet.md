# Suband datasheet

## 1. Description and block diagram

Suband is a fully differential fourth-order Butterworth gm-C low-pass filter
for channel selection in one I or Q path of an LMDS zero-IF receiver, on
SKY130 at 1.8 V. The wide range has its corner at 14 MHz for 22.4 MBd 64-QAM,
and the narrow range has its corner at 3.5 MHz for the 5.6 MBd mode. The input
takes the quadrature mixer's differential IF output (150 Ohm and 1.6 pF per
side, 1.1 V common mode) directly, and the output drives 2 pF per side.

Two Tow-Thomas biquads (Q 0.541 and 1.307) are followed by a pair of source
followers. A constant-gm bias sets the gm of every transconductor against a
res_high_po bridge of the same kind as the source degeneration, so Gm tracks
1/R and the corner tracks R·C. A 4-bit resistor code is the only trim. It
switches the bias bridge and every cell's degeneration together, branch for
branch from one 0.35 um unit, so the degeneration factor r = g·Rdeg stays near
1.5 at every code and the code moves the corner at full leverage. The range
bank switches capacitance alone, so both ranges share the code. The
integrator nodes sit at two thirds of the supply (nodecm). Both biquads run
at half impedance: each cell is placed twice in parallel with its own
common-mode amplifier, and every node capacitor is doubled. The second
biquad, bq2, is drawn with its capacitor arrays and is simulated from its
extracted layout in every run of the filter.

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

## 2. Ports, levels and output common mode

The top cell `suband` (spice/suband.spice) has the following ports.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | input | 1.1 V common mode | IF input from the mixer |
| outp, outn | output | 0.33 V to 0.76 V common mode | filtered output, 2 pF per side |
| rng | input | 0 or vdd, static | 0 selects 14 MHz, 1 selects 3.5 MHz |
| t3, t2, t1, t0 | input | 0 or vdd, static | trim code, t3 the MSB, a higher code gives a higher corner |
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | one supply |

The output common mode is one follower VGS below two thirds of the supply.
The next stage must therefore accept any common mode from 0.33 V to 0.76 V.
This range was found by `make crossings` (doc/crossings.md, schematic) over
the five crossings at codes 0 and 15 and at the trimmed code. The table below
gives the buffer's output common mode from that run.

| code | reference (tt, 27 C, 1.8 V) | slow cold (ss, -40 C, 1.62 V) | fast hot, low supply (ff, 85 C, 1.62 V) | ss, passives low (-40 C, 1.62 V) | ff, passives high (85 C, 1.98 V) |
|---|---:|---:|---:|---:|---:|
| 0 | 0.583 V | 0.427 V | 0.488 V | 0.405 V | 0.758 V |
| 15 | 0.504 V | 0.369 V | 0.384 V | 0.332 V | 0.679 V |
| trimmed | 0.546 V | 0.377 V | 0.475 V | 0.395 V | 0.684 V |

Supply ripple reaches both outputs as common mode at about 0.67 V/V below the
4.5 MHz pole of the nodecm filter. No row of the specification limits it.

## 3. Electrical characteristics

Each corner is trimmed at 27 C and 1.8 V first and then run at its own
temperature and supply, which the table below lists.

| corner | models | temperature | supply | trimmed code |
|---|---|---:|---:|---:|
| tt | tt, res and cap typical | 27 C | 1.8 V | 7 |
| ss | ss, res and cap high | -40 C | 1.62 V | 13 |
| ff | ff, res and cap low | 85 C | 1.98 V | 2 |
| ss_rc_low | ss, res and cap low | -40 C | 1.62 V | 2 |
| ff_rc_high | ff, res and cap high | 85 C | 1.98 V | 14 |

The values below are the worst value of each row at each corner (for the
-3 dB rows, the range over -40 C to 85 C and 1.62 V to 1.98 V), from the run
of `.ci/run` on a clean clone of commit 434bdb6 (`signoff run
signoff/suband.toml`, and `signoff run signoff/bq2.toml` for bq2_q). Every
row is simulated from the schematic of the leaf cells and the SPICE levels
above them, with bq2 taken from its extracted layout (capacitance only).
bq2_q is simulated from the extracted core alone, and model_agreement
compares the model with the same transistors. A dash marks a corner at
which the row is not run. The last column gives the least margin of the row
over its corners.

| row | limit | tt | ss | ff | ss_rc_low | ff_rc_high | margin |
|---|---|---:|---:|---:|---:|---:|---:|
| function_typical, function: 28 MHz below a 3 MHz tone (dB) | at least 20 | 24.7 | 23.4 | 25.2 | 23.0 | 25.2 | 2.98 dB |
| f3db_wide (MHz), -40 C to 85 C, 1.62 V to 1.98 V | 12.88 to 15.12 | 13.09 to 14.52 | 13.26 to 14.77 | 13.16 to 14.53 | 13.45 to 14.88 | 13.20 to 14.69 | 0.215 MHz |
| f3db_die (MHz), worst die trimmed anywhere in its step | 12.88 to 15.12 | 12.968 to 15.034 | 12.969 to 15.005 | 12.928 to 15.088 | 12.896 to 15.113 | 12.994 to 14.978 | 0.0066 MHz |
| range_ratio | 0.240 to 0.260 | 0.2487 | 0.2429 | 0.2566 | 0.2588 | 0.2415 | 0.00118 |
| range_ratio_mismatch, 10 samples | 0.240 to 0.260 | 0.2486 to 0.2500 | – | – | – | – | 0.00862 |
| atten_28mhz (dB) | at least 20 | 24.7 | 23.4 | 25.2 | 22.9 | 25.3 | 2.91 dB |
| noise (uVrms), 10 kHz to 14 MHz | at most 400 | 288.6 | 233.5 | 332.4 | 248.9 | 309.9 | 67.6 uV |
| hd3 (dBc), 3 MHz at 200 mVpp | at most -40 | -53.5 | -50.5 | -54.9 | -48.5 | -57.6 | 8.51 dB |
| hd3_slow_hot (dBc), ss at 85 C and 1.62 V | at most -40 | – | -57.7 | – | – | – | 17.7 dB |
| cm_phase_margin (deg), every loop, codes 0 and 15, both ranges | at least 50 | 82.6 | 82.3 | 81.7 | 82.5 | 82.5 | 31.7 deg |
| startup (us), slowest node, 1 us and 100 us ramps | at most 20 | 8.62 | 13.36 | 8.87 | 8.23 | 10.06 | 6.64 us |
| power (mW) | at most 9 | 2.75 | – | – | – | – | 6.25 mW |
| bq2_q, pole Q of bq2 alone at code 8, wide range | 1.241 to 1.372 | 1.326 | 1.328 | 1.322 | – | – | 0.044 |
| model_agreement: model against transistors, -3 dB (%) | at most 3 | 0.23 | 0.11 | 0.38 | 0.47 | 0.08 | 2.53 % |
| offset (mV), sigma of 30 samples, stretch row | at most 8 | 5.94 | – | – | – | – | 2.06 mV |

Every row is met. The closest are f3db_die at ss_rc_low (15.113 MHz
against 15.12 MHz) and range_ratio at ss_rc_low and ff_rc_high. The noise
row integrates the density of a `.noise` sweep of 20 points a decade from
10 kHz, read past 14 MHz and interpolated there, because an ngspice decade
sweep ends on its last grid point below the stop frequency (12.59 MHz for
14 MHz).

The narrow range (rng high) has no row of its own beyond range_ratio. Its
-3 dB frequency at each corner's trimmed code is given below, at 27 C and
1.8 V from `make trim` (doc/trim_table.md) and over temperature and supply
from the ac bench of the same CI run (schematic with the extracted core).

| corner | code | narrow at 27 C, 1.8 V (MHz) | narrow at the corner's own point (MHz) | narrow, -40 C to 85 C, 1.62 V to 1.98 V (MHz) |
|---|---:|---:|---:|---:|
| tt | 7 | 3.438 | 3.438 | 3.266 to 3.608 |
| ss | 13 | 3.407 | 3.487 | 3.225 to 3.584 |
| ff | 2 | 3.560 | 3.468 | 3.388 to 3.726 |
| ss_rc_low | 2 | 3.662 | 3.739 | 3.483 to 3.840 |
| ff_rc_high | 14 | 3.377 | 3.279 | 3.199 to 3.551 |

The in-band linearity at the trimmed code is given below, from `make
linearity` (doc/linearity.md, schematic with the extracted core). Amplitudes
are differential peaks; input amplitudes are those of the mixer source.

| corner | code | IIP3, two tones at 2 and 2.5 MHz, 100 mV each | IM3 below each tone at 100 mV | input 1 dB compression, 3 MHz | output 1 dB compression, 3 MHz |
|---|---:|---:|---:|---:|---:|
| tt | 7 | 2.17 V (+6.7 dBV) | 53.5 dB | 528 mV (-5.5 dBV) | 431 mV (-7.3 dBV) |
| ss | 13 | 1.80 V (+5.1 dBV) | 50.2 dB | 452 mV (-6.9 dBV) | 372 mV (-8.6 dBV) |
| ff | 2 | 2.36 V (+7.5 dBV) | 54.9 dB | 564 mV (-5.0 dBV) | 457 mV (-6.8 dBV) |

Between 50 mV and 100 mV the IM3 products rise by 3.1 to 3.2 dB for each dB
of the tones, and the intercept from 50 mV lies 0.4 to 0.5 dB higher. dBV is
dB re 1 V of the peak.

## 4. Typical curves

Every curve in this section was made by `make curves` (benches/curves.py,
record in doc/curves.md). Each comes from the schematic with bq2 extracted
from its layout, simulated in ngspice. Each corner is trimmed at 27 C and
1.8 V and then run at its own temperature and supply, at the codes listed
in section 3.

The magnitude response of both ranges at tt (code 7), ss (code 13) and ff
(code 2) is shown below, the wide range solid and the narrow range dashed.

![magnitude response](curve_response.png)

The group delay of the same runs, taken from the AC phase, is shown below.

![group delay](curve_delay.png)

The differential output noise density of the wide range at every corner and
its trimmed code, from ngspice `.noise`, is shown below. ss_rc_low (code 2)
and ff_rc_high (code 14) are dashed.

![output noise density](curve_noise.png)

HD3 of a 3 MHz tone in the wide range against the differential output
amplitude at tt (code 7), ss (code 13) and ff (code 2) is shown below.

![HD3 against amplitude](curve_hd3.png)

The key figures read off these curves are given below. Each is taken at the
corner's own temperature and supply. A peak of the group delay is read at a
point of the sweep, which has 40 points a decade.

| figure | tt, code 7 | ss, code 13 | ff, code 2 |
|---|---:|---:|---:|
| -3 dB frequency, wide (MHz) | 13.822 | 14.356 | 13.518 |
| -3 dB frequency, narrow (MHz) | 3.438 | 3.487 | 3.468 |
| gain at 100 kHz (dB) | -0.73 | -0.64 | -0.82 |
| attenuation at 28 MHz, wide (dB) | 24.7 | 23.4 | 25.2 |
| group delay at 100 kHz, wide (ns) | 31.8 | 30.9 | 32.0 |
| peak group delay, wide (ns) | 46.6 at 12.6 MHz | 44.6 at 13.3 MHz | 47.2 at 11.9 MHz |
| group delay at 100 kHz, narrow (ns) | 121.6 | 120.0 | 120.2 |
| peak group delay, narrow (ns) | 187.7 at 3.0 MHz | 185.4 at 3.0 MHz | 184.2 at 3.0 MHz |
| noise density at 1 MHz, wide (nV/√Hz) | 68.6 | 56.7 | 78.5 |
| noise density at 10 MHz, wide (nV/√Hz) | 84.4 | 66.7 | 98.4 |
| HD3 at 50 mVpp (dBc) | -78.2 | -75.0 | -81.2 |
| HD3 at 100 mVpp (dBc) | -65.8 | -62.9 | -67.6 |
| HD3 at 200 mVpp (dBc) | -53.5 | -50.5 | -54.9 |
| HD3 at 300 mVpp requested (dBc) | -46.1 at 299 mVpp | -42.9 at 299 mVpp | -47.5 at 299 mVpp |
| HD3 at 400 mVpp requested (dBc) | -40.5 at 398 mVpp | -37.2 at 397 mVpp | -42.0 at 398 mVpp |

At ss_rc_low (code 2) and ff_rc_high (code 14) the noise density at 1 MHz is
60.2 and 73.5 nV/√Hz (same run).

## 5. Trim

The 4-bit code on t3 to t0 switches the bias bridge and the degeneration
bridge of every gm cell together. Each bridge holds a fixed pair of
resistors and four conductance branches, one for each bit, built branch for
branch from the same 0.35 um res_high_po unit, with each branch's switch at
its midpoint, where the sources' common mode sits and no differential signal
swings. The degeneration factor r = g·Rdeg is therefore a ratio of like
resistors at every code, Gm = g/(1+r) follows 1/R(code), and the corner
follows R(code)·C at full leverage. A higher code gives a higher corner.

The code adds conductance in equal parts, so the corner is linear in the
code and its relative step falls along the range: 6.3 % to 6.6 % from code 0
to code 1, and 2.9 % to 3.9 % over codes 11 to 15, at the five corners. The
corner spans 1.87 to 1.92 times from code 0 to code 15 (doc/trim_table.md,
`make trim`, schematic with the extracted core, 27 C and 1.8 V).

Every part is trimmed once, at 27 C and 1.8 V, in the wide range (rng low).
The code whose -3 dB frequency lies nearest 14 MHz is kept, the lower code
on a tie, and it is then held over supply and temperature. The narrow range
needs no trim of its own, because the range bank switches capacitance alone
and the code sets the same Gm in both ranges. The corner rises with the
code, so a bisection finds that code from four or five measurements; at
every corner it picks the code of a sweep of all 16 (doc/trim_table.md,
section Bisection). Every bench of the sign-off trims in this way.

The -3 dB frequency of every code at the five corners is shown below, from
`make curves` (schematic with the extracted core), with the f3db_wide
limits and the 14 MHz target.

![-3 dB frequency against code](curve_trim.png)

The code that each corner needs, the -3 dB frequency it gives and the steps
to its neighbours are listed below, from `make trim`.

| corner | trimmed code | -3 dB at that code (MHz) | step below (%) | step above (%) |
|---|---:|---:|---:|---:|
| tt | 7 | 13.822 | 4.66 | 3.48 |
| ss | 13 | 14.043 | 3.90 | 3.06 |
| ff | 2 | 13.856 | 5.31 | 5.59 |
| ss_rc_low | 2 | 14.184 | 5.55 | 5.76 |
| ff_rc_high | 14 | 13.972 | 3.15 | 3.46 |

A part trimmed to the nearest code starts within half a step of 14 MHz, at
most 2.9 % at these corners. ff and ss_rc_low keep two codes below their
trimmed code and ss keeps two above, but ff_rc_high keeps only code 15
above code 14, which lies 3.5 % higher (listed in `signoff/pending`).

## 6. Untrimmed spread

At the middle code (code 8) the wide-range -3 dB frequency over the process
corners is listed below, from `make trim` (schematic with the extracted
core, 27 C and 1.8 V). It spans 11.27 to 18.66 MHz, 1.66 times.

| corner | -3 dB at code 8 (MHz) | from 14 MHz (%) |
|---|---:|---:|
| tt | 14.303 | +2.2 |
| ss | 11.619 | -17.0 |
| ff | 18.109 | +29.4 |
| ss_rc_low | 18.655 | +33.2 |
| ff_rc_high | 11.269 | -19.5 |

At each corner's own temperature and supply, code 8 gives 3.576 MHz at tt
(27 C, 1.8 V), 2.898 MHz at ss (-40 C, 1.62 V) and 4.507 MHz at ff (85 C,
1.98 V) in the narrow range, against 14.303, 11.867 and 17.594 MHz in the
wide range (`make model`, transistor column of doc/model_tt.md,
doc/model_ss.md and doc/model_ff.md, schematic with the extracted core).

The spread over mismatch at tt, 27 C and 1.8 V, at the trimmed code 7, is
given below from `make mc RANGE=wide SAMPLES=10` and `make mc RANGE=narrow
SAMPLES=10` (doc/mc.md, schematic with the extracted core, the kit's tt_mm
mismatch with seeds 1 to 10). Sigma is the sample standard deviation of the
10 samples.

| range | mean (MHz) | sigma (MHz) | sigma (%) | min (MHz) | max (MHz) |
|---|---:|---:|---:|---:|---:|
| wide | 13.807 | 0.176 | 1.3 | 13.568 | 14.088 |
| narrow | 3.434 | 0.043 | 1.3 | 3.376 | 3.503 |

The same samples give a narrow over wide ratio of 0.24873 with a sigma of
0.00006, and an untrimmed output offset with a sigma of 8.04 mV. The
offset row of the sign-off, which draws 30 samples of its own, gives a
sigma of 5.94 mV (section 3).

## 7. Layout of the core

bq2 is drawn with both of its capacitor arrays by a Magic script
(layout/bq2.tcl, `make layout`). Its layout is 937.6 um by 403.9 um,
378,700 um^2, 12.8 times its MIM plate in use. The CI run of section 3
passed DRC, LVS and the bq2_q row of the drawn core (`signoff run
signoff/bq2.toml`).

The eight transconductors (gin, gfb, gdamp and gint, each placed twice) are
placed side by side along the top, each with its own cmfb amplifier in the
same block. Inside a
block the rows run from the bottom up: the degeneration resistors and the
cmfb sense chains between dummies, the tail sinks interdigitated with the
cmfb tails, the input pair as a checkerboard over two rows (one common
centroid) with the cmfb input pair beside it, and the PMOS loads
interdigitated with the common-mode devices and the cmfb loads. A metal4
spine to the left of each block carries one line a net down to a metal3
channel that holds the global buses, with the ports labelled at its left
end.

The two MIM arrays are placed below the channel. Array a holds node a
(33 capbanks, 75 cpads and four fixed trim plates a side) and array b holds
node b, the biquad's output (12 capbanks, 41 cpads and two trim plates a
side). In each array the p side is placed left of the centre and the n side
is mirrored on the right, inside a ring of dummy plates. The range switches are placed in
lanes beside the plates, with a substrate tap line along every column. The
picture below was made by `make png` from the drawn layout
(build/layout/bq2.gds).

![bq2 layout](bq2_layout.png)

## 8. Model

The model (model/suband_model.sv) is real-number SystemVerilog for Icarus Verilog. It carries the filter as two low-pass biquads and a one-pole follower stage, each in state-space form with the circuit's own states. For a section with pole frequency f0 (w0 = 2 pi f0), quality factor q and DC gain k, node a (xa, the band-pass node) and node b (xb, the output) obey

    dxa/dt = w0 (k vin - xb - xa / q)
    dxb/dt = w0 xa

and the followers, with pole fp (wp = 2 pi fp) and gain kf, obey dv/dt = wp (kf vin - v). Every stage is advanced at a fixed step of 100 ps by the trapezoidal rule, which maps s to (2/T)(z - 1)/(z + 1). The gain is exact and the frequency warp at 14 MHz is 6 ppm. The stages' outputs are registered, so the model carries two steps (0.2 ns) of delay beyond the circuit's, which leaves every magnitude unchanged.

The model's ports are given below.

| port | type | function |
|---|---|---|
| vin | real | differential input voltage |
| rng | logic | 0 for the wide range, 1 for the narrow range, static |
| trim[3:0] | logic | trim code, static |
| vout | real | differential output voltage |

The parameters are read at time 0 from a table (`+suband_params=FILE`) that holds, for each range and code, f0, q and k of bq1 and bq2 and fp and kf of the followers. A missing row for the pins, a garbled line or a value outside its range stops the run with `$fatal`.

The table is made by the model bench (benches/model_bench.py) of `signoff run signoff/suband.toml` at each corner. It trims the code at 27 C and 1.8 V, then simulates the filter's blocks at the corner in a block testbench with the references, the mixer's source and the 2 pF loads, where bq1, bq2 (extracted) and the followers are separate instances. bq1 is fitted against the source voltage, bq2 against bq1's output, and the followers against bq2's output, by least squares on the AC response (iterated with the weights of the last pass, down to 20 dB below each section's gain, and to 50 MHz for the followers). The model's -3 dB frequency is read from its impulse response and compared with that of the whole transistor filter at the same corner and code.

The fitted parameters and the agreement at each corner are given below, from the CI run of section 3 (wide range, schematic with bq2 extracted for the blocks and the filter).

| corner | code | bq1 f0 (MHz) | bq1 Q | bq2 f0 (MHz) | bq2 Q | follower pole (MHz) | follower gain | model -3 dB (MHz) | transistors -3 dB (MHz) | difference (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 7 | 13.757 | 0.5298 | 13.997 | 1.3452 | 94.4 | 0.9819 | 13.854 | 13.822 | 0.23 |
| ss | 13 | 13.985 | 0.5282 | 14.696 | 1.3611 | 105.3 | 0.9804 | 14.372 | 14.356 | 0.11 |
| ff | 2 | 13.892 | 0.5308 | 13.671 | 1.3085 | 85.5 | 0.9829 | 13.569 | 13.518 | 0.38 |
| ss_rc_low | 2 | 14.874 | 0.5335 | 14.623 | 1.3011 | 89.9 | 0.9810 | 14.513 | 14.446 | 0.47 |
| ff_rc_high | 14 | 13.241 | 0.5254 | 13.935 | 1.3621 | 101.8 | 0.9822 | 13.587 | 13.576 | 0.08 |

The same runs give the narrow range within 0.40 % of the transistors at every corner (3.451 MHz against 3.438 MHz at tt).

`make model` fits every code in both ranges at one corner and records the model's magnitude, group delay and a 20 us step response (doc/model_tt.md, with doc/model_ss.md and doc/model_ff.md for the other process corners). At tt the trimmed code's group delay is 32.2 ns at 100 kHz and varies by 13.1 ns up to the 11.2 MHz channel edge of 22.4 MBd, and by 62.2 ns up to 2.8 MHz in the narrow range. The wide-range step response overshoots by 10.0 % and settles to 0.1 % in 196 ns.

The planted fault tests/faults/bq1_damping_extra.patch places bq1's damping cell a third time, beside its two parallel copies. The planted fault tests/faults/bq1_damping_extra.patch places bq1's damping cell a third time, beside its two parallel copies. With it applied to a copy, `signoff sim signoff/suband.toml model --corner tt` trimmed to code 15 and fitted bq1 with Q 0.381 (0.530 without the fault), and the model's wide-range -3 dB frequency fell to 12.03 MHz, against 12.33 MHz for the transistors (schematic with bq2 extracted). The model follows the slip, and the f3db_die row catches it in CI.

## 9. Tuning mode

The tuned filter `suband_auto` (spice/suband_auto.spice) finds its own code
at its own temperature and supply. A master integrator, one gm cell of the
filter's schematic with its own cmfb on a node built as a wide-range filter
node is built, is timed against the 20 MHz reference, and a 5-bit
successive-approximation search (rtl/tuner.sv) finds the code that brings
it to its threshold. The master shares the filter's bias, so a run moves
the filter through its trial codes, and the filter's output is valid only
while done is high.

The fifth code bit th is a branch of half the t0 conductance in every
degeneration bridge and in Rb. It is driven only in auto mode, so in static
mode (auto low) t3..t0 act exactly as in section 5.

### 9.1 Ports

The ports that `suband_auto` adds to those of section 2 are given below.

| port | direction | level | function |
|---|---|---|---|
| clk | input | 0 or vdd, 20 MHz | reference clock, used only while tuning |
| rst_n | input | 0 or vdd | low holds the tuner in reset; its rising edge starts a run |
| auto | input | 0 or vdd, static | 1: the tuner's code drives the filter; 0: t3..t0 drive it |
| done | output | 0 or vdd | high once a run has ended and its code is held |
| sat | output | 0 or vdd | high when the held code is 0 or 31 |
| q4..q0 | output | 0 or vdd | the code that drives the filter, q4 the MSB; q4..q1 are t3..t0 and q0 is th |

### 9.2 Sequence

The bias's start-up leg gives ready, high once nbias is established. Ready,
rst_n and auto together release a two-stage synchroniser, so a run starts
at power-up with rst_n tied high and again at every rising edge of rst_n.
After a wait of 100 clocks with the master enabled, each bit from the top
down is tried: the logic sets the trial code m on the bias and the master,
holds the master in reset for 60 clocks while the bias settles, opens the
reset for two clock periods (T = 100 ns), and raises the strobe. From the
strobe on, the divider holds the pair's gates at its mid tap, so the
master's reading stays put while the comparator decides, and the logic
reads the comparator one clock later. The bit is kept where the master is
slow, that is where

    dV · Gm · T / Cr  <  k · dV,   k = 2.5

with dV = 4/60 and k·dV = 10/60 of the supply, both from one res_high_po
divider, so neither the supply nor the resistor corner moves the decision.
The master's node is calibrated so that the threshold lies between codes
15 and 16 at tt, about half a step above 14 MHz. After the fifth bit the
code is held, done rises, the logic stops its own clock, and the master,
its divider and the comparator are switched off. Until then the filter's
bridges run on t3..t0 with th off. In static mode the tuner is held in
reset and draws no current beyond leakage.

A host that stores q4..q0 after a run can restore the filter by static
pins only to the nearest 4-bit code, because th has no static pin. It can
instead pulse rst_n between bursts, which retunes in about 21 us.
