# Suband

Suband is a fully differential fourth-order Butterworth gm-C channel-select
low-pass filter for one I or Q path of an LMDS zero-IF receiver, on SKY130 at
1.8 V. Its corner is 14 MHz for 22.4 MBd 64-QAM, and a narrow range at 3.5 MHz
serves the 5.6 MBd mode. It takes the quadrature mixer's differential IF
output (150 Ohm and 1.6 pF per side, 1.1 V common mode) directly and drives
2 pF per output side.

A constant-gm bias sets every transconductor's gm against a trimmed
res_high_po ladder of the same kind as the source degeneration, so Gm tracks
1/R and the corner tracks R·C. A 4-bit resistor code is the only trim, and the
range bank switches capacitance alone.

```
 inp ──┬──►┌──────────┐    ┌──────────┐    ┌────────┐──► outp
       │   │ bq1      │───►│ bq2      │───►│ buffer │        2 pF each side
 inn ──┼──►│ Q 0.541  │    │ Q 1.307  │    │ 2 x SF │──► outn
       │   └──────────┘    └──────────┘    └────────┘
   ┌───┴──┐   ▲  ▲            ▲  ▲              ▲
   │cmref │vcm│  │nbias,pbias │  │              │nbias
   └──────┘   │  └────────────┴──┴──────────────┤
              │           ┌──────────────────────┴┐
             rng          │ bias: constant-gm,    │◄── t3 t2 t1 t0
                          │ trimmed R, start-up   │
                          └───────────────────────┘
```

## 1. Results

The table below gives the worst value of each row of the specification over
the corners run so far. Every figure comes from the schematic (xschem
netlists with junction areas and estimated wire loads), simulated by
`signoff sim signoff/suband.toml BENCH --corner C` for C in tt, ss and ff, at
the trim code that each bench chose at 27 C and 1.8 V. The drawn core does not
exist yet, so no figure comes from an extracted layout.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| function_typical: 28 MHz below 3 MHz tone | at least 20 dB | 24.0 dB | | | met |
| function: the same at every corner | at least 20 dB | 24.0 dB | 20.9 dB | 24.6 dB | met |
| f3db_wide: trimmed, -40 C to 85 C, 1.62 V to 1.98 V | 12.88 to 15.12 MHz | 13.11 to 14.27 | 13.22 to 14.90 | 13.42 to 14.51 | met |
| range_ratio: narrow over wide | 0.240 to 0.260 | 0.2463 | 0.2456 | 0.2488 | met |
| range_ratio_mismatch: 10 samples at tt | 0.240 to 0.260 | 0.2457 worst | | | met |
| atten_28mhz: below passband | at least 20 dB | 24.0 dB | 21.0 dB | 24.5 dB | met |
| noise: 10 kHz to 14 MHz | at most 400 uVrms | 297 | 296 | 314 | met |
| hd3: 3 MHz at 200 mVpp out | at most -40 dBc | -43.3 | -57.4 | -37.1 | missed at ff |
| cm_phase_margin: every transconductor | at least 50 deg | 82.6 | 86.3 | not measured | open at ff, code 15 |
| startup: after 1 us and 100 us ramps | at most 20 us | 11.3 | 16.2 | 9.1 | met |
| power: tt, 1.8 V, 27 C | at most 9 mW | 1.02 mW | | | met |
| model_agreement | at most 3 % | | | | not built |
| offset (stretch): sigma of 30 samples | at most 8 mV | 5.22 mV | | | met |

The project's own row hd3_slow_hot (ss at 85 C and 1.62 V) gives -59.5 dBc.

Rows that miss a limit are listed in `signoff/pending` with their reason.
The trim codes chosen were 8 at tt, 15 at ss and 2 at ff (`doc/trim_table.md`, written by `make trim`).

## 2. Set-up and use

The project needs the `chip` machine's tools: ngspice 45, xschem with the
sky130A PDK under `$PDK_ROOT`, python3 with numpy and pytest, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list.

Two commands do all the set-up on a fresh machine.

```
make sch CORNER=ss TEMP=-40 RANGE=wide TRIM=9   # AC, .noise and a transient of the whole filter
make test                                      # measurement tests, then signoff run
```

`make sch` netlists the leaf cells and prints the operating point, the -3 dB
frequency, gain, attenuation at 28 MHz, integrated noise from 10 kHz to
14 MHz and HD3 of a 3 MHz tone at 200 mVpp. Without `TRIM` it searches the
code at 27 C and 1.8 V first. `make trim` writes the code of each process
corner to `doc/trim_table.md`. The targets mc, layout, drc, lvs, pex and
model are not built yet.

## 3. Ports

The top cell `suband` (spice/suband.spice) has the following ports.

| port | direction | level | function |
|---|---|---|---|
| inp, inn | input | 1.1 V common mode | IF input from the mixer |
| outp, outn | output | about 0.5 V common mode | filtered output, 2 pF per side |
| rng | input | 0 or vdd, static | 0 selects 14 MHz, 1 selects 3.5 MHz |
| t3, t2, t1, t0 | input | 0 or vdd, static | trim code, t3 the MSB, a higher code gives a higher corner |
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | one supply |

## 4. Files

The repository is laid out by view.

| folder | contents |
|---|---|
| cells/ | leaf xschem schematics: gm, cmfb, capbank, cpad, bias, cmref, buffer |
| spice/ | bq1, bq2 and suband in SPICE |
| benches/ | ngspice benches, the trim search and the measurement code |
| signoff/ | suband.toml, the locked suband.limits.toml and the pending list |
| doc/ | design review, design failures, trim table |
| tests/ | tests of the measurement code, with their inputs in tests/cases |
