# Wake after a sleep and with a late LO

The whole generator with the core extracted, from `make wake-table` on 27d1652, written by scripts/wake_table.py. The first table is the rewake bench at band centre and the corner's own supply and temperature: 50 ns of running, a sleep of the given length with the LO still running, and every figure taken from the second EN edge. The second is gen at 2.40 GHz with the LO held at its static levels until the given time. A cell gives the figure and whether the specification's limit or the wake aim holds it.

## Second wake after a sleep

| sleep (ns) | corner | wake (at most 40 ns) | wake_isrr (at least 30 dB) | wake aim (at most 20 ns) | wake_isrr aim (at least 33 dB) | quad_gate_offset_mv | gm_tail_mv | isrr_db | tone_mv | tank_drift_db |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 5.225 met | 43.79 met | 5.225 met | 43.79 met | 0.464 | 406.9 | 44.73 | 1078 | 0.0004544 |
| 1 | ss_cold | 6.455 met | 46.54 met | 6.455 met | 46.54 met | 0.6119 | 376.4 | 47.39 | 933.8 | 0.009135 |
| 1 | ss_hot | 7.07 met | 40.44 met | 7.07 met | 40.44 met | 0.3236 | 380.7 | 41.27 | 933.7 | 0.01007 |
| 1 | ff_hot | 4.918 met | 40.16 met | 4.918 met | 40.16 met | 0.2849 | 431.3 | 40.9 | 1193 | 0.002665 |
| 2 | tt | 5.225 met | 43.54 met | 5.225 met | 43.54 met | 0.2618 | 397.4 | 44.69 | 1078 | 0.01739 |
| 2 | ss_cold | 6.762 met | 45.2 met | 6.762 met | 45.2 met | 0.6868 | 358.1 | 47.42 | 933.8 | 0.01949 |
| 2 | ss_hot | 7.377 met | 39.48 met | 7.377 met | 39.48 met | 0.4431 | 357 | 41.21 | 933.6 | 0.02649 |
| 2 | ff_hot | 4.918 met | 39.95 met | 4.918 met | 39.95 met | 0.1243 | 427.1 | 40.89 | 1193 | 0.00417 |
| 3 | tt | 5.225 met | 41.86 met | 5.225 met | 41.86 met | 0.4978 | 395.8 | 44.66 | 1078 | 0.03051 |
| 3 | ss_cold | 7.07 met | 45.63 met | 7.07 met | 45.63 met | 0.9101 | 354.1 | 47.42 | 933.8 | 0.02894 |
| 3 | ss_hot | 7.684 met | 38.94 met | 7.684 met | 38.94 met | 0.5341 | 350.9 | 41.19 | 933.6 | 0.04049 |
| 3 | ff_hot | 4.918 met | 38.15 met | 4.918 met | 38.15 met | 0.4364 | 429.2 | 40.89 | 1193 | 0.008595 |
| 4 | tt | 5.225 met | 40.82 met | 5.225 met | 40.82 met | 0.4995 | 395.9 | 44.64 | 1078 | 0.04032 |
| 4 | ss_cold | 7.377 met | 44.04 met | 7.377 met | 44.04 met | 0.5254 | 351.8 | 47.41 | 933.8 | 0.03574 |
| 4 | ss_hot | 7.992 met | 38.67 met | 7.992 met | 38.67 met | 0.4278 | 349.6 | 41.17 | 933.6 | 0.04963 |
| 4 | ff_hot | 4.918 met | 37.68 met | 4.918 met | 37.68 met | 0.3015 | 431.8 | 40.88 | 1193 | 0.01172 |
| 6 | tt | 5.225 met | 39.78 met | 5.225 met | 39.78 met | 0.4922 | 397.5 | 44.61 | 1078 | 0.05469 |
| 6 | ss_cold | 7.377 met | 41.18 met | 7.377 met | 41.18 met | 0.8033 | 350 | 47.43 | 933.8 | 0.04614 |
| 6 | ss_hot | 8.299 met | 36.22 met | 8.299 met | 36.22 met | 0.4516 | 347.3 | 41.14 | 933.6 | 0.06142 |
| 6 | ff_hot | 4.918 met | 37.43 met | 4.918 met | 37.43 met | 0.3467 | 437.7 | 40.88 | 1193 | 0.01596 |
| 20 | tt | 5.533 met | 36.83 met | 5.533 met | 36.83 met | 0.577 | 408.2 | 44.53 | 1078 | 0.08799 |
| 20 | ss_cold | 8.299 met | 35.76 met | 8.299 met | 35.76 met | 0.5823 | 345.8 | 47.45 | 933.8 | 0.07318 |
| 20 | ss_hot | 12.6 met | 34.76 met | 12.6 met | 34.76 met | 0.4483 | 342.4 | 41.07 | 933.6 | 0.09246 |
| 20 | ff_hot | 4.918 met | 35.04 met | 4.918 met | 35.04 met | 0.3529 | 464 | 40.86 | 1193 | 0.02437 |
| 100 | tt | 5.84 met | 36.46 met | 5.84 met | 36.46 met | 0.4665 | 422.4 | 44.52 | 1078 | 0.09381 |
| 100 | ss_cold | 10.14 met | 35.87 met | 10.14 met | 35.87 met | 0.7385 | 339.9 | 47.44 | 933.8 | 0.07964 |
| 100 | ss_hot | 13.52 met | 35.17 met | 13.52 met | 35.17 met | 0.9138 | 330 | 41.04 | 933.6 | 0.1025 |
| 100 | ff_hot | 4.918 met | 35.11 met | 4.918 met | 35.11 met | 0.3975 | 486.8 | 40.86 | 1193 | 0.02548 |

