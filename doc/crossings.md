# Block benches at the crossings

This file is written by `make crossings` (scripts/crossings_table.py) and is not edited by hand.

The runs started on 2026-12-20 at commit bb83020, on the schematic netlists. The 72 runs took 18 minutes, three at a time on one core each.

Each block's shortest bench runs once at every crossing of the specification's ranges: slow and fast process, 1.62 and 1.98 V, -40 and 85 C. The passives are set against the transistors, low with ss and high with ff, and proc selects the cap code from the code table, as at the locked corners.

| corner | process | VDD (V) | temperature (C) | res and cap | proc | table code |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | ss | 1.62 | -40 | low | -1 | 0 |
| ss_cold_1v98_low_rc | ss | 1.98 | -40 | low | -1 | 0 |
| ss_hot_1v62_low_rc | ss | 1.62 | 85 | low | -1 | 0 |
| ss_hot_1v98_low_rc | ss | 1.98 | 85 | low | -1 | 0 |
| ff_cold_1v62_high_rc | ff | 1.62 | -40 | high | 1 | 6 |
| ff_cold_1v98_high_rc | ff | 1.98 | -40 | high | 1 | 6 |
| ff_hot_1v62_high_rc | ff | 1.62 | 85 | high | 1 | 6 |
| ff_hot_1v98_high_rc | ff | 1.98 | 85 | high | 1 | 6 |

## Results

These cases miss their criterion or failed to run:

- tune at ss_cold_1v62_low_rc: misses, code 0 centres the tank at 2.697 GHz, outside the band
- tune at ss_cold_1v98_low_rc: misses, code 0 centres the tank at 2.701 GHz, outside the band
- tune at ss_hot_1v62_low_rc: misses, code 0 centres the tank at 2.714 GHz, outside the band
- tune at ss_hot_1v98_low_rc: misses, code 0 centres the tank at 2.718 GHz, outside the band
- tune at ff_cold_1v62_high_rc: misses, code 6 centres the tank at 2.158 GHz, outside the band
- tune at ff_cold_1v98_high_rc: misses, code 6 centres the tank at 2.159 GHz, outside the band
- tune at ff_hot_1v62_high_rc: misses, code 6 centres the tank at 2.168 GHz, outside the band
- tune at ff_hot_1v98_high_rc: misses, code 6 centres the tank at 2.168 GHz, outside the band

## Criteria

A run that errors, times out or prints no figure is shown as FAILED with its reason.

| bench | criterion | basis |
|---|---|---|
| bias | settle_*_ns at most 40 | a line slower than the wake row's limit holds up the wake |
| bias | idd_sleep_ua at most 10 | the pd row's limit for the whole generator |
| div | div_fund_share at least 0.9 | the f/4 line holds most of the output power only when the block divides by two |
| gilbert | tail_min_mv at least 150 | a DC sweep of one split tail loses 10 % of its current at 117 to 149 mV over these corners |
| load | g_net_min_ms at least 0 | row load_passive |
| load | single_branch at least 1 | row load_single_branch |
| buf | tone_mv at least 250 | the tone row's limit |
| buf | drive_tone_mv at least 250 | the tone row's limit, at the weakest tank swing |
| buf | pd_ua at most 0.75 | the buffer's own sleep target |
| buf | wake_ns at most 5 | the buffer's own wake target |
| ctrl | fails at most 0 | every output at its level |
| ctrl | worst_delay_ps at most 1000 | far inside the wake, and the bench reads a missed edge as 1 s |
| ctrl | leak_*_ua at most 10 | the pd row's limit for the whole generator |
| loop | pm_deg at least 45 | row loop_pm |
| tune | centre at the table's code within 2.40 to 2.48 GHz | the band |
| kick | small_mv at most 10 | row kick_small |
| kick | large_mv at most 10 | row kick_large |

## bias

| corner | settle_nb_div_ns | settle_nb_gc_ns | settle_vgm_ns | settle_vbp_ns | settle_gm_gate_ns | settle_pnr_gate_ns | idd_ua | idd_sleep_ua | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 12.86 | 13.6 | 23.8 | 23.78 | 24.94 | 26.56 | 594.5 | 3.032e-05 | meets |
| ss_cold_1v98_low_rc | 7.995 | 9.735 | 22.84 | 19.92 | 23.98 | 22.68 | 636.9 | 1.172e-04 | meets |
| ss_hot_1v62_low_rc | 16.02 | 17.38 | 28.44 | 22.46 | 29.64 | 25.26 | 622.1 | 0.001086 | meets |
| ss_hot_1v98_low_rc | 10.11 | 12.49 | 22.75 | 22.97 | 23.95 | 25.83 | 652.1 | 0.001926 | meets |
| ff_cold_1v62_high_rc | 12.66 | 12.62 | 24.74 | 19.08 | 26.76 | 24.34 | 603.6 | 6.770e-05 | meets |
| ff_cold_1v98_high_rc | 8.071 | 9.971 | 32.19 | 27.15 | 34.21 | 32.31 | 637.3 | 2.615e-04 | meets |
| ff_hot_1v62_high_rc | 13.5 | 12 | 30.84 | 27.44 | 32.96 | 32.74 | 626.3 | 0.07157 | meets |
| ff_hot_1v98_high_rc | 11.15 | 13.79 | 32.85 | 31.27 | 34.99 | 36.55 | 653.4 | 0.1476 | meets |

