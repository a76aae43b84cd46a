# Wake after a sleep and with a late LO

The whole generator with the core extracted, from `make wake-table` on 63c51d9-dirty, written by scripts/wake_table.py. The first table is the rewake bench at band centre and the corner's own supply and temperature: 50 ns of running, a sleep of the given length with the LO still running, and every figure taken from the second EN edge. The second is gen at 2.40 GHz with the LO held at its static levels until the given time. A cell gives the figure and whether the specification's limit or the wake aim holds it.

## Second wake after a sleep

| sleep (ns) | corner | wake (at most 40 ns) | wake_isrr (at least 30 dB) | wake aim (at most 20 ns) | wake_isrr aim (at least 33 dB) | quad_gate_offset_mv | gm_tail_mv | isrr_db | tone_mv | tank_drift_db |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 5.533 met | 42.39 met | 5.533 met | 42.39 met | 0.6624 | 407.4 | 44.48 | 1077 | 0.004845 |
| 1 | ss_cold | 6.762 met | 46.06 met | 6.762 met | 46.06 met | 0.602 | 380 | 47.36 | 932.9 | 0.0001584 |
| 1 | ss_hot | 7.07 met | 42.3 met | 7.07 met | 42.3 met | 0.3638 | 386.3 | 43.4 | 933.3 | 0.001787 |
| 1 | ff_hot | 4.918 met | 39.09 met | 4.918 met | 39.09 met | 0.3887 | 428 | 40.54 | 1192 | 0.001366 |
| 2 | tt | 5.533 met | 43.17 met | 5.533 met | 43.17 met | 0.2823 | 396.3 | 44.48 | 1077 | 0.007445 |
| 2 | ss_cold | 6.762 met | 45.52 met | 6.762 met | 45.52 met | 0.7126 | 359.8 | 47.36 | 932.9 | 0.001744 |
| 2 | ss_hot | 7.377 met | 42.82 met | 7.377 met | 42.82 met | 0.4733 | 361.1 | 43.39 | 933.3 | 0.003748 |
| 2 | ff_hot | 5.533 met | 39.1 met | 5.533 met | 39.1 met | 0.1885 | 423.9 | 40.54 | 1192 | 0.001692 |
| 3 | tt | 5.225 met | 42.19 met | 5.225 met | 42.19 met | 0.5334 | 396.5 | 44.47 | 1077 | 0.008956 |
| 3 | ss_cold | 7.07 met | 46.47 met | 7.07 met | 46.47 met | 0.902 | 355.5 | 47.36 | 932.9 | 0.002361 |
| 3 | ss_hot | 7.377 met | 42.74 met | 7.377 met | 42.74 met | 0.4767 | 355.2 | 43.39 | 933.3 | 0.004779 |
| 3 | ff_hot | 4.918 met | 37.82 met | 4.918 met | 37.82 met | 0.4946 | 426.6 | 40.54 | 1192 | 0.001959 |
| 4 | tt | 5.225 met | 41.23 met | 5.225 met | 41.23 met | 0.4575 | 396.6 | 44.47 | 1077 | 0.01056 |
| 4 | ss_cold | 7.377 met | 46.96 met | 7.377 met | 46.96 met | 0.5373 | 353.2 | 47.36 | 932.9 | 0.00242 |
| 4 | ss_hot | 7.377 met | 42.19 met | 7.377 met | 42.19 met | 0.4151 | 353.8 | 43.39 | 933.3 | 0.005192 |
| 4 | ff_hot | 4.918 met | 37.39 met | 4.918 met | 37.39 met | 0.2455 | 428.8 | 40.54 | 1192 | 0.002222 |
| 6 | tt | 5.225 met | 41.43 met | 5.225 met | 41.43 met | 0.4966 | 398.1 | 44.47 | 1077 | 0.01371 |
| 6 | ss_cold | 7.377 met | 45.19 met | 7.377 met | 45.19 met | 0.8529 | 351.2 | 47.36 | 932.9 | 0.002868 |
| 6 | ss_hot | 7.377 met | 41.95 met | 7.377 met | 41.95 met | 0.4558 | 351.5 | 43.39 | 933.3 | 0.006948 |
| 6 | ff_hot | 4.918 met | 37.88 met | 4.918 met | 37.88 met | 0.4073 | 434.1 | 40.54 | 1192 | 0.002628 |
| 20 | tt | 5.225 met | 39.04 met | 5.225 met | 39.04 met | 0.5285 | 408.8 | 44.45 | 1077 | 0.0219 |
| 20 | ss_cold | 7.377 met | 45.55 met | 7.377 met | 45.55 met | 0.6287 | 347.2 | 47.35 | 932.9 | 0.008815 |
| 20 | ss_hot | 7.992 met | 40.51 met | 7.992 met | 40.51 met | 0.4704 | 346 | 43.36 | 933.3 | 0.016 |
| 20 | ff_hot | 4.918 met | 35.74 met | 4.918 met | 35.74 met | 0.3241 | 459.7 | 40.54 | 1192 | 0.003408 |
| 100 | tt | 5.533 met | 39.18 met | 5.533 met | 39.18 met | 0.5153 | 421.3 | 44.45 | 1077 | 0.02239 |
| 100 | ss_cold | 7.377 met | 43.83 met | 7.377 met | 43.83 met | 0.8358 | 341.1 | 47.35 | 932.9 | 0.01018 |
| 100 | ss_hot | 7.992 met | 39.4 met | 7.992 met | 39.4 met | 0.4545 | 333.3 | 43.35 | 933.3 | 0.01812 |
| 100 | ff_hot | 4.918 met | 36.19 met | 4.918 met | 36.19 met | 0.3722 | 481.8 | 40.54 | 1192 | 0.003338 |

