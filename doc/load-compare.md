# PNR loads compared

The present PNR load (catsy_pnr) beside the four-device reading of the reference's load (catsy_pnr4), from `make load-compare` on 63c51d9-dirty (working tree) at 2026-12-21 23:51 UTC, written by scripts/load_compare.py. Every figure is from the schematic: the loads bench runs schematic copies of the core's tanks, and gen runs with `--schematic` in a copy of the tree whose core holds the chosen load, at each corner's own supply and temperature. gen's rows are not judged here: on the schematic core its runs miss tank_swing with either load.

## Loads bench

Per side, under a forced swing across the I load at band centre, the operating swing taken as 0.6 V peak differential. An onset of none means that the pair is negative from rest, never that it stays positive up to 1.4 V.

| corner | load | g_rest_ms | g_pair_rest_ms | onset_mv | g_600_ms | g_1200_ms | q_op | q_inductor | eps_op |
|---|---|---|---|---|---|---|---|---|---|
| tt | present | 1.563 | -1.113 | none | 2.122 | 7.364 | 10.25 | 8.124 | -0.5811 |
| tt | four | 3.837 | 1.16 | never | 4.15 | 5.566 | 5.239 | 8.124 | -0.0671 |
| ss_cold | present | 1.226 | -0.7648 | none | 1.213 | 4.911 | 17.92 | 10.92 | -0.493 |
| ss_cold | four | 2.765 | 0.7738 | never | 2.857 | 4.255 | 7.61 | 10.92 | -0.1737 |
| ss_hot | present | 1.284 | -1.972 | none | 2.32 | 8.897 | 9.372 | 6.677 | -0.9352 |
| ss_hot | four | 4.086 | 0.8295 | never | 4.697 | 7.598 | 4.63 | 6.677 | -0.2642 |
| ff_hot | present | 2.704 | -0.5527 | none | 3.49 | 9.458 | 6.229 | 6.677 | -0.54 |
| ff_hot | four | 4.96 | 1.703 | never | 5.507 | 6.857 | 3.948 | 6.677 | -0.04888 |

## gen

### fvco 3.2 GHz (output 2.4 GHz)

| corner | load | tank_mv | isrr_db | quad_db | tone_mv | wake_ns | wake_isrr_db | idd_ma | quad_vds_min_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | present | 307.6 | 28.8 | 94.34 | 1077 | 5 | 29.42 | 20.23 | 190.7 |
| tt | four | 227.3 | 32.83 | 72.64 | 1076 | 5.312 | 31.47 | 20.25 | 369.9 |
| ss_cold | present | 282.3 | 27.48 | 84.29 | 934.4 | 7.187 | 27.89 | 17.78 | 299.3 |
| ss_cold | four | 385.9 | 35.08 | 74.25 | 934.9 | 7.5 | 32.61 | 17.78 | 262.4 |
| ss_hot | present | 239.5 | 32.08 | 84.86 | 935.1 | 7.187 | 32.93 | 18.64 | 209.3 |
| ss_hot | four | 200.3 | 33.93 | 71.62 | 934.4 | 7.812 | 28.94 | 18.63 | 371.5 |
| ff_hot | present | 291.7 | 29.86 | 91.71 | 1193 | 4.688 | 28.96 | 22.5 | 141.5 |
| ff_hot | four | 164.6 | 30.59 | 96.16 | 1192 | 5 | 27.5 | 22.72 | 384.3 |

### fvco 3.25333 GHz (output 2.44 GHz)

| corner | load | tank_mv | isrr_db | quad_db | tone_mv | wake_ns | wake_isrr_db | idd_ma | quad_vds_min_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | present | 337.7 | 30.12 | 93.44 | 1076 | 4.918 | 30.88 | 20.32 | 172.7 |
| tt | four | 222.7 | 32.95 | 77.42 | 1074 | 5.225 | 31.08 | 20.35 | 374.3 |
| ss_cold | present | 309.5 | 28.73 | 84.68 | 931.2 | 7.07 | 29.04 | 17.85 | 282.4 |
| ss_cold | four | 409.6 | 36.56 | 74.86 | 931.6 | 7.377 | 32.09 | 17.85 | 246 |
| ss_hot | present | 261.1 | 33.23 | 91.09 | 932.5 | 7.07 | 33.79 | 18.71 | 197.2 |
| ss_hot | four | 197.6 | 33.49 | 74.68 | 931.6 | 10.76 | 29.37 | 18.69 | 373.2 |
| ff_hot | present | 317.5 | 30.89 | 92.52 | 1192 | 4.611 | 29.81 | 22.58 | 126.4 |
| ff_hot | four | 161 | 31.02 | 93.85 | 1190 | 4.611 | 27.96 | 22.83 | 389 |

### fvco 3.30667 GHz (output 2.48 GHz)

| corner | load | tank_mv | isrr_db | quad_db | tone_mv | wake_ns | wake_isrr_db | idd_ma | quad_vds_min_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | present | 374.1 | 31.48 | 92.74 | 1074 | 4.839 | 32.07 | 20.42 | 149.5 |
| tt | four | 216.2 | 32.94 | 85.84 | 1072 | 5.444 | 31.02 | 20.44 | 379.2 |
| ss_cold | present | 343 | 30.03 | 85.69 | 927.9 | 7.258 | 30.37 | 17.91 | 260.2 |
| ss_cold | four | 423.7 | 37.58 | 79.62 | 928.2 | 7.56 | 31.69 | 17.91 | 234.8 |
| ss_hot | present | 287.2 | 34.31 | 90.13 | 929.9 | 7.258 | 34.8 | 18.79 | 181.8 |
| ss_hot | four | 192.9 | 33.6 | 70.45 | 928.8 | 11.79 | 29.39 | 18.76 | 376.6 |
| ff_hot | present | 346.9 | 31.88 | 93.5 | 1190 | 4.536 | 30.75 | 22.66 | 108.6 |
| ff_hot | four | 156.8 | 31.33 | 101.2 | 1189 | 4.839 | 28.44 | 22.95 | 393.3 |