## div

| corner | div_amp_mv | div_hd3_dbc | div_iq_deg | div_fund_share | idd_ma | wake_ns | verdict |
|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 262.6 | -21.92 | 0.019 | 0.9927 | 1.942 | 1.227 | meets |
| ss_cold_1v98_low_rc | 271.6 | -23.18 | 0.01824 | 0.9943 | 2.026 | 1.227 | meets |
| ss_hot_1v62_low_rc | 270.1 | -22.49 | 0.02097 | 0.9936 | 1.956 | 1.227 | meets |
| ss_hot_1v98_low_rc | 277.9 | -23.34 | 0.02022 | 0.9946 | 2.032 | 1.227 | meets |
| ff_cold_1v62_high_rc | 262.7 | -25.19 | 0.02345 | 0.9966 | 1.896 | 1.227 | meets |
| ff_cold_1v98_high_rc | 273.7 | -26.1 | 0.02473 | 0.9971 | 1.99 | 1.227 | meets |
| ff_hot_1v62_high_rc | 269.4 | -25.13 | 0.02261 | 0.9965 | 1.922 | 1.227 | meets |
| ff_hot_1v98_high_rc | 279.4 | -25.85 | 0.02292 | 0.997 | 2.006 | 1.227 | meets |

## gilbert

| corner | gm_ma | gm_hd3_dbc | tail_min_mv | verdict |
|---|---|---|---|---|
| ss_cold_1v62_low_rc | 1.078 | -35.65 | 218.5 | meets |
| ss_cold_1v98_low_rc | 1.218 | -38.13 | 250.8 | meets |
| ss_hot_1v62_low_rc | 0.8753 | -34.73 | 243 | meets |
| ss_hot_1v98_low_rc | 1.068 | -39.76 | 279.9 | meets |
| ff_cold_1v62_high_rc | 1.03 | -39.61 | 280.5 | meets |
| ff_cold_1v98_high_rc | 1.205 | -38.96 | 333.9 | meets |
| ff_hot_1v62_high_rc | 0.8165 | -37.35 | 284.5 | meets |
| ff_hot_1v98_high_rc | 0.9549 | -42.87 | 341.9 | meets |

## load

| corner | g_net_rest_ms | g_net_min_ms | onset_mv | q_op | eps_op | drive_op_ma | single_branch | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 8.811 | 5.228 | none | 3.63 | 0.3608 | 3.906 | 1 | meets |
| ss_cold_1v98_low_rc | 9.552 | 5.479 | none | 3.311 | 0.3988 | 4.223 | 1 | meets |
| ss_hot_1v62_low_rc | 10.04 | 6.59 | none | 2.715 | 0.3165 | 4.977 | 1 | meets |
| ss_hot_1v98_low_rc | 10.4 | 6.738 | none | 2.608 | 0.3242 | 5.167 | 1 | meets |
| ff_cold_1v62_high_rc | 7.187 | 4.675 | none | 4.425 | 0.2103 | 5.404 | 1 | meets |
| ff_cold_1v98_high_rc | 7.576 | 4.785 | none | 4.237 | 0.2459 | 5.49 | 1 | meets |
| ff_hot_1v62_high_rc | 9.231 | 6.495 | none | 2.95 | 0.2485 | 6.507 | 1 | meets |
| ff_hot_1v98_high_rc | 9.433 | 6.527 | none | 2.891 | 0.261 | 6.579 | 1 | meets |

## buf

| corner | tone_mv | drive_tone_mv | fold_dbc | idd_ma | pd_ua | wake_ns | wake_tone_ns | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 823.9 | 860.5 | -33.04 | 1.069 | 0.01974 | 2.254 | 2.459 | meets |
| ss_cold_1v98_low_rc | 1188 | 1184 | -38.36 | 1.625 | 0.01608 | 2.049 | 1.23 | meets |
| ss_hot_1v62_low_rc | 888 | 798.1 | -35.39 | 1.195 | 0.02477 | 2.254 | 2.459 | meets |
| ss_hot_1v98_low_rc | 1161 | 1145 | -38.4 | 1.672 | 0.02314 | 2.254 | 1.639 | meets |
| ff_cold_1v62_high_rc | 935.7 | 952 | -37.19 | 1.268 | 0.1146 | 4.098 | 2.049 | meets |
| ff_cold_1v98_high_rc | 1204 | 1207 | -38.88 | 1.721 | 0.1237 | 3.893 | 2.049 | meets |
| ff_hot_1v62_high_rc | 938.9 | 934.1 | -37.42 | 1.327 | 0.1774 | 4.303 | 2.459 | meets |
| ff_hot_1v98_high_rc | 1182 | 1178 | -38.92 | 1.794 | 0.2458 | 4.098 | 2.459 | meets |

