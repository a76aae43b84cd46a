# The core bench read its tanks before they settled

The core bench woke the core at 1 ns and read the tanks' quadrature over 20 to 40 ns. At ss_cold
VBP settles with a time constant near 40 ns after the wake, so the bench read tanks still far from
their running state. In the clean-clone run of 601445d, core_main gave 38.9 dB at ss_cold,
2.48 GHz, where gen's settled tanks stand at 31.7 dB.

The bench now holds EN high from the start, so the bias lines begin at their operating point.
From there the tank still grows slowly, by about 5 % over the 10 ns between the halves of a
20 ns window at 40 ns, because the swing and the bias lines settle together. The tank drift
across the window (printed as `tank_drift_db`, our row core_drift at most 0.2 dB) falls with the
record at ss_cold, 2.48 GHz:

| record | core.quad_db | tank_mv | tank_drift_db |
|---|---|---|---|
| 40 ns | 31.96 | 497 | 0.44 |
| 60 ns | 31.72 | 537 | 0.23 |
| 70 ns | 31.70 | 549 | 0.17 |
| 80 ns | 31.63 | 559 | 0.13 |
| 120 ns | 31.56 | 579 | 0.04 |

These are one 120 ns run (trapezoidal, 6 ps) read at each length. The bench records 80 ns at
8 ps. In the core configuration's run of 707e080 (`signoff run signoff/catsy_core.toml`, the
extracted core) core_main reads 30.86 to 45.70 dB and core_drift at most 0.135 dB (ss_cold,
2.44 GHz), and the planted fault q_tank_line_overrun takes core_main to 9.7 to 17.4 dB.

Against gen's tank quadrature (`gen.quad_tank_db`, plain runs at 6 ps over 120 ns)
at one band point per corner:

| corner | band point | core.quad_db | gen.quad_tank_db |
|---|---|---|---|
| tt | 2.44 GHz | 44.19 | 44.16 |
| ss_cold | 2.48 GHz | 31.63 | 31.71 |
| ss_hot | 2.48 GHz | 30.98 | 31.01 |
| ff_hot | 2.44 GHz | 45.53 | 45.51 |

The core figures in this table come from `signoff sim signoff/catsy_core.toml core` at 6 ps,
which gives the same quadrature as 8 ps at ss_cold (31.63 dB).
