# Suband trim table

Written by `make trim` (benches/trim_table.py) from the schematic with bq2 extracted from its layout, in ngspice, at 27 C and 1.8 V.
The chosen code of each corner is the one whose wide-range -3 dB frequency lies nearest 14 MHz.
The corners ss_rc_low and ff_rc_high cross slow and fast transistors with low and high passives.

| code | tt (MHz) | ss (MHz) | ff (MHz) | ss_rc_low (MHz) | ff_rc_high (MHz) |
|---:|---:|---:|---:|---:|---:|
| 0 | 9.686 | 7.812 | 12.379 | 12.628 | 7.648 |
| 1 | 10.309 | 8.329 | 13.157 | 13.438 | 8.135 |
| 2 | 10.874 | 8.794 | 13.856 * | 14.184 * | 8.577 |
| 3 | 11.497 | 9.308 | 14.631 | 15.001 | 9.067 |
| 4 | 12.023 | 9.732 | 15.276 | 15.673 | 9.481 |
| 5 | 12.654 | 10.248 | 16.057 | 16.479 | 9.973 |
| 6 | 13.207 | 10.715 | 16.767 | 17.207 | 10.396 |
| 7 | 13.822 * | 11.242 | 17.523 | 18.026 | 10.884 |
| 8 | 14.303 | 11.619 | 18.109 | 18.655 | 11.269 |
| 9 | 14.943 | 12.136 | 18.902 | 19.452 | 11.753 |
| 10 | 15.463 | 12.605 | 19.554 | 20.173 | 12.171 |
| 11 | 16.093 | 13.105 | 20.328 | 20.987 | 12.676 |
| 12 | 16.590 | 13.516 | 20.950 | 21.614 | 13.049 |
| 13 | 17.205 | 14.043 * | 21.705 | 22.447 | 13.546 |
| 14 | 17.770 | 14.473 | 22.403 | 23.116 | 13.972 * |
| 15 | 18.366 | 15.011 | 23.138 | 23.935 | 14.456 |

A star marks the chosen code. Steps of the corner, in percent:

| step | tt | ss | ff | ss_rc_low | ff_rc_high |
|---:|---:|---:|---:|---:|---:|
| 0 to 1 | 6.43 | 6.63 | 6.29 | 6.41 | 6.37 |
| 1 to 2 | 5.48 | 5.57 | 5.31 | 5.55 | 5.43 |
| 2 to 3 | 5.74 | 5.85 | 5.59 | 5.76 | 5.71 |
| 3 to 4 | 4.57 | 4.56 | 4.41 | 4.48 | 4.56 |
| 4 to 5 | 5.25 | 5.29 | 5.11 | 5.14 | 5.19 |
| 5 to 6 | 4.37 | 4.56 | 4.42 | 4.42 | 4.24 |
| 6 to 7 | 4.66 | 4.91 | 4.51 | 4.76 | 4.69 |
| 7 to 8 | 3.48 | 3.35 | 3.34 | 3.49 | 3.53 |
| 8 to 9 | 4.47 | 4.45 | 4.38 | 4.27 | 4.30 |
| 9 to 10 | 3.48 | 3.87 | 3.45 | 3.71 | 3.55 |
| 10 to 11 | 4.07 | 3.96 | 3.96 | 4.04 | 4.15 |
| 11 to 12 | 3.09 | 3.14 | 3.06 | 2.99 | 2.95 |
| 12 to 13 | 3.71 | 3.90 | 3.60 | 3.85 | 3.80 |
| 13 to 14 | 3.29 | 3.06 | 3.21 | 2.98 | 3.15 |
| 14 to 15 | 3.35 | 3.72 | 3.28 | 3.55 | 3.46 |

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
| tt | 7 | 13.822 | 3.438 | 0.2487 |
| ss | 13 | 14.043 | 3.407 | 0.2426 |
| ff | 2 | 13.856 | 3.560 | 0.2569 |
| ss_rc_low | 2 | 14.184 | 3.662 | 0.2582 |
| ff_rc_high | 14 | 13.972 | 3.377 | 0.2417 |
