# Block benches at the crossings

This file is written by `make crossings` (scripts/crossings_table.py) and is not edited by hand.

The runs started on 2026-12-21 at commit 86c2bba, on the schematic netlists. The 72 runs took 23 minutes, three at a time on one core each.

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

- kick at ss_cold_1v98_low_rc: misses, large_mv 339.8 over 10
- kick at ff_cold_1v98_high_rc: misses, large_mv 279.4 over 10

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
| ss_cold_1v62_low_rc | 12.79 | 13.49 | 23.65 | 26.97 | 24.77 | 29.61 | 599.5 | 3.022e-05 | meets |
| ss_cold_1v98_low_rc | 8.019 | 9.759 | 22.9 | 21.34 | 24.04 | 24.06 | 638.4 | 1.188e-04 | meets |
| ss_hot_1v62_low_rc | 15.93 | 17.25 | 28.31 | 20.53 | 29.51 | 23.19 | 625.9 | 0.003897 | meets |
| ss_hot_1v98_low_rc | 10.15 | 12.53 | 22.87 | 24.25 | 24.07 | 27.07 | 653.9 | 0.006887 | meets |
| ff_cold_1v62_high_rc | 12.65 | 12.59 | 24.65 | 23.09 | 26.67 | 28.05 | 604.4 | 1.421e-04 | meets |
| ff_cold_1v98_high_rc | 8.117 | 10.02 | 32.28 | 28.92 | 34.3 | 33.98 | 638 | 5.298e-04 | meets |
| ff_hot_1v62_high_rc | 13.47 | 11.95 | 30.73 | 30.77 | 32.87 | 35.89 | 627.8 | 0.3171 | meets |
| ff_hot_1v98_high_rc | 11.21 | 13.83 | 32.97 | 32.93 | 35.11 | 38.11 | 654.6 | 0.632 | meets |

## div

| corner | div_amp_mv | div_hd3_dbc | div_iq_deg | div_fund_share | idd_ma | wake_ns | verdict |
|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 137.1 | -26.02 | 2.506 | 0.9965 | 1.94 | 1.227 | meets |
| ss_cold_1v98_low_rc | 145.1 | -26.85 | 2.546 | 0.997 | 2.024 | 1.227 | meets |
| ss_hot_1v62_low_rc | 138.3 | -26.41 | 2.549 | 0.9968 | 1.953 | 1.227 | meets |
| ss_hot_1v98_low_rc | 146.6 | -26.79 | 2.601 | 0.997 | 2.029 | 1.227 | meets |
| ff_cold_1v62_high_rc | 127.8 | -28.47 | 2.642 | 0.9977 | 1.89 | 1.534 | meets |
| ff_cold_1v98_high_rc | 135.3 | -29.33 | 2.656 | 0.998 | 1.984 | 1.534 | meets |
| ff_hot_1v62_high_rc | 127.9 | -28.39 | 2.646 | 0.9977 | 1.916 | 1.84 | meets |
| ff_hot_1v98_high_rc | 136.1 | -28.89 | 2.693 | 0.9979 | 1.999 | 1.534 | meets |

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
| ss_cold_1v62_low_rc | 1.723 | 1.525 | none | 13.37 | -0.2695 | 0.9991 | 1 | meets |
| ss_cold_1v98_low_rc | 0.3884 | 0.3884 | none | 21.23 | -0.8281 | 0.6693 | 1 | meets |
| ss_hot_1v62_low_rc | 2.935 | 2.861 | none | 7.286 | -0.15 | 1.791 | 1 | meets |
| ss_hot_1v98_low_rc | 2.027 | 2.027 | none | 8.741 | -0.2846 | 1.496 | 1 | meets |
| ff_cold_1v62_high_rc | 0.78 | 0.78 | none | 12.77 | -0.6371 | 1.063 | 1 | meets |
| ff_cold_1v98_high_rc | 0.03406 | 0.03406 | none | 17.61 | -1.11 | 0.8148 | 1 | meets |
| ff_hot_1v62_high_rc | 2.769 | 2.769 | none | 6.456 | -0.2586 | 2.026 | 1 | meets |
| ff_hot_1v98_high_rc | 2.245 | 2.245 | none | 7.14 | -0.3408 | 1.836 | 1 | meets |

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
| ss_cold_1v62_low_rc | 2.78 | 2.723 | 2.659 | 2.617 | 2.549 | 2.506 | 2.458 | 2.425 | meets |
| ss_cold_1v98_low_rc | 2.784 | 2.727 | 2.663 | 2.62 | 2.551 | 2.508 | 2.459 | 2.426 | meets |
| ss_hot_1v62_low_rc | 2.779 | 2.723 | 2.659 | 2.617 | 2.549 | 2.506 | 2.457 | 2.424 | meets |
| ss_hot_1v98_low_rc | 2.78 | 2.723 | 2.659 | 2.616 | 2.547 | 2.504 | 2.455 | 2.422 | meets |
| ff_cold_1v62_high_rc | 2.597 | 2.532 | 2.462 | 2.414 | 2.344 | 2.297 | 2.245 | 2.209 | meets |
| ff_cold_1v98_high_rc | 2.597 | 2.532 | 2.461 | 2.413 | 2.342 | 2.295 | 2.244 | 2.207 | meets |
| ff_hot_1v62_high_rc | 2.592 | 2.528 | 2.458 | 2.41 | 2.341 | 2.293 | 2.242 | 2.206 | meets |
| ff_hot_1v98_high_rc | 2.591 | 2.526 | 2.456 | 2.408 | 2.338 | 2.291 | 2.239 | 2.203 | meets |

## kick

Run at code=0.0.

| corner | small_mv | large_mv | verdict |
|---|---|---|---|
| ss_cold_1v62_low_rc | 0.005888 | 0.1723 | meets |
| ss_cold_1v98_low_rc | 0.004014 | 339.8 | misses: large_mv 339.8 over 10 |
| ss_hot_1v62_low_rc | 0.00808 | 5.042e-04 | meets |
| ss_hot_1v98_low_rc | 0.001063 | 0.04256 | meets |
| ff_cold_1v62_high_rc | 0.005548 | 4.961 | meets |
| ff_cold_1v98_high_rc | 0.001531 | 279.4 | misses: large_mv 279.4 over 10 |
| ff_hot_1v62_high_rc | 0.01112 | 0.001631 | meets |
| ff_hot_1v98_high_rc | 0.004761 | 0.00219 | meets |
