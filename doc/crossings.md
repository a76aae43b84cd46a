# Block benches at the crossings

This file is written by `make crossings` (scripts/crossings_table.py) and is not edited by hand.

The runs started on 2026-12-21 at commit 9815290, on the schematic netlists. The 72 runs took 12 minutes, three at a time on one core each.

Each block's shortest bench runs once at every crossing of the specification's ranges: slow and fast process, 1.62 and 1.98 V, -40 and 85 C. The passives are set against the transistors, low with ss and high with ff, and the MIM corner (mim: -1 high, 1 low) with the transistor corner selects the cap code from the code table, as they do at the locked corners.

| corner | process | VDD (V) | temperature (C) | res and cap | mim | table code |
|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | ss | 1.62 | -40 | low | 1 | 6 |
| ss_cold_1v98_low_rc | ss | 1.98 | -40 | low | 1 | 6 |
| ss_hot_1v62_low_rc | ss | 1.62 | 85 | low | 1 | 6 |
| ss_hot_1v98_low_rc | ss | 1.98 | 85 | low | 1 | 6 |
| ff_cold_1v62_high_rc | ff | 1.62 | -40 | high | -1 | 3 |
| ff_cold_1v98_high_rc | ff | 1.98 | -40 | high | -1 | 3 |
| ff_hot_1v62_high_rc | ff | 1.62 | 85 | high | -1 | 3 |
| ff_hot_1v98_high_rc | ff | 1.98 | 85 | high | -1 | 3 |

## Results

Every bench meets its criterion at every crossing.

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
| buf | tone_small_mv at least 250 | the tone row's limit, from a 150 mV tank |
| buf | duty_pct at least 47 and duty_pct at most 53 | the buffer's own duty-cycle target at the operating swing |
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
| ss_cold_1v62_low_rc | 140 | -25.66 | 2.591 | 0.9963 | 1.94 | 1.227 | meets |
| ss_cold_1v98_low_rc | 145.1 | -26.89 | 2.595 | 0.997 | 2.025 | 1.227 | meets |
| ss_hot_1v62_low_rc | 142.3 | -26.04 | 2.643 | 0.9966 | 1.954 | 1.227 | meets |
| ss_hot_1v98_low_rc | 146.7 | -26.87 | 2.648 | 0.997 | 2.03 | 1.227 | meets |
| ff_cold_1v62_high_rc | 129.3 | -28.48 | 2.693 | 0.9977 | 1.89 | 1.534 | meets |
| ff_cold_1v98_high_rc | 135.4 | -29.38 | 2.704 | 0.998 | 1.984 | 1.534 | meets |
| ff_hot_1v62_high_rc | 130.9 | -28.28 | 2.734 | 0.9977 | 1.916 | 1.534 | meets |
| ff_hot_1v98_high_rc | 136.4 | -28.98 | 2.745 | 0.9979 | 2 | 1.534 | meets |

## gilbert

| corner | gm_ma | gm_hd3_dbc | tail_min_mv | verdict |
|---|---|---|---|---|
| ss_cold_1v62_low_rc | 1.072 | -35.65 | 217.7 | meets |
| ss_cold_1v98_low_rc | 1.21 | -38.23 | 249.5 | meets |
| ss_hot_1v62_low_rc | 0.8697 | -34.71 | 242.3 | meets |
| ss_hot_1v98_low_rc | 1.059 | -39.8 | 278.7 | meets |
| ff_cold_1v62_high_rc | 1.068 | -39.84 | 286.1 | meets |
| ff_cold_1v98_high_rc | 1.215 | -38.92 | 334.8 | meets |
| ff_hot_1v62_high_rc | 0.8633 | -41.6 | 292.4 | meets |
| ff_hot_1v98_high_rc | 0.9619 | -43.58 | 343 | meets |

## load

| corner | g_net_rest_ms | g_net_min_ms | onset_mv | q_op | eps_op | drive_op_ma | single_branch | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 1.815 | 1.648 | none | 12.27 | -0.3275 | 1.08 | 1 | meets |
| ss_cold_1v98_low_rc | 0.5714 | 0.5714 | none | 17.45 | -0.8011 | 0.7831 | 1 | meets |
| ss_hot_1v62_low_rc | 3.04 | 2.986 | none | 6.646 | -0.3615 | 1.963 | 1 | meets |
| ss_hot_1v98_low_rc | 2.258 | 2.258 | none | 7.524 | -0.5025 | 1.735 | 1 | meets |
| ff_cold_1v62_high_rc | 1.116 | 1.116 | none | 10.07 | -0.7057 | 1.329 | 1 | meets |
| ff_cold_1v98_high_rc | 0.472 | 0.472 | none | 12.22 | -1.055 | 1.099 | 1 | meets |
| ff_hot_1v62_high_rc | 3.271 | 3.271 | none | 5.2 | -0.5579 | 2.545 | 1 | meets |
| ff_hot_1v98_high_rc | 2.867 | 2.867 | none | 5.418 | -0.6593 | 2.439 | 1 | meets |