## LO start against EN, 2.40 GHz

| LO | corner | wake (at most 40 ns) | wake_isrr (at least 30 dB) | wake aim (at most 20 ns) | wake_isrr aim (at least 33 dB) | quad_gate_offset_mv | gm_tail_mv | isrr_db | tone_mv | tank_drift_db |
|---|---|---|---|---|---|---|---|---|---|---|
| running from 38 ns before EN | tt | 5.312 met | 40.19 met | 5.312 met | 40.19 met | 0.4527 | 420.8 | 45.64 | 1079 | 0.01791 |
| running from 38 ns before EN | ff_hot | 5 met | 36.44 met | 5 met | 36.44 met | 0.2175 | 480.3 | 40.54 | 1194 | 0.003074 |
| running from 38 ns before EN | ff_cold_1v98_high_rc | 6.25 met | 35.15 met | 6.25 met | 35.15 met | 0.2228 | 645.5 | 42.69 | 1214 | 0.05423 |
| running from 38 ns before EN | ff_hot_1v98_high_rc | 7.187 met | 34.44 met | 7.187 met | 34.44 met | 0.1802 | 591.2 | 40.1 | 1194 | 0.04817 |
| starting 2 ns before EN, as gen starts it | tt | 5.312 met | 40.35 met | 5.312 met | 40.35 met | 5.31 | 420.1 | 45.64 | 1079 | 0.01784 |
| starting 2 ns before EN, as gen starts it | ff_hot | 5 met | 36.57 met | 5 met | 36.57 met | 2.238 | 480.5 | 40.54 | 1194 | 0.003061 |
| starting 2 ns before EN, as gen starts it | ff_cold_1v98_high_rc | 6.25 met | 35.22 met | 6.25 met | 35.22 met | 3.046 | 645.8 | 42.72 | 1214 | 0.05419 |
| starting 2 ns before EN, as gen starts it | ff_hot_1v98_high_rc | 6.875 met | 33.96 met | 6.875 met | 33.96 met | 2.731 | 592.5 | 40.11 | 1194 | 0.04821 |
| starting at EN | tt | 5.312 met | 40.43 met | 5.312 met | 40.43 met | 7.861 | 420.7 | 45.64 | 1079 | 0.01791 |
| starting at EN | ff_hot | 5 met | 36.5 met | 5 met | 36.5 met | 3.662 | 480.9 | 40.54 | 1194 | 0.003074 |
| starting at EN | ff_cold_1v98_high_rc | 6.25 met | 35.22 met | 6.25 met | 35.22 met | 4.174 | 645.5 | 42.69 | 1214 | 0.05423 |
| starting at EN | ff_hot_1v98_high_rc | 7.187 met | 34.46 met | 7.187 met | 34.46 met | 3.259 | 591.2 | 40.1 | 1194 | 0.04818 |
| starting 5 ns after EN | tt | 6.562 met | 39.22 met | 6.562 met | 39.22 met | 70.14 | 402.8 | 45.64 | 1079 | 0.01798 |
| starting 5 ns after EN | ff_hot | 6.562 met | 37.53 met | 6.562 met | 37.53 met | 49.23 | 472.1 | 40.54 | 1194 | 0.003074 |
| starting 5 ns after EN | ff_cold_1v98_high_rc | 6.25 met | 34.36 met | 6.25 met | 34.36 met | 83.65 | 638 | 42.69 | 1214 | 0.05412 |
| starting 5 ns after EN | ff_hot_1v98_high_rc | 7.187 met | 34.28 met | 7.187 met | 34.28 met | 51.15 | 588.8 | 40.1 | 1194 | 0.04815 |

