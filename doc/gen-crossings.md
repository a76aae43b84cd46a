# gen at the crossings

The whole generator with the core extracted, at each crossing corner of `crossings/catsy_crossings.toml` and at both band edges, from `make gen-crossings` on 00584cf. Each case is one run of 120 ns at the corner's own supply and temperature. A cell gives the figure and whether the locked row holds it there.

### fvco 3.2 GHz (output 2.4 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_cold_1v98_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_hot_1v62_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_hot_1v98_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ff_cold_1v62_high_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ff_cold_1v98_high_rc | 54.01 met | 42.87 met | 1215 met | 6.25 met | 29.72 missed | 0.03509 met |
| ff_hot_1v62_high_rc | 49.13 met | 40.1 met | 960.6 met | 10.62 met | 31.43 met | 0.06591 met |
| ff_hot_1v98_high_rc | 51.04 met | 40.76 met | 1195 met | 6.562 met | 29.26 missed | 0.05788 met |

### fvco 3.3067 GHz (output 2.48 GHz)

| corner | main (at least 30 dB) | isrr (at least 30 dB) | tone (at least 250 mV) | wake (at most 40 ns) | wake_isrr (at least 30 dB) | tank_drift (at most 0.2 dB) |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_cold_1v98_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_hot_1v62_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ss_hot_1v98_low_rc | no figure | no figure | no figure | no figure | no figure | no figure |
| ff_cold_1v62_high_rc | 46.15 met | 41.96 met | 972.9 met | 9.98 met | 34.22 met | 0.06577 met |
| ff_cold_1v98_high_rc | 47.3 met | 41.37 met | 1212 met | 6.351 met | 30.08 met | 0.03657 met |
| ff_hot_1v62_high_rc | 48.07 met | 39.88 met | 956.6 met | 10.89 met | 33 met | 0.07051 met |
| ff_hot_1v98_high_rc | 49.29 met | 39.76 met | 1191 met | 6.653 met | 30.33 met | 0.06288 met |

## Cases without a figure

- ss_cold_1v62_low_rc-low: build/gen-crossings/ss_cold_1v62_low_rc-low/spec/gen/ss_cold_1v62_low_rc_fvco_3200000000.0_temp_-40.0_tstop_120n_vdd_1.62/command.log is missing
- ss_cold_1v98_low_rc-low: build/gen-crossings/ss_cold_1v98_low_rc-low/spec/gen/ss_cold_1v98_low_rc_fvco_3200000000.0_temp_-40.0_tstop_120n_vdd_1.98/command.log is missing
- ss_hot_1v62_low_rc-low: build/gen-crossings/ss_hot_1v62_low_rc-low/spec/gen/ss_hot_1v62_low_rc_fvco_3200000000.0_temp_85.0_tstop_120n_vdd_1.62/command.log is missing
- ss_hot_1v98_low_rc-low: build/gen-crossings/ss_hot_1v98_low_rc-low/spec/gen/ss_hot_1v98_low_rc_fvco_3200000000.0_temp_85.0_tstop_120n_vdd_1.98/command.log is missing
- ff_cold_1v62_high_rc-low: build/gen-crossings/ff_cold_1v62_high_rc-low/spec/gen/ff_cold_1v62_high_rc_fvco_3200000000.0_temp_-40.0_tstop_120n_vdd_1.62/command.log is missing
- ss_cold_1v62_low_rc-high: build/gen-crossings/ss_cold_1v62_low_rc-high/spec/gen/ss_cold_1v62_low_rc_fvco_3306670000.0_temp_-40.0_tstop_120n_vdd_1.62/command.log is missing
- ss_cold_1v98_low_rc-high: build/gen-crossings/ss_cold_1v98_low_rc-high/spec/gen/ss_cold_1v98_low_rc_fvco_3306670000.0_temp_-40.0_tstop_120n_vdd_1.98/command.log is missing
- ss_hot_1v62_low_rc-high: build/gen-crossings/ss_hot_1v62_low_rc-high/spec/gen/ss_hot_1v62_low_rc_fvco_3306670000.0_temp_85.0_tstop_120n_vdd_1.62/command.log is missing
- ss_hot_1v98_low_rc-high: build/gen-crossings/ss_hot_1v98_low_rc-high/spec/gen/ss_hot_1v98_low_rc_fvco_3306670000.0_temp_85.0_tstop_120n_vdd_1.98/command.log is missing