## buf

| corner | tone_mv | tone_small_mv | duty_pct | duty_small_pct | f4_gain_db | fold_dbc | idd_ma | pd_ua | wake_ns | wake_tone_ns | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 962.6 | 954.3 | 48.23 | 46.18 | -3.732 | -39.28 | 1.597 | 0.03196 | 1.639 | 2.459 | meets |
| ss_cold_1v98_low_rc | 1218 | 1213 | 51.08 | 53.5 | -6.725 | -40.35 | 2.235 | 0.02726 | 1.639 | 1.844 | meets |
| ss_hot_1v62_low_rc | 960.6 | 960.4 | 51.69 | 51.18 | -5.06 | -40.4 | 1.699 | 0.04171 | 1.844 | 1.844 | meets |
| ss_hot_1v98_low_rc | 1201 | 1199 | 52.37 | 53.12 | -7.483 | -41.07 | 2.3 | 0.0395 | 2.049 | 1.844 | meets |
| ff_cold_1v62_high_rc | 994.7 | 993.4 | 50.23 | 52.35 | -5.737 | -39.7 | 1.738 | 0.183 | 3.074 | 2.459 | meets |
| ff_cold_1v98_high_rc | 1233 | 1229 | 50.67 | 52.9 | -6.234 | -39.39 | 2.332 | 0.2077 | 3.279 | 2.459 | meets |
| ff_hot_1v62_high_rc | 981.6 | 980.4 | 50.63 | 52.03 | -6.004 | -40.17 | 1.827 | 0.3334 | 3.484 | 2.152 | meets |
| ff_hot_1v98_high_rc | 1216 | 1214 | 50.62 | 52.15 | -6.761 | -39.97 | 2.438 | 0.5135 | 3.689 | 2.459 | meets |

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
| ss_cold_1v62_low_rc | 90.21 | 342.1 | 15.07 | meets |
| ss_cold_1v98_low_rc | 81.11 | 2040 | 23.94 | meets |
| ss_hot_1v62_low_rc | 90.12 | 1322 | 23.9 | meets |
| ss_hot_1v98_low_rc | 84.08 | 2082 | 23.11 | meets |
| ff_cold_1v62_high_rc | 95.82 | 203.7 | 14.24 | meets |
| ff_cold_1v98_high_rc | 96.85 | 1616 | 19.16 | meets |
| ff_hot_1v62_high_rc | 97.66 | 1265 | 19.39 | meets |
| ff_hot_1v98_high_rc | 100.3 | 1460 | 18.86 | meets |

## tune

| corner | f0_code0_ghz | f0_code1_ghz | f0_code2_ghz | f0_code3_ghz | f0_code4_ghz | f0_code5_ghz | f0_code6_ghz | f0_code7_ghz | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 2.796 | 2.739 | 2.674 | 2.632 | 2.563 | 2.519 | 2.47 | 2.437 | meets |
| ss_cold_1v98_low_rc | 2.802 | 2.744 | 2.679 | 2.636 | 2.566 | 2.522 | 2.472 | 2.439 | meets |
| ss_hot_1v62_low_rc | 2.796 | 2.738 | 2.674 | 2.631 | 2.562 | 2.518 | 2.469 | 2.436 | meets |
| ss_hot_1v98_low_rc | 2.799 | 2.741 | 2.675 | 2.632 | 2.563 | 2.518 | 2.469 | 2.436 | meets |
| ff_cold_1v62_high_rc | 2.627 | 2.56 | 2.488 | 2.439 | 2.367 | 2.319 | 2.267 | 2.229 | meets |
| ff_cold_1v98_high_rc | 2.63 | 2.563 | 2.491 | 2.441 | 2.369 | 2.32 | 2.268 | 2.23 | meets |
| ff_hot_1v62_high_rc | 2.629 | 2.562 | 2.49 | 2.44 | 2.369 | 2.32 | 2.268 | 2.231 | meets |
| ff_hot_1v98_high_rc | 2.631 | 2.564 | 2.492 | 2.442 | 2.37 | 2.321 | 2.268 | 2.231 | meets |

## kick

Run at code=0.0.

| corner | small_mv | large_mv | verdict |
|---|---|---|---|
| ss_cold_1v62_low_rc | 5.680e-05 | 7.970e-05 | meets |
| ss_cold_1v98_low_rc | 3.996e-05 | 0.2143 | meets |
| ss_hot_1v62_low_rc | 1.043e-04 | 2.072e-04 | meets |
| ss_hot_1v98_low_rc | 1.075e-04 | 2.619e-04 | meets |
| ff_cold_1v62_high_rc | 7.749e-05 | 3.141e-04 | meets |
| ff_cold_1v98_high_rc | 0.04535 | 0.04524 | meets |
| ff_hot_1v62_high_rc | 1.745e-04 | 8.208e-04 | meets |
| ff_hot_1v98_high_rc | 2.532e-04 | 8.937e-04 | meets |
