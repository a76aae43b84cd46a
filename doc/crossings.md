# Block benches at the crossings

This file is written by `make crossings` (scripts/crossings_table.py) and is not edited by hand.

The runs started on 2026-12-21 at commit 63c51d9, on the schematic netlists. The 72 runs took 11 minutes, three at a time on one core each.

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

These cases miss their criterion or failed to run:

- bias at ff_cold_1v98_high_rc: misses, settle_pnr_gate_ns 42.03 over 40; settle_pnr_gate_sleep6_ns 40.09 over 40
- bias at ff_hot_1v98_high_rc: misses, settle_gm_gate_ns 41.85 over 40; settle_pnr_gate_ns 43.99 over 40; settle_pnr_gate_sleep3_ns 40.39 over 40; settle_pnr_gate_sleep4_ns 40.85 over 40; settle_pnr_gate_sleep6_ns 41.63 over 40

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
| ss_cold_1v62_low_rc | 10.49 | 10.67 | 6.47 | 29.59 | 8.17 | 36.79 | 1646 | 3.388e-05 | meets |
| ss_cold_1v98_low_rc | 7.71 | 9.63 | 20.71 | 21.23 | 22.03 | 28.65 | 1918 | 1.063e-04 | meets |
| ss_hot_1v62_low_rc | 12.97 | 13.61 | 4.87 | 29.17 | 6.31 | 36.21 | 1596 | 0.01269 | meets |
| ss_hot_1v98_low_rc | 9.43 | 12.11 | 27.11 | 23.27 | 28.43 | 30.43 | 1753 | 0.02226 | meets |
| ff_cold_1v62_high_rc | 11.39 | 10.85 | 19.27 | 15.99 | 21.51 | 32.85 | 1548 | 3.677e-04 | meets |
| ff_cold_1v98_high_rc | 7.89 | 9.99 | 36.59 | 27.29 | 38.81 | 42.03 | 1777 | 0.001311 | misses: settle_pnr_gate_ns 42.03 over 40; settle_pnr_gate_sleep6_ns 40.09 over 40 |
| ff_hot_1v62_high_rc | 12.51 | 6.13 | 10.65 | 18.41 | 13.77 | 37.81 | 1482 | 1.05 | meets |
| ff_hot_1v98_high_rc | 9.85 | 13.07 | 39.53 | 28.95 | 41.85 | 43.99 | 1630 | 2.076 | misses: settle_gm_gate_ns 41.85 over 40; settle_pnr_gate_ns 43.99 over 40; settle_pnr_gate_sleep3_ns 40.39 over 40; settle_pnr_gate_sleep4_ns 40.85 over 40; settle_pnr_gate_sleep6_ns 41.63 over 40 |

## div

| corner | div_amp_mv | div_hd3_dbc | div_iq_deg | div_fund_share | idd_ma | wake_ns | verdict |
|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 140.1 | -25.65 | 2.592 | 0.9963 | 1.941 | 1.227 | meets |
| ss_cold_1v98_low_rc | 145.2 | -26.88 | 2.596 | 0.997 | 2.025 | 1.227 | meets |
| ss_hot_1v62_low_rc | 142.3 | -26.03 | 2.644 | 0.9966 | 1.954 | 1.227 | meets |
| ss_hot_1v98_low_rc | 146.8 | -26.86 | 2.648 | 0.997 | 2.03 | 1.227 | meets |
| ff_cold_1v62_high_rc | 129.3 | -28.47 | 2.694 | 0.9977 | 1.891 | 1.534 | meets |
| ff_cold_1v98_high_rc | 135.4 | -29.37 | 2.705 | 0.998 | 1.985 | 1.534 | meets |
| ff_hot_1v62_high_rc | 130.9 | -28.28 | 2.735 | 0.9977 | 1.916 | 1.534 | meets |
| ff_hot_1v98_high_rc | 136.4 | -28.97 | 2.746 | 0.9979 | 2 | 1.534 | meets |

## gilbert

