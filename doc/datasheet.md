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
trimmed res_high_po ladder of the same kind as the source degeneration, so Gm
tracks 1/R and the corner tracks R·C. A 4-bit resistor code is the only trim.
The range bank switches capacitance alone, so both ranges share the code. The
integrator nodes sit at two thirds of the supply (nodecm). bq1 runs at half
the impedance of bq2: each of its cells is placed twice in parallel and its
node capacitors are doubled, which halves its share of the output noise. The
second biquad, bq2, is drawn with its capacitor banks.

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
```

## 2. Ports, levels and output common mode

The top cell `suband` (spice/suband.spice) has the following ports.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | input | 1.1 V common mode | IF input from the mixer |
| outp, outn | output | 0.31 V to 0.81 V common mode | filtered output, 2 pF per side |
| rng | input | 0 or vdd, static | 0 selects 14 MHz, 1 selects 3.5 MHz |
| t3, t2, t1, t0 | input | 0 or vdd, static | trim code, t3 the MSB, a higher code gives a higher corner |
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | one supply |

The output common mode is one follower VGS below two thirds of the supply.
The next stage must therefore accept any common mode from 0.31 V to 0.81 V.
This range was found by `make crossings` (doc/crossings.md, schematic) over
the five crossings at codes 0 and 15 and at the trimmed code. The table below
gives the buffer's output common mode from that run.

| code | reference (tt, 27 C, 1.8 V) | slow cold (ss, -40 C, 1.62 V) | fast hot, low supply (ff, 85 C, 1.62 V) | ss, passives low (-40 C, 1.62 V) | ff, passives high (85 C, 1.98 V) |
|---|---:|---:|---:|---:|---:|
| 0 | 0.630 V | 0.464 V | 0.545 V | 0.448 V | 0.806 V |
| 15 | 0.472 V | 0.351 V | 0.335 V | 0.306 V | 0.645 V |
| trimmed | 0.581 V | 0.382 V | 0.534 V | 0.439 V | 0.692 V |

Supply ripple reaches both outputs as common mode at about 0.67 V/V below the
4.5 MHz pole of the nodecm filter. No row of the specification limits it.

## 3. Electrical characteristics

Each corner is trimmed at 27 C and 1.8 V first and then run at its own
temperature and supply, which the table below lists.

| corner | models | temperature | supply | trimmed code |
|---|---|---:|---:|---:|
| tt | tt, res and cap typical | 27 C | 1.8 V | 8 |
| ss | ss, res and cap high | -40 C | 1.62 V | 13 |
| ff | ff, res and cap low | 85 C | 1.98 V | 2 |
| ss_rc_low | ss, res and cap low | -40 C | 1.62 V | 2 |
| ff_rc_high | ff, res and cap high | 85 C | 1.98 V | 13 |

The values below are the worst value of each row at each corner (for the
-3 dB rows, the range over temperature and supply), from the run of
`.ci/run` on a clean clone of this version (`signoff run
signoff/suband.toml`, and `signoff run signoff/bq2.toml` for bq2_q), as in
the results table of README.md. Every row is simulated from the schematic of
the leaf cells and the SPICE levels above them, with bq2 taken from its
extracted layout (capacitance only). bq2_q is simulated from the extracted
core alone. model_agreement compares the model with the same transistors. A
dash marks a corner at which the row is not run, and a miss is marked in
bold.

| row | limit | tt | ss | ff | ss_rc_low | ff_rc_high | source |
|---|---|---:|---:|---:|---:|---:|---|
| function_typical: 28 MHz below 3 MHz tone (dB) | at least 20 | 23.6 | – | – | – | – | schematic, extracted core |
| function: 28 MHz below 3 MHz tone (dB) | at least 20 | 23.6 | 22.6 | 24.8 | 24.4 | 24.2 | schematic, extracted core |
| f3db_wide (MHz), -40 C to 85 C, 1.62 V to 1.98 V | 12.88 to 15.12 | 13.43 to 14.84 | 13.01 to 14.55 | 13.52 to 14.86 | 13.46 to 14.82 | 13.07 to 14.60 | schematic, extracted core |
| f3db_die (MHz), worst die trimmed half a step from 14 MHz, same range | 12.88 to 15.12 | 13.01 to 14.98 | 12.93 to 15.02 | 13.04 to 14.96 | 13.03 to 14.96 | 12.94 to 15.03 | schematic, extracted core |
| range_ratio | 0.240 to 0.260 | 0.2475 | 0.2441 | 0.2544 | 0.2562 | 0.2421 | schematic, extracted core |
| range_ratio_mismatch, 10 samples | 0.240 to 0.260 | 0.2475 to 0.2480 | – | – | – | – | schematic, extracted core |
| atten_28mhz (dB) | at least 20 | 23.6 | 22.7 | 24.7 | 24.0 | 24.2 | schematic, extracted core |
| noise (uVrms), 10 kHz to 14 MHz | at most 400 | 301.6 | 297.6 | 314.8 | 238.4 | 394.6 | schematic, extracted core |
| hd3 (dBc), 3 MHz at 200 mVpp | at most -40 | -43.2 | -50.5 | **-37.1, miss** | **-30.7, miss** | -57.9 | schematic, extracted core |
| hd3_slow_hot (dBc), ss at 85 C and 1.62 V | at most -40 | – | -58.0 | – | – | – | schematic, extracted core |
| cm_phase_margin (deg) | at least 50 | 82.9 | 82.0 | 80.6 | 82.0 | 82.6 | schematic, extracted core |
| startup (us), 1 us and 100 us ramps | at most 20 | 11.9 | 16.4 | 9.2 | 12.9 | 12.9 | schematic, extracted core |
| power (mW) | at most 9 | 1.38 | – | – | – | – | schematic, extracted core |
| bq2_q, code 8, wide range | 1.241 to 1.372 | 1.320 | 1.309 | 1.330 | – | – | extracted core |
| model_agreement (%), wide-range -3 dB frequency | at most 3 | 0.43 | 0.32 | 0.46 | 0.51 | 0.28 | model against schematic with extracted core |
| offset (mV), stretch, sigma of 30 samples | at most 8 | 7.35 | – | – | – | – | schematic, extracted core |

Two cells miss, both in the hd3 row, at ff and at ss_rc_low, which both
trim to code 2, where the pair runs at its least current. The miss is
listed in `signoff/pending` with its reason and the attempts made on it
(doc/design_failures.md, entries 12 and 21). The noise row holds at
ff_rc_high by 5.4 uVrms, the narrowest margin of the met rows.

The noise row integrates the density of a `.noise` sweep of 20 points a
decade from 10 kHz to 14 MHz, read past 14 MHz and interpolated there. An
ngspice decade sweep ends on its last grid point below the stop frequency
(12.59 MHz for 14 MHz), so ngspice's own total is not used.

## 4. Typical curves

Every curve in this section was made by `make curves` (benches/curves.py,
record in doc/curves.md). Each comes from the schematic with bq2 extracted
from its layout, simulated in ngspice. Each corner is trimmed at 27 C and
1.8 V and then run at its own temperature and supply, at the codes listed
in section 3.

The magnitude response of both ranges at tt (code 8), ss (code 13) and ff
(code 2) is shown below, the wide range solid and the narrow range dashed.

![magnitude response](curve_response.png)

The group delay of the same runs, taken from the AC phase, is shown below.

![group delay](curve_delay.png)

The differential output noise density of the wide range at every corner and
its trimmed code, from ngspice `.noise`, is shown below. ss_rc_low (code 2)
and ff_rc_high (code 13) are dashed.

![output noise density](curve_noise.png)

HD3 of a 3 MHz tone in the wide range against the differential output
amplitude at tt (code 8), ss (code 13) and ff (code 2) is shown below.

![HD3 against amplitude](curve_hd3.png)

The key figures read off these curves are given below. Each is taken at the
corner's own temperature and supply. A peak of the group delay is read at a
point of the sweep, which has 40 points a decade.

| figure | tt, code 8 | ss, code 13 | ff, code 2 |
|---|---:|---:|---:|
| -3 dB frequency, wide (MHz) | 14.155 | 14.158 | 13.946 |
| -3 dB frequency, narrow (MHz) | 3.503 | 3.456 | 3.548 |
| gain at 100 kHz (dB) | -0.72 | -0.65 | -0.84 |
| attenuation at 28 MHz, wide (dB) | 23.6 | 22.7 | 24.7 |
| group delay at 100 kHz, wide (ns) | 32.0 | 31.2 | 33.1 |
| peak group delay, wide (ns) | 44.5 at 13.3 MHz | 41.6 at 13.3 MHz | 47.3 at 12.6 MHz |
| group delay at 100 kHz, narrow (ns) | 122.0 | 122.7 | 121.3 |
| peak group delay, narrow (ns) | 181.4 at 3.2 MHz | 180.8 at 3.2 MHz | 180.3 at 3.2 MHz |
| noise density at 1 MHz, wide (nV/√Hz) | 69.5 | 72.0 | 71.1 |
| noise density at 10 MHz, wide (nV/√Hz) | 88.1 | 84.6 | 93.5 |
| HD3 at 50 mVpp (dBc) | -68.3 | -75.1 | -62.7 |
| HD3 at 100 mVpp (dBc) | -55.8 | -62.9 | -49.8 |
| HD3 at 200 mVpp (dBc) | -43.2 | -50.5 | -37.1 |
| HD3 at 300 mVpp (dBc) | -35.4 | -42.9 | -29.2 |
| HD3 at 400 mVpp requested (dBc) | -29.4 at 391 mVpp | -37.1 at 397 mVpp | -23.6 at 379 mVpp |

At ss_rc_low (code 2) and ff_rc_high (code 13) the noise density at 1 MHz is
54.3 and 93.1 nV/√Hz (same run).

## 5. Trim procedure

Every part is trimmed once, at 27 C and 1.8 V, in the wide range (rng low).
All 16 codes of t3 to t0 are swept, the -3 dB frequency of each is measured,
and the code whose -3 dB frequency lies nearest 14 MHz is kept (the lower
code on a tie). That code is then held over supply and temperature. The
narrow range needs no trim of its own, because the range bank changes only
capacitance and the code sets the same Gm in both ranges.

The -3 dB frequency of every code at the five corners is shown below, from
the trim searches of `make curves` (schematic with the extracted core), with
the f3db_wide limits and the 14 MHz target.

![-3 dB frequency against code](curve_trim.png)

The code that each corner needs and the -3 dB frequency it gives are listed
below, from `make trim` (doc/trim_table.md, schematic with the extracted
core, 27 C and 1.8 V).

| corner | trimmed code | -3 dB at that code (MHz) | step below (%) | step above (%) |
|---|---:|---:|---:|---:|
| tt | 8 | 14.155 | 4.25 | 3.95 |
| ss | 13 | 13.811 | 3.75 | 3.76 |
| ff | 2 | 14.207 | 4.38 | 4.31 |
| ss_rc_low | 2 | 14.154 | 4.39 | 4.21 |
| ff_rc_high | 13 | 13.872 | 3.84 | 3.90 |

One code moves the -3 dB frequency by 3.51 % to 4.59 % over all steps and
corners of the same table, and by 3.76 % to 4.53 % at tt. A part trimmed to
the nearest code therefore starts within half a step, at most 2.30 %, of
14 MHz. Two codes are left at each end of every corner: code 15 lies 8.0 % (ss)
and 8.2 % (ff_rc_high) above the trimmed corner, and code 0 lies 7.9 %
below it at ff and ss_rc_low, more than three times the mismatch sigma of
section 6.

## 6. Untrimmed spread

At the middle code (code 8) the wide-range -3 dB frequency over the process
corners is listed below, from `make trim` (doc/trim_table.md, schematic with
the extracted core, 27 C and 1.8 V).

| corner | -3 dB at code 8 (MHz) | from 14 MHz (%) |
|---|---:|---:|
| tt | 14.155 | +1.1 |
| ss | 11.268 | -19.5 |
| ff | 18.277 | +30.5 |
| ss_rc_low | 18.196 | +30.0 |
| ff_rc_high | 11.285 | -19.4 |

At each corner's own temperature and supply, code 8 gives 3.503 MHz at tt
(27 C, 1.8 V), 2.768 MHz at ss (-40 C, 1.62 V) and 4.525 MHz at ff (85 C,
1.98 V) in the narrow range, against 14.155, 11.391 and 17.835 MHz in the
wide range (`make model`, transistor column of doc/model_tt.md,
doc/model_ss.md and doc/model_ff.md, schematic with the extracted core).
The narrow range at 27 C and 1.8 V over the corners is not in any record.

The spread over mismatch at tt, 27 C and 1.8 V, code 8, is given below from
`make mc RANGE=wide SAMPLES=10` and `make mc RANGE=narrow SAMPLES=10`
(doc/mc.md, schematic with the extracted core, seeds 1 to 10). Sigma is the
sample standard deviation of the 10 samples.

| range | mean (MHz) | sigma (MHz) | sigma (%) | min (MHz) | max (MHz) |
|---|---:|---:|---:|---:|---:|
| wide | 14.134 | 0.346 | 2.4 | 13.737 | 14.686 |
| narrow | 3.502 | 0.087 | 2.5 | 3.401 | 3.639 |

The same samples give a narrow over wide ratio of 0.24776 with a sigma of
0.00018, and an untrimmed output offset with a sigma of 6.13 mV.

## 7. Layout of the core

bq2 is drawn with both of its capacitor arrays by a Magic script
(layout/bq2.tcl, `make layout`), and its layout covers 241,400 um^2. The
last `.ci/run` records DRC, LVS and the bq2_q row of the drawn core as
passing (`signoff run signoff/bq2.toml`).

The four transconductors (gin, gfb, gdamp and gint) are placed side by side
along the top, each with its own cmfb amplifier in the same block. Inside a
block the rows run from the bottom up: the degeneration resistors and the
cmfb sense chains between dummies, the tail sinks interdigitated with the
cmfb tails, the input pair as a checkerboard over two rows (one common
centroid) with the cmfb input pair beside it, and the PMOS loads
interdigitated with the common-mode devices and the cmfb loads. A metal4
spine to the left of each block carries one line a net down to a metal3
channel that holds the global buses, with the ports labelled at its left
end.

The two MIM arrays are placed below the channel. Array a holds node a
(12 capbanks, 45 cpads and its trim unit) and array b holds node b, the
biquad's output (6 capbanks, 18 cpads and a smaller trim unit). In each
array the p side is placed left of the centre and the n side is mirrored on
the right, inside a ring of dummy plates. The range switches are placed in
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

The fitted parameters and the agreement at each corner are given below, from the same run of `.ci/run` (wide range, schematic with bq2 extracted for the blocks and the filter).

| corner | code | bq1 f0 (MHz) | bq1 Q | bq2 f0 (MHz) | bq2 Q | follower pole (MHz) | follower gain | model -3 dB (MHz) | transistors -3 dB (MHz) | difference (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 8 | 13.862 | 0.5397 | 14.684 | 1.3115 | 70.7 | 0.9825 | 14.094 | 14.155 | 0.43 |
| ss | 13 | 13.969 | 0.5303 | 15.332 | 1.2802 | 100.8 | 0.9806 | 14.114 | 14.158 | 0.32 |
| ff | 2 | 13.809 | 0.5464 | 14.097 | 1.3274 | 51.9 | 0.9831 | 13.882 | 13.947 | 0.46 |
| ss_rc_low | 2 | 14.137 | 0.5496 | 14.319 | 1.3192 | 53.2 | 0.9812 | 14.160 | 14.232 | 0.51 |
| ff_rc_high | 13 | 13.313 | 0.5269 | 14.672 | 1.2840 | 97.7 | 0.9824 | 13.437 | 13.474 | 0.28 |

The same runs give the narrow range within 0.18 % of the transistors at every corner (3.504 MHz against 3.503 MHz at tt).

`make model` fits every code in both ranges at one corner and records the model's magnitude, group delay and a 20 us step response (doc/model_tt.md, with doc/model_ss.md and doc/model_ff.md for the other process corners). At tt the trimmed code's group delay is 32.0 ns at 100 kHz and varies by 10.8 ns up to the 11.2 MHz channel edge of 22.4 MBd, and by 53.9 ns up to 2.8 MHz in the narrow range. The wide-range step response overshoots by 9.2 %.

The planted fault tests/faults/bq1_damping_extra.patch places bq1's damping cell a third time, beside its two parallel copies. With it applied to a copy, `signoff sim signoff/suband.toml model --corner tt` trimmed to code 15 and fitted bq1 with Q 0.381 (0.54 without the fault), and the model's wide-range -3 dB frequency fell to 11.13 MHz, against 11.29 MHz for the transistors (schematic with bq2 extracted). The model follows the slip, which the f3db_wide row catches in CI.
