# gen at the crossings

The whole generator with the core extracted, at each crossing corner of `crossings/catsy_crossings.toml` and at both band edges, from `make gen-crossings` on 27d1652, written by scripts/gen_crossings_table.py. Each case is one run of 120 ns at the corner's own supply and temperature. A cell gives the figure and whether the locked row holds it there.

### fvco 3.2 GHz (output 2.4 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 69.97 met | 45.32 met | 934.5 met | 13.12 met | 44.85 met | 0.01591 met |
| ss_cold_1v98_low_rc | 61.03 met | 46.8 met | 1198 met | 5 met | 39.5 met | 0.003469 met |
| ss_hot_1v62_low_rc | 54.64 met | 43.98 met | 936.3 met | 14.69 met | 33.39 met | 0.01948 met |
| ss_hot_1v98_low_rc | 69.45 met | 44.95 met | 1178 met | 5.312 met | 37.44 met | 0.01349 met |
| ff_cold_1v62_high_rc | 48.22 met | 45.12 met | 975.8 met | 6.875 met | 35.43 met | 0.06625 met |
| ff_cold_1v98_high_rc | 50.41 met | 43.71 met | 1215 met | 6.25 met | 34.96 met | 0.03427 met |
| ff_hot_1v62_high_rc | 49.88 met | 39.69 met | 960.6 met | 6.875 met | 33.43 met | 0.06416 met |
| ff_hot_1v98_high_rc | 51.68 met | 39.81 met | 1195 met | 7.5 met | 32.59 met | 0.05846 met |

### fvco 3.3067 GHz (output 2.48 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 52.35 met | 42.97 met | 927.8 met | 13.61 met | 40.19 met | 0.01686 met |
| ss_cold_1v98_low_rc | 51.91 met | 45.41 met | 1194 met | 5.444 met | 40.86 met | 0.002992 met |
| ss_hot_1v62_low_rc | 52.88 met | 41.06 met | 930.6 met | 15.12 met | 34.41 met | 0.02026 met |
| ss_hot_1v98_low_rc | 57.97 met | 43.85 met | 1174 met | 5.141 met | 36.97 met | 0.01418 met |
| ff_cold_1v62_high_rc | 46.8 met | 41.1 met | 972.7 met | 6.653 met | 34.69 met | 0.05543 met |
| ff_cold_1v98_high_rc | 46.92 met | 41.41 met | 1212 met | 6.048 met | 34.61 met | 0.03517 met |
| ff_hot_1v62_high_rc | 49.08 met | 40.21 met | 956.4 met | 6.956 met | 33.67 met | 0.0573 met |
| ff_hot_1v98_high_rc | 50.32 met | 40.07 met | 1191 met | 6.956 met | 32.85 met | 0.05231 met |