## LO start against EN, 2.40 GHz

| LO | corner | wake (at most 40 ns) | wake_isrr (at least 30 dB) | wake aim (at most 20 ns) | wake_isrr aim (at least 33 dB) | quad_gate_offset_mv | gm_tail_mv | isrr_db | tone_mv | tank_drift_db |
|---|---|---|---|---|---|---|---|---|---|---|
| running from 38 ns before EN | tt | 5.625 met | 36.8 met | 5.625 met | 36.8 met | 0.5337 | 420.2 | 45.68 | 1080 | 0.09037 |
| running from 38 ns before EN | ff_hot | 5 met | 34.81 met | 5 met | 34.81 met | 0.2156 | 485.2 | 40.94 | 1195 | 0.02554 |
| running from 38 ns before EN | ff_cold_1v98_high_rc | 6.25 met | 34.89 met | 6.25 met | 34.89 met | 0.1929 | 644.9 | 43.59 | 1215 | 0.09028 |
| running from 38 ns before EN | ff_hot_1v98_high_rc | 6.875 met | 32.52 met | 6.875 met | 32.52 missed | 0.1193 | 589.2 | 39.64 | 1194 | 0.1338 |
| starting 2 ns before EN, as gen starts it | tt | 5.625 met | 36.91 met | 5.625 met | 36.91 met | 4.113 | 419.7 | 45.67 | 1080 | 0.09013 |
| starting 2 ns before EN, as gen starts it | ff_hot | 5 met | 34.53 met | 5 met | 34.53 met | 2.278 | 485.5 | 40.94 | 1195 | 0.02547 |
| starting 2 ns before EN, as gen starts it | ff_cold_1v98_high_rc | 6.25 met | 34.96 met | 6.25 met | 34.96 met | 3.007 | 643.6 | 43.59 | 1215 | 0.09021 |
| starting 2 ns before EN, as gen starts it | ff_hot_1v98_high_rc | 7.5 met | 32.59 met | 7.5 met | 32.59 missed | 1.833 | 587.2 | 39.66 | 1194 | 0.1339 |
| starting at EN | tt | 5.625 met | 36.93 met | 5.625 met | 36.93 met | 6.304 | 420.1 | 45.68 | 1080 | 0.09036 |
| starting at EN | ff_hot | 5 met | 34.71 met | 5 met | 34.71 met | 3.686 | 485.2 | 40.94 | 1195 | 0.02554 |
| starting at EN | ff_cold_1v98_high_rc | 6.25 met | 34.96 met | 6.25 met | 34.96 met | 4.14 | 644.9 | 43.59 | 1215 | 0.09028 |
| starting at EN | ff_hot_1v98_high_rc | 6.875 met | 32.56 met | 6.875 met | 32.56 missed | 3.721 | 589.3 | 39.64 | 1194 | 0.1338 |
| starting 5 ns after EN | tt | 7.812 met | 35.81 met | 7.812 met | 35.81 met | 30.81 | 402.6 | 45.68 | 1080 | 0.09045 |
| starting 5 ns after EN | ff_hot | 6.25 met | 34.65 met | 6.25 met | 34.65 met | 63.67 | 476.9 | 40.94 | 1195 | 0.02554 |
| starting 5 ns after EN | ff_cold_1v98_high_rc | 6.875 met | 34.92 met | 6.875 met | 34.92 met | 56.22 | 636.2 | 43.59 | 1215 | 0.09029 |
| starting 5 ns after EN | ff_hot_1v98_high_rc | 7.187 met | 32.88 met | 7.187 met | 32.88 missed | 51.17 | 582.3 | 39.64 | 1194 | 0.1338 |

