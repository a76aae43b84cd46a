# Block benches at the crossings

This file is written by `make crossings` (scripts/crossings_table.py) and is not edited by hand.

The runs started on 2026-12-21 at commit 2c71bf7, on the schematic netlists. The 72 runs took 32 minutes, three at a time on one core each.

Each block's shortest bench runs once at every crossing of the specification's ranges: slow and fast process, 1.62 and 1.98 V, -40 and 85 C. The passives are set against the transistors, low with ss and high with ff, and the MIM corner (mim: -1 high, 1 low) selects the cap code from the code table, as it does at the locked corners.

| corner | process | VDD (V) | temperature (C) | res and cap | mim | table code |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | ss | 1.62 | -40 | low | 1 | 6 |
| ss_cold_1v98_low_rc | ss | 1.98 | -40 | low | 1 | 6 |
| ss_hot_1v62_low_rc | ss | 1.62 | 85 | low | 1 | 6 |
| ss_hot_1v98_low_rc | ss | 1.98 | 85 | low | 1 | 6 |
| ff_cold_1v62_high_rc | ff | 1.62 | -40 | high | -1 | 2 |
| ff_cold_1v98_high_rc | ff | 1.98 | -40 | high | -1 | 2 |
| ff_hot_1v62_high_rc | ff | 1.62 | 85 | high | -1 | 2 |
| ff_hot_1v98_high_rc | ff | 1.98 | 85 | high | -1 | 2 |

## Results

These cases miss their criterion or failed to run:

- load at ff_cold_1v98_high_rc: misses, g_net_min_ms -0.05551 under 0
- kick at ss_cold_1v62_low_rc: misses, large_mv 11.6 over 10
- kick at ss_cold_1v98_low_rc: misses, large_mv 430 over 10
- kick at ff_cold_1v62_high_rc: misses, large_mv 35.2 over 10
- kick at ff_cold_1v98_high_rc: misses, large_mv 324.6 over 10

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
| ss_cold_1v62_low_rc | 12.77 | 13.47 | 23.59 | 25.43 | 24.73 | 28.07 | 600.9 | 3.026e-05 | meets |
| ss_cold_1v98_low_rc | 8.018 | 9.758 | 22.88 | 20.86 | 24.04 | 23.58 | 638.6 | 1.193e-04 | meets |
| ss_hot_1v62_low_rc | 15.91 | 17.25 | 28.29 | 19.13 | 29.49 | 21.79 | 626.4 | 0.004799 | meets |
| ss_hot_1v98_low_rc | 10.13 | 12.51 | 22.85 | 23.75 | 24.05 | 26.59 | 654 | 0.008464 | meets |
| ff_cold_1v62_high_rc | 12.65 | 12.61 | 24.65 | 22.71 | 26.67 | 27.71 | 604.7 | 1.636e-04 | meets |
| ff_cold_1v98_high_rc | 8.116 | 9.996 | 32.26 | 28.52 | 34.3 | 33.58 | 638.1 | 6.071e-04 | meets |
| ff_hot_1v62_high_rc | 13.48 | 11.98 | 30.74 | 30.08 | 32.86 | 35.24 | 628 | 0.3873 | meets |
| ff_hot_1v98_high_rc | 11.19 | 13.83 | 32.95 | 32.45 | 35.09 | 37.67 | 654.7 | 0.7692 | meets |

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
| ss_cold_1v62_low_rc | 1.226 | 1.165 | none | 15.24 | -0.4391 | 0.8857 | 1 | meets |
| ss_cold_1v98_low_rc | 0.1539 | 0.1539 | none | 23.46 | -1.013 | 0.619 | 1 | meets |
| ss_hot_1v62_low_rc | 2.607 | 2.584 | none | 7.68 | -0.2025 | 1.7 | 1 | meets |
| ss_hot_1v98_low_rc | 1.843 | 1.843 | none | 9.058 | -0.3233 | 1.444 | 1 | meets |
| ff_cold_1v62_high_rc | 0.5069 | 0.5069 | none | 13.92 | -0.761 | 0.9855 | 1 | meets |
| ff_cold_1v98_high_rc | -0.05551 | -0.05551 | none | 18.68 | -1.218 | 0.7786 | 1 | misses: g_net_min_ms -0.05551 under 0 |
| ff_hot_1v62_high_rc | 2.584 | 2.584 | none | 6.657 | -0.2862 | 1.966 | 1 | meets |
| ff_hot_1v98_high_rc | 2.158 | 2.158 | none | 7.284 | -0.3587 | 1.801 | 1 | meets |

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
| ss_cold_1v62_low_rc | 2.781 | 2.724 | 2.66 | 2.618 | 2.55 | 2.507 | 2.458 | 2.425 | meets |
| ss_cold_1v98_low_rc | 2.784 | 2.727 | 2.663 | 2.62 | 2.551 | 2.508 | 2.459 | 2.426 | meets |
| ss_hot_1v62_low_rc | 2.779 | 2.722 | 2.658 | 2.616 | 2.548 | 2.505 | 2.456 | 2.423 | meets |
| ss_hot_1v98_low_rc | 2.779 | 2.722 | 2.658 | 2.615 | 2.547 | 2.503 | 2.454 | 2.421 | meets |
| ff_cold_1v62_high_rc | 2.597 | 2.532 | 2.462 | 2.414 | 2.344 | 2.296 | 2.245 | 2.209 | meets |
| ff_cold_1v98_high_rc | 2.596 | 2.531 | 2.461 | 2.413 | 2.342 | 2.295 | 2.243 | 2.207 | meets |
| ff_hot_1v62_high_rc | 2.592 | 2.527 | 2.458 | 2.409 | 2.34 | 2.293 | 2.241 | 2.205 | meets |
| ff_hot_1v98_high_rc | 2.59 | 2.526 | 2.456 | 2.407 | 2.337 | 2.29 | 2.239 | 2.202 | meets |

## kick

Run at code=0.0.

| corner | small_mv | large_mv | verdict |
|---|---|---|---|
| ss_cold_1v62_low_rc | 0.005182 | 11.6 | misses: large_mv 11.6 over 10 |
| ss_cold_1v98_low_rc | 0.06636 | 430 | misses: large_mv 430 over 10 |
| ss_hot_1v62_low_rc | 0.007671 | 9.265e-04 | meets |
| ss_hot_1v98_low_rc | 0.001025 | 0.2095 | meets |
| ff_cold_1v62_high_rc | 0.005557 | 35.2 | misses: large_mv 35.2 over 10 |
| ff_cold_1v98_high_rc | 0.001528 | 324.6 | misses: large_mv 324.6 over 10 |
| ff_hot_1v62_high_rc | 0.01114 | 0.001687 | meets |
| ff_hot_1v98_high_rc | 0.004731 | 0.003577 | meets |