## ctrl

| corner | fails | worst_delay_ps | leak_low_ua | leak_high_ua | verdict |
|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 0 | 573.9 | 9.451e-05 | 9.365e-05 | meets |
| ss_cold_1v98_low_rc | 0 | 413.2 | 1.952e-04 | 1.856e-04 | meets |
| ss_hot_1v62_low_rc | 0 | 520.5 | 1.317e-04 | 1.345e-04 | meets |
| ss_hot_1v98_low_rc | 0 | 404.7 | 2.462e-04 | 2.418e-04 | meets |
| ff_cold_1v62_high_rc | 0 | 399.9 | 1.010e-04 | 9.945e-05 | meets |
| ff_cold_1v98_high_rc | 0 | 340.5 | 2.663e-04 | 2.491e-04 | meets |
| ff_hot_1v62_high_rc | 0 | 407.1 | 0.001589 | 0.001515 | meets |
| ff_hot_1v98_high_rc | 0 | 356.1 | 0.002631 | 0.002477 | meets |

## loop

| corner | pm_deg | ugf_mhz | dc_gain_db | verdict |
|---|---|---|---|---|
| ss_cold_1v62_low_rc | 77.82 | 447.1 | 18.25 | meets |
| ss_cold_1v98_low_rc | 83.05 | 461.8 | 16.99 | meets |
| ss_hot_1v62_low_rc | 91.43 | 314.6 | 13.67 | meets |
| ss_hot_1v98_low_rc | 93.74 | 319.1 | 13.29 | meets |
| ff_cold_1v62_high_rc | 88.3 | 277 | 16.86 | meets |
| ff_cold_1v98_high_rc | 91.22 | 269.8 | 16.19 | meets |
| ff_hot_1v62_high_rc | 96.93 | 187.7 | 13.41 | meets |
| ff_hot_1v98_high_rc | 97.56 | 191.6 | 13.41 | meets |

## tune

| corner | f0_code0_ghz | f0_code1_ghz | f0_code2_ghz | f0_code3_ghz | f0_code4_ghz | f0_code5_ghz | f0_code6_ghz | f0_code7_ghz | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 2.697 | 2.641 | 2.587 | 2.537 | 2.488 | 2.443 | 2.4 | 2.36 | misses: code 0 centres the tank at 2.697 GHz, outside the band |
| ss_cold_1v98_low_rc | 2.701 | 2.645 | 2.59 | 2.54 | 2.491 | 2.446 | 2.403 | 2.363 | misses: code 0 centres the tank at 2.701 GHz, outside the band |
| ss_hot_1v62_low_rc | 2.714 | 2.657 | 2.602 | 2.552 | 2.502 | 2.458 | 2.414 | 2.374 | misses: code 0 centres the tank at 2.714 GHz, outside the band |
| ss_hot_1v98_low_rc | 2.718 | 2.66 | 2.605 | 2.555 | 2.505 | 2.46 | 2.417 | 2.376 | misses: code 0 centres the tank at 2.718 GHz, outside the band |
| ff_cold_1v62_high_rc | 2.464 | 2.405 | 2.348 | 2.297 | 2.247 | 2.202 | 2.158 | 2.118 | misses: code 6 centres the tank at 2.158 GHz, outside the band |
| ff_cold_1v98_high_rc | 2.466 | 2.407 | 2.35 | 2.298 | 2.248 | 2.203 | 2.159 | 2.119 | misses: code 6 centres the tank at 2.159 GHz, outside the band |
| ff_hot_1v62_high_rc | 2.476 | 2.416 | 2.359 | 2.307 | 2.257 | 2.211 | 2.168 | 2.127 | misses: code 6 centres the tank at 2.168 GHz, outside the band |
| ff_hot_1v98_high_rc | 2.477 | 2.417 | 2.36 | 2.308 | 2.258 | 2.212 | 2.168 | 2.128 | misses: code 6 centres the tank at 2.168 GHz, outside the band |

## kick

Run at code=0.0.

| corner | small_mv | large_mv | verdict |
|---|---|---|---|
| ss_cold_1v62_low_rc | 0.004173 | 7.288e-05 | meets |
| ss_cold_1v98_low_rc | 4.538e-04 | 5.027e-05 | meets |
| ss_hot_1v62_low_rc | 0.006607 | 5.049e-05 | meets |
| ss_hot_1v98_low_rc | 2.701e-04 | 5.944e-05 | meets |
| ff_cold_1v62_high_rc | 0.004758 | 2.677e-04 | meets |
| ff_cold_1v98_high_rc | 0.002338 | 6.881e-05 | meets |
| ff_hot_1v62_high_rc | 0.009587 | 5.391e-04 | meets |
| ff_hot_1v98_high_rc | 0.001703 | 2.010e-04 | meets |
