# gen at the crossings

The whole generator with the core extracted, at each crossing corner of `crossings/catsy_crossings.toml` and at both band edges, from `make gen-crossings` on 63c51d9-dirty, written by scripts/gen_crossings_table.py. Each case is one run of 120 ns at the corner's own supply and temperature. A cell gives the figure and whether the locked row holds it there.

### fvco 3.2 GHz (output 2.4 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 58.51 met | 45.13 met | 933 met | 8.75 met | 43.88 met | 0.003817 met |
| ss_cold_1v98_low_rc | 56.48 met | 43.48 met | 1197 met | 5 met | 39.78 met | 0.002131 met |
| ss_hot_1v62_low_rc | 55.73 met | 44.69 met | 935.7 met | 10.31 met | 47.6 met | 0.002537 met |
| ss_hot_1v98_low_rc | 63.73 met | 44.19 met | 1177 met | 5.312 met | 40.32 met | 0.0009816 met |
| ff_cold_1v62_high_rc | 48.38 met | 45.36 met | 975.1 met | 6.562 met | 41.33 met | 0.006559 met |
| ff_cold_1v98_high_rc | 49.09 met | 42.77 met | 1214 met | 6.25 met | 35.22 met | 0.01771 met |
| ff_hot_1v62_high_rc | 50.65 met | 40.93 met | 960.4 met | 6.562 met | 36.47 met | 0.009516 met |
| ff_hot_1v98_high_rc | 52.04 met | 40.17 met | 1194 met | 6.875 met | 33.96 met | 0.01684 met |

### fvco 3.3067 GHz (output 2.48 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 54.25 met | 43.05 met | 926.2 met | 8.77 met | 43.92 met | 0.004616 met |
| ss_cold_1v98_low_rc | 53.46 met | 44.12 met | 1193 met | 5.141 met | 40.19 met | 0.002709 met |
| ss_hot_1v62_low_rc | 53.4 met | 41.57 met | 930 met | 10.58 met | 43.31 met | 0.002762 met |
| ss_hot_1v98_low_rc | 58.2 met | 43.15 met | 1173 met | 5.141 met | 40.44 met | 0.001028 met |
| ff_cold_1v62_high_rc | 46.62 met | 41.42 met | 972.1 met | 6.653 met | 39.13 met | 0.005106 met |
| ff_cold_1v98_high_rc | 47.18 met | 40.8 met | 1212 met | 6.048 met | 34.75 met | 0.01521 met |
| ff_hot_1v62_high_rc | 49.17 met | 41.55 met | 956.1 met | 6.653 met | 38.26 met | 0.008054 met |
| ff_hot_1v98_high_rc | 50.35 met | 40.37 met | 1190 met | 6.653 met | 34.37 met | 0.01482 met |

