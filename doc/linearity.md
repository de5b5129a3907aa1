# Suband in-band linearity

Written by `make linearity` (benches/linearity.py) on 2026-12-22, from the schematic with bq2 extracted from its layout, in ngspice, at each corner's own temperature and supply (tt 27 C and 1.8 V, ss -40 C and 1.62 V, ff 85 C and 1.98 V), wide range, at the code that the trim search picks at 27 C and 1.8 V.
Amplitudes are differential peaks, and dBV is dB re 1 V of the peak. Input amplitudes are those of the mixer source behind its 150 Ohm and 1.6 pF per side; the output carries 2 pF per side. Each transient runs 0.5 us before its window, in steps of 1 ns.

## Two-tone third-order intercept

Two equal tones at 2 and 2.5 MHz; the third-order products at 1.5 and 3 MHz are read over 2 us, whole periods of all four. The intercept takes the smaller fundamental and the larger product, IIP3 = A_in sqrt(A_fund / A_im3), at two input levels; their product slope shows that both lie in the third-order region (3 is ideal).

| corner | code | IIP3 at 50 mV | IIP3 at 100 mV | IM3 below the tones at the larger level | IM3 slope |
|---|---:|---:|---:|---:|---:|
| tt | 7 | 2.28 V (+7.1 dBV) | 2.17 V (+6.7 dBV) | 53.5 dB | 3.13 |
| ss | 13 | 1.92 V (+5.6 dBV) | 1.8 V (+5.1 dBV) | 50.2 dB | 3.18 |
| ff | 2 | 2.47 V (+7.9 dBV) | 2.36 V (+7.5 dBV) | 54.9 dB | 3.13 |

## 1 dB compression of a 3 MHz tone

One tone at 3 MHz at each input level below, read over two periods. The gain is the output fundamental over the input amplitude, against the small-signal gain from an AC point at 3 MHz in the same session; the compression point is interpolated in dB against log amplitude.

| corner | small-signal gain at 3 MHz | 100 mV | 200 mV | 300 mV | 400 mV | 500 mV | 630 mV | 800 mV | 1000 mV | 1250 mV | 1600 mV | input 1 dB point | output 1 dB point |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | -0.76 dB | -0.01 | -0.04 | -0.11 | -0.28 | -0.74 | -1.84 | -3.40 | -4.99 | -6.61 | -8.38 | 528 mV (-5.5 dBV) | 431 mV (-7.3 dBV) |
| ss | -0.69 dB | -0.01 | -0.05 | -0.16 | -0.53 | -1.39 | -2.80 | -4.47 | -6.06 | -7.61 | -9.32 | 452 mV (-6.9 dBV) | 372 mV (-8.6 dBV) |
| ff | -0.83 dB | -0.01 | -0.03 | -0.09 | -0.23 | -0.54 | -1.42 | -2.87 | -4.44 | -6.07 | -7.90 | 564 mV (-5.0 dBV) | 457 mV (-6.8 dBV) |

The columns by input level give the gain change from the small-signal gain, in dB.
