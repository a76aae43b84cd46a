# Block benches at the crossings

This file is written by `make crossings` (scripts/crossings_table.py) and is not edited by hand.

The runs started on 2026-12-21 at commit 10223a2, on the schematic netlists. The 72 runs took 30 minutes, three at a time on one core each.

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

- kick at ss_cold_1v98_low_rc: misses, large_mv 72.82 over 10
- kick at ff_cold_1v98_high_rc: misses, large_mv 155.1 over 10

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
| ss_cold_1v62_low_rc | 12.81 | 13.55 | 23.79 | 29.75 | 24.91 | 32.35 | 595.3 | 3.019e-05 | meets |
| ss_cold_1v98_low_rc | 8.059 | 9.799 | 22.94 | 22.42 | 24.08 | 25.1 | 638.1 | 1.182e-04 | meets |
| ss_hot_1v62_low_rc | 15.95 | 17.27 | 28.35 | 23.55 | 29.55 | 26.23 | 624.9 | 0.002971 | meets |
| ss_hot_1v98_low_rc | 10.19 | 12.55 | 22.91 | 25.41 | 24.11 | 28.21 | 653.6 | 0.005271 | meets |
| ff_cold_1v62_high_rc | 12.65 | 12.59 | 24.65 | 23.77 | 26.67 | 28.63 | 603.6 | 1.198e-04 | meets |
| ff_cold_1v98_high_rc | 8.137 | 10.04 | 32.3 | 29.86 | 34.34 | 34.84 | 637.8 | 4.491e-04 | meets |
| ff_hot_1v62_high_rc | 13.44 | 11.88 | 30.68 | 32.24 | 32.82 | 37.3 | 627.4 | 0.2435 | meets |
| ff_hot_1v98_high_rc | 11.25 | 13.87 | 33.03 | 33.95 | 35.17 | 39.09 | 654.4 | 0.4882 | meets |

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
| ss_cold_1v62_low_rc | 2.689 | 2.05 | none | 10.6 | -0.02142 | 1.244 | 1 | meets |
| ss_cold_1v98_low_rc | 0.92 | 0.9106 | none | 17.54 | -0.5268 | 0.7847 | 1 | meets |
| ss_hot_1v62_low_rc | 3.616 | 3.313 | none | 6.533 | -0.05104 | 1.997 | 1 | meets |
| ss_hot_1v98_low_rc | 2.436 | 2.423 | none | 8.118 | -0.2083 | 1.609 | 1 | meets |
| ff_cold_1v62_high_rc | 1.432 | 1.432 | none | 10.82 | -0.4257 | 1.237 | 1 | meets |
| ff_cold_1v98_high_rc | 0.254 | 0.254 | none | 15.68 | -0.9147 | 0.8946 | 1 | meets |
| ff_hot_1v62_high_rc | 3.189 | 3.189 | none | 6.056 | -0.2023 | 2.158 | 1 | meets |
| ff_hot_1v98_high_rc | 2.453 | 2.453 | none | 6.847 | -0.3034 | 1.913 | 1 | meets |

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
| ss_cold_1v62_low_rc | 2.777 | 2.72 | 2.657 | 2.615 | 2.547 | 2.504 | 2.456 | 2.424 | meets |
| ss_cold_1v98_low_rc | 2.784 | 2.727 | 2.663 | 2.62 | 2.552 | 2.508 | 2.459 | 2.426 | meets |
| ss_hot_1v62_low_rc | 2.779 | 2.723 | 2.659 | 2.617 | 2.549 | 2.506 | 2.458 | 2.425 | meets |
| ss_hot_1v98_low_rc | 2.781 | 2.724 | 2.66 | 2.617 | 2.549 | 2.505 | 2.457 | 2.424 | meets |
| ff_cold_1v62_high_rc | 2.597 | 2.532 | 2.462 | 2.414 | 2.344 | 2.297 | 2.246 | 2.209 | meets |
| ff_cold_1v98_high_rc | 2.597 | 2.532 | 2.462 | 2.413 | 2.343 | 2.295 | 2.244 | 2.207 | meets |
| ff_hot_1v62_high_rc | 2.594 | 2.529 | 2.46 | 2.411 | 2.342 | 2.295 | 2.243 | 2.207 | meets |
| ff_hot_1v98_high_rc | 2.592 | 2.527 | 2.457 | 2.409 | 2.339 | 2.292 | 2.24 | 2.204 | meets |

## kick

Run at code=0.0.

| corner | small_mv | large_mv | verdict |
|---|---|---|---|
| ss_cold_1v62_low_rc | 0.007208 | 9.178e-04 | meets |
| ss_cold_1v98_low_rc | 2.946e-04 | 72.82 | misses: large_mv 72.82 over 10 |
| ss_hot_1v62_low_rc | 0.008953 | 4.818e-04 | meets |
| ss_hot_1v98_low_rc | 0.001135 | 0.001666 | meets |
| ff_cold_1v62_high_rc | 0.005515 | 0.03238 | meets |
| ff_cold_1v98_high_rc | 0.001524 | 155.1 | misses: large_mv 155.1 over 10 |
| ff_hot_1v62_high_rc | 0.01108 | 0.001571 | meets |
| ff_hot_1v98_high_rc | 0.004865 | 0.001365 | meets |
