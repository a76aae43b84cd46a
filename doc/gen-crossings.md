# gen at the crossings

The whole generator with the core extracted, at each crossing corner of `crossings/catsy_crossings.toml` and at both band edges, from `make gen-crossings` on 9815290, written by scripts/gen_crossings_table.py. Each case is one run of 120 ns at the corner's own supply and temperature. A cell gives the figure and whether the locked row holds it there.

### fvco 3.2 GHz (output 2.4 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 66.09 met | 44.73 met | 934.5 met | 17.5 met | 44.87 met | 0.01781 met |
| ss_cold_1v98_low_rc | 62.15 met | 46.62 met | 1198 met | 5 met | 36.28 met | 0.00358 met |
| ss_hot_1v62_low_rc | 53.43 met | 43.81 met | 936.3 met | 18.44 met | 33.89 met | 0.02069 met |
| ss_hot_1v98_low_rc | 64.02 met | 44.6 met | 1178 met | 5 met | 33.19 met | 0.01338 met |
| ff_cold_1v62_high_rc | 47.73 met | 44.7 met | 975.8 met | 9.687 met | 34.18 met | 0.06631 met |
| ff_cold_1v98_high_rc | 49.91 met | 43.39 met | 1215 met | 6.25 met | 29.85 missed | 0.03536 met |
| ff_hot_1v62_high_rc | 48.75 met | 39.66 met | 960.6 met | 10.62 met | 31.86 met | 0.07074 met |
| ff_hot_1v98_high_rc | 50.23 met | 39.81 met | 1195 met | 6.562 met | 29.45 missed | 0.06304 met |

### fvco 3.3067 GHz (output 2.48 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 52.08 met | 42.38 met | 927.9 met | 17.84 met | 40.35 met | 0.01891 met |
| ss_cold_1v98_low_rc | 51.36 met | 45.08 met | 1195 met | 5.141 met | 37.36 met | 0.003086 met |
| ss_hot_1v62_low_rc | 51.91 met | 41 met | 930.6 met | 19.05 met | 34 met | 0.02152 met |
| ss_hot_1v98_low_rc | 55.96 met | 43.68 met | 1174 met | 4.839 met | 33.91 met | 0.01403 met |
| ff_cold_1v62_high_rc | 46.38 met | 40.87 met | 972.8 met | 9.98 met | 34.05 met | 0.05543 met |
| ff_cold_1v98_high_rc | 46.54 met | 41.26 met | 1212 met | 6.351 met | 30.18 met | 0.03698 met |
| ff_hot_1v62_high_rc | 48.03 met | 40.25 met | 956.5 met | 10.89 met | 32.69 met | 0.06315 met |
| ff_hot_1v98_high_rc | 49.01 met | 40.13 met | 1191 met | 6.653 met | 30.81 met | 0.05641 met |

