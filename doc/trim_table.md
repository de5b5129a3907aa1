# Suband trim table

Written by `make trim` (benches/trim_table.py) from the schematic with bq2 extracted from its layout, in ngspice, at 27 C and 1.8 V.
The chosen code of each corner is the one whose wide-range -3 dB frequency lies nearest 14 MHz.
The corners ss_rc_low and ff_rc_high cross slow and fast transistors with low and high passives.

| code | tt (MHz) | ss (MHz) | ff (MHz) | ss_rc_low (MHz) | ff_rc_high (MHz) |
|---:|---:|---:|---:|---:|---:|
| 0 | 9.669 | 7.789 | 12.366 | 12.618 | 7.626 |
| 1 | 10.296 | 8.310 | 13.150 | 13.432 | 8.116 |
| 2 | 10.862 | 8.775 | 13.851 * | 14.181 * | 8.559 |
| 3 | 11.491 | 9.294 | 14.632 | 15.003 | 9.053 |
| 4 | 12.017 | 9.719 | 15.277 | 15.676 | 9.467 |
| 5 | 12.652 | 10.238 | 16.064 | 16.488 | 9.961 |
| 6 | 13.207 | 10.708 | 16.780 | 17.218 | 10.385 |
| 7 | 13.828 * | 11.239 | 17.542 | 18.043 | 10.879 |
| 8 | 14.307 | 11.612 | 18.124 | 18.674 | 11.262 |
| 9 | 14.954 | 12.134 | 18.924 | 19.476 | 11.750 |
| 10 | 15.475 | 12.605 | 19.581 | 20.198 | 12.169 |
| 11 | 16.110 | 13.110 | 20.361 | 21.026 | 12.679 |
| 12 | 16.609 | 13.520 | 20.988 | 21.648 | 13.052 |
| 13 | 17.228 | 14.054 * | 21.747 | 22.486 | 13.553 |
| 14 | 17.797 | 14.483 | 22.444 | 23.161 | 13.983 * |
| 15 | 18.400 | 15.027 | 23.193 | 23.986 | 14.471 |

A star marks the chosen code. Steps of the corner, in percent:

| step | tt | ss | ff | ss_rc_low | ff_rc_high |
|---:|---:|---:|---:|---:|---:|
| 0 to 1 | 6.48 | 6.68 | 6.34 | 6.45 | 6.42 |
| 1 to 2 | 5.50 | 5.60 | 5.33 | 5.57 | 5.46 |
| 2 to 3 | 5.79 | 5.91 | 5.64 | 5.80 | 5.77 |
| 3 to 4 | 4.58 | 4.57 | 4.41 | 4.48 | 4.58 |
| 4 to 5 | 5.29 | 5.35 | 5.15 | 5.18 | 5.21 |
| 5 to 6 | 4.39 | 4.58 | 4.45 | 4.43 | 4.26 |
| 6 to 7 | 4.70 | 4.96 | 4.54 | 4.79 | 4.75 |
| 7 to 8 | 3.46 | 3.32 | 3.32 | 3.49 | 3.52 |
| 8 to 9 | 4.53 | 4.49 | 4.41 | 4.30 | 4.34 |
| 9 to 10 | 3.48 | 3.88 | 3.48 | 3.71 | 3.56 |
| 10 to 11 | 4.10 | 4.01 | 3.98 | 4.10 | 4.19 |
| 11 to 12 | 3.10 | 3.13 | 3.08 | 2.96 | 2.94 |
| 12 to 13 | 3.73 | 3.95 | 3.61 | 3.87 | 3.84 |
| 13 to 14 | 3.30 | 3.05 | 3.21 | 3.00 | 3.17 |
| 14 to 15 | 3.38 | 3.75 | 3.33 | 3.56 | 3.49 |

## Bisection

Every bench finds its code by the bisection of benches/trim.py, in one ngspice session that evaluates only the codes below; this table compares it with the full sweep above, each corner in a run of its own.

| corner | full sweep | bisection | codes evaluated | largest difference at an evaluated code (MHz) |
|---|---:|---:|---|---:|
| tt | 7 | 7 | 6, 7, 8, 9, 11 | 0 |
| ss | 13 | 13 | 7, 11, 12, 13, 14 | 0 |
| ff | 2 | 2 | 1, 2, 3, 7 | 0 |
| ss_rc_low | 2 | 2 | 1, 2, 3, 7 | 0 |
| ff_rc_high | 14 | 14 | 7, 11, 13, 14, 15 | 0 |

The bisection picks the full sweep's code at every corner.

## Narrow range at the trimmed code

The narrow range (rng high) needs no trim of its own. At the code chosen above, at 27 C and 1.8 V, the two ranges give the following -3 dB frequencies.

| corner | code | wide (MHz) | narrow (MHz) | narrow over wide |
|---|---:|---:|---:|---:|
| tt | 7 | 13.828 | 3.438 | 0.2486 |
| ss | 13 | 14.054 | 3.408 | 0.2425 |
| ff | 2 | 13.851 | 3.559 | 0.2570 |
| ss_rc_low | 2 | 14.181 | 3.661 | 0.2582 |
| ff_rc_high | 14 | 13.983 | 3.379 | 0.2416 |