| corner | gm_ma | gm_hd3_dbc | tail_min_mv | verdict |
|---|---|---|---|---|
| ss_cold_1v62_low_rc | 1.021 | -34.03 | 251.3 | meets |
| ss_cold_1v98_low_rc | 1.21 | -38.37 | 280.3 | meets |
| ss_hot_1v62_low_rc | 0.8568 | -34.57 | 247.9 | meets |
| ss_hot_1v98_low_rc | 1.058 | -39.81 | 285.6 | meets |
| ff_cold_1v62_high_rc | 1.064 | -39.93 | 297.4 | meets |
| ff_cold_1v98_high_rc | 1.211 | -39.11 | 345.1 | meets |
| ff_hot_1v62_high_rc | 0.8606 | -41.28 | 297.8 | meets |
| ff_hot_1v98_high_rc | 0.9608 | -43.66 | 349 | meets |

## load

| corner | g_net_rest_ms | g_net_min_ms | onset_mv | q_op | eps_op | drive_op_ma | single_branch | verdict |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v62_low_rc | 2.848 | 2.164 | none | 10.05 | -0.0544 | 1.309 | 1 | meets |
| ss_cold_1v98_low_rc | 3.126 | 2.284 | none | 9.519 | 0.03558 | 1.381 | 1 | meets |
| ss_hot_1v62_low_rc | 2.823 | 2.796 | none | 6.876 | -0.4224 | 1.898 | 1 | meets |
| ss_hot_1v98_low_rc | 2.856 | 2.815 | none | 6.987 | -0.36 | 1.868 | 1 | meets |
| ff_cold_1v62_high_rc | 1.041 | 1.041 | none | 10.3 | -0.7458 | 1.298 | 1 | meets |
| ff_cold_1v98_high_rc | 1.506 | 1.506 | none | 9.339 | -0.5607 | 1.427 | 1 | meets |
| ff_hot_1v62_high_rc | 2.646 | 2.646 | none | 5.45 | -0.8236 | 2.426 | 1 | meets |
| ff_hot_1v98_high_rc | 2.77 | 2.77 | none | 5.443 | -0.7252 | 2.427 | 1 | meets |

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
| ss_cold_1v62_low_rc | 2.793 | 2.736 | 2.671 | 2.629 | 2.56 | 2.517 | 2.468 | 2.435 | meets |
| ss_cold_1v98_low_rc | 2.797 | 2.739 | 2.674 | 2.632 | 2.563 | 2.519 | 2.47 | 2.437 | meets |
| ss_hot_1v62_low_rc | 2.795 | 2.738 | 2.673 | 2.631 | 2.562 | 2.518 | 2.469 | 2.436 | meets |
| ss_hot_1v98_low_rc | 2.8 | 2.742 | 2.677 | 2.633 | 2.564 | 2.52 | 2.471 | 2.437 | meets |
| ff_cold_1v62_high_rc | 2.627 | 2.56 | 2.488 | 2.439 | 2.367 | 2.319 | 2.266 | 2.229 | meets |
| ff_cold_1v98_high_rc | 2.63 | 2.563 | 2.491 | 2.441 | 2.369 | 2.321 | 2.268 | 2.231 | meets |
| ff_hot_1v62_high_rc | 2.627 | 2.56 | 2.488 | 2.439 | 2.367 | 2.318 | 2.266 | 2.229 | meets |
| ff_hot_1v98_high_rc | 2.631 | 2.564 | 2.491 | 2.441 | 2.369 | 2.321 | 2.268 | 2.23 | meets |

## kick

Run at code=0.0.

| corner | small_mv | large_mv | verdict |
|---|---|---|---|
| ss_cold_1v62_low_rc | 2.126 | 5.729e-05 | meets |
| ss_cold_1v98_low_rc | 1.724e-05 | 5.420e-05 | meets |
| ss_hot_1v62_low_rc | 0.00376 | 2.107e-04 | meets |
| ss_hot_1v98_low_rc | 6.071e-05 | 2.269e-04 | meets |
| ff_cold_1v62_high_rc | 4.203e-05 | 3.226e-04 | meets |
| ff_cold_1v98_high_rc | 0.04587 | 0.04516 | meets |
| ff_hot_1v62_high_rc | 1.616e-04 | 9.073e-04 | meets |
| ff_hot_1v98_high_rc | 2.599e-04 | 9.212e-04 | meets |
