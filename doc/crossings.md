# Crossing runs

The signoff corners pair slow devices with cold and fast devices with hot. These runs take each block's shortest bench, and the chain bench for the whole function, once at the crossings that the specification's supply and temperature ranges allow, with the passives against the transistors. They run outside CI. The block decks run through the block runner and the chain bench through a wrapper in build/crossings that includes the corner header and the netlists. Every figure comes from the schematic netlists netlisted from xschem.

This file is written by doc/crossings_record.py from the run.

From `make crossings` on commit 83f84db, 2026-12-22 22:55 UTC.

| Case | Transistors | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ss_hot_lv_rlow | ss | low | 1.62 | 105 |
| ff_hot_lv | ff | low | 1.62 | 105 |
| ss_cold_rlow | ss | low | 1.62 | -40 |
| ff_hot_rhigh | ff | high | 1.98 | 105 |

## Failing cases

Failing: ss_hot_lv_rlow, ff_hot_lv, ss_cold_rlow, ff_hot_rhigh. Every failure also stays marked in the table below.

| Case | Bench | Figure | Value | Needed | Rule | Status |
|---|---|---|---|---|---|---|
| ss_hot_lv_rlow | infollow_ac | vsd_src_v | 0.2535 | at least 0.5729 | follower current source: at least vdsat_src_v | fails |
| ss_hot_lv_rlow | headroom_op | lo_tail2_vds_v | 0.4277 | at least 0.4397 | LO buffer second tail: at least lo_tail2_vdsat_v | fails |
| ff_hot_lv | infollow_ac | vsd_src_v | 0.3296 | at least 0.6175 | follower current source: at least vdsat_src_v | fails |
| ss_cold_rlow | infollow_ac | vsd_src_v | 0.2178 | at least 0.4049 | follower current source: at least vdsat_src_v | fails |
| ff_hot_rhigh | infollow_ac | vsd_src_v | 0.536 | at least 0.6165 | follower current source: at least vdsat_src_v | fails |

## Figures

A figure with a rule is judged by it. The others are recorded for comparison with the signoff corners.

| Bench | Figure | Rule | ss_hot_lv_rlow | ff_hot_lv | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| bias_op | iref_ua | 10 to 40 uA, the band of the bias_reference_running row | 36.62 | 33.93 | 20.26 | 19.22 |
| bias_op | idd_ua |  | 258.6 | 242 | 179.5 | 148 |
| bias_op | vbn |  | 0.6789 | 0.6408 | 0.7116 | 0.601 |
| bias_op | vbp |  | 0.7698 | 0.9292 | 0.7009 | 1.395 |
| bias_op | vbr |  | 1.113 | 1.035 | 1.061 | 0.9373 |
| bias_op | ir_vbr_v |  | 0.5017 | 0.4761 | 0.4858 | 0.4454 |
| bias_op | istart_ua |  | 1.388e-13 | 7.236e-10 | 3.907e-19 | 0.01642 |
| bias_op | iref_ua_1v62 |  | 36.62 | 33.93 | 20.26 | 18.14 |
| bias_op | iref_ua_1v80 |  | 39.38 | 35.71 | 20.99 | 18.69 |
| bias_op | iref_ua_1v98 |  | 40.96 | 36.83 | 21.67 | 19.22 |
| bias_op | iref_supply_pct |  | 11 | 8.111 | 6.726 | 5.793 |
| infollow_ac | shift_v |  | 1.366 | 1.29 | 1.402 | 1.444 |
| infollow_ac | offset_mv |  | -0.2385 | -0.3477 | -0.2667 | -0.6219 |
| infollow_ac | idd_ma |  | 1.279 | 1.534 | 1.328 | 1.977 |
| infollow_ac | vsd_src_v | follower current source: at least vdsat_src_v | 0.2535 **FAILS** | 0.3296 **FAILS** | 0.2178 **FAILS** | 0.536 **FAILS** |
| infollow_ac | vdsat_src_v |  | 0.5729 | 0.6175 | 0.4049 | 0.6165 |
| infollow_ac | gain_ref |  | -8.798 | -7.062 | -8.051 | -4.07 |
| infollow_ac | gain_db |  | -8.936 | -7.18 | -8.19 | -4.109 |
| infollow_ac | gain_1g_db |  | -9.769 | -7.714 | -8.543 | -4.41 |
| infollow_ac | f3db_hz |  | 2.169e+09 | 2.779e+09 | 3.486e+09 | 3.854e+09 |
| infollow_ac | f3db_ghz |  | 2.169 | 2.779 | 3.486 | 3.854 |
| lo_buffer_tran | idd_ma_140 |  | 1.432 | 1.436 | 1.448 | 1.471 |
| lo_buffer_tran | lo_high_v_140 |  | 1.619 | 1.619 | 1.62 | 1.98 |
| lo_buffer_tran | lo_low_v_140 |  | 1.235 | 1.231 | 1.251 | 1.449 |
| lo_buffer_tran | swing_v_140 |  | 0.3842 | 0.3877 | 0.3692 | 0.5308 |
| lo_buffer_tran | trise_ps_140 |  | 731.7 | 787 | 487.6 | 574.2 |
| lo_buffer_tran | tfall_ps_140 |  | 710.9 | 771 | 469.5 | 553.9 |
| lo_buffer_tran | duty_140 |  | 0.4967 | 0.4968 | 0.4966 | 0.4973 |
| lo_buffer_tran | cross_frac_140 |  | 0.5156 | 0.5096 | 0.5145 | 0.5117 |
| lo_buffer_tran | vin_pk_140 |  | 0.3059 | 0.3052 | 0.2855 | 0.349 |
| lo_buffer_tran | idd_ma_1005 |  | 1.434 | 1.437 | 1.45 | 1.473 |
| lo_buffer_tran | lo_high_v_1005 |  | 1.62 | 1.62 | 1.622 | 1.984 |
| lo_buffer_tran | lo_low_v_1005 |  | 1.229 | 1.227 | 1.241 | 1.438 |
| lo_buffer_tran | swing_v_1005 |  | 0.3907 | 0.3926 | 0.3812 | 0.5459 |
| lo_buffer_tran | trise_ps_1005 |  | 144.3 | 146.3 | 117.6 | 142 |
| lo_buffer_tran | tfall_ps_1005 |  | 123.5 | 127.1 | 87.15 | 108.3 |
| lo_buffer_tran | duty_1005 |  | 0.501 | 0.5005 | 0.5005 | 0.5018 |
| lo_buffer_tran | cross_frac_1005 |  | 0.5337 | 0.5199 | 0.5366 | 0.5253 |
| lo_buffer_tran | vin_pk_1005 |  | 0.3058 | 0.3051 | 0.2855 | 0.3488 |
| out_driver_ac | ifout_dc_v |  | 0.4506 | 0.5125 | 0.4376 | 0.8361 |
| out_driver_ac | idd_ma |  | 1.154 | 1.161 | 1.126 | 1.193 |
| out_driver_ac | vdsat_sink_v |  | 0.1705 | 0.1674 | 0.1117 | 0.1674 |
| out_driver_ac | swing_ok_v | sink Vds (IFOUT) less its Vdsat: at least 0 | 0.2801 | 0.3451 | 0.3259 | 0.6687 |
| out_driver_ac | gain_ref |  | -1.358 | -1.244 | -1.276 | -1.106 |
| out_driver_ac | gain_db |  | -1.494 | -1.376 | -1.368 | -1.265 |
| out_driver_ac | gain_140m_db |  | -12.48 | -12.26 | -11.47 | -13.82 |
| out_driver_ac | f3db_hz |  | 3.829e+07 | 3.879e+07 | 4.34e+07 | 3.166e+07 |
| out_driver_ac | f3db_mhz |  | 38.29 | 38.79 | 43.4 | 31.66 |
| out_driver_ac | cin_outp_ff |  | 24.76 | 25.68 | 24.71 | 24.58 |
| out_driver_ac | cin_outn_ff |  | 23.48 | 24.89 | 23.56 | 24.21 |
| headroom_op | iref_ua |  | 36.59 | 33.91 | 20.25 | 19.22 |
| headroom_op | idd_ma |  | 4.152 | 4.018 | 3.249 | 2.638 |
| headroom_op | follower_shift_v |  | 1.193 | 1.049 | 1.131 | 0.9525 |
| headroom_op | src_vsd_v | follower current source: at least src_vdsat_v | 0.4247 | 0.569 | 0.4877 | 1.026 |
| headroom_op | src_vdsat_v |  | 0.3961 | 0.4185 | 0.2143 | 0.3384 |
| headroom_op | tail_vds_v | mixer tail: at least tail_vdsat_v + 0.05 V | 0.2377 | 0.2039 | 0.2626 | 0.205 |
| headroom_op | tail_vdsat_v |  | 0.1417 | 0.1357 | 0.07413 | 0.1109 |
| headroom_op | rf_vds_v |  | 0.3431 | 0.4945 | 0.308 | 0.8968 |
| headroom_op | rf_vdsat_v |  | 0.2791 | 0.2445 | 0.1352 | 0.1941 |
| headroom_op | quad_vds_v |  | 0.3474 | 0.2787 | 0.697 | 0.3829 |
| headroom_op | quad_vdsat_v |  | 0.1689 | 0.1617 | 0.08098 | 0.1385 |
| headroom_op | load_drop_v |  | 0.6896 | 0.6409 | 0.3508 | 0.494 |
| headroom_op | bleed_vsd_v | mixer bleed source: at least bleed_vdsat_v | 1.037 | 0.9196 | 1.048 | 0.8769 |
| headroom_op | bleed_vdsat_v |  | 0.3957 | 0.4186 | 0.2139 | 0.3387 |
| headroom_op | lo_tail1_vds_v | LO buffer first tail: at least lo_tail1_vdsat_v | 0.6175 | 0.7344 | 0.5576 | 1.116 |
| headroom_op | lo_tail1_vdsat_v |  | 0.4395 | 0.4083 | 0.2962 | 0.3478 |
| headroom_op | lo_tail2_vds_v | LO buffer second tail: at least lo_tail2_vdsat_v | 0.4277 **FAILS** | 0.5757 | 0.3886 | 0.9707 |
| headroom_op | lo_tail2_vdsat_v |  | 0.4397 | 0.4083 | 0.2964 | 0.3477 |
| headroom_op | sink_vds_v | driver sink: at least sink_vdsat_v | 0.1714 | 0.2716 | 0.4695 | 0.7661 |
| headroom_op | sink_vdsat_v |  | 0.1417 | 0.1357 | 0.07413 | 0.1109 |
| headroom_op | ifout_v |  | 0.173 | 0.2729 | 0.47 | 0.7647 |
| headroom_op | core_vds_v | bias core ratioed NMOS: at least core_vdsat_v | 0.5883 | 0.762 | 0.6199 | 1.282 |
| headroom_op | core_vdsat_v |  | 0.2993 | 0.279 | 0.1524 | 0.2139 |
| headroom_op | mirror_vsd_v | bias core PMOS mirror: at least mirror_vdsat_v | 0.4131 | 0.4896 | 0.6234 | 1.013 |
| headroom_op | mirror_vdsat_v |  | 0.3038 | 0.3226 | 0.1652 | 0.2554 |
| headroom_op | vbn_leg_vsd_v | VBN leg PMOS mirror: at least vbn_leg_vdsat_v | 0.9391 | 0.9773 | 0.9068 | 1.378 |
| headroom_op | vbn_leg_vdsat_v |  | 0.3038 | 0.3226 | 0.1651 | 0.2554 |
| headroom_op | vbp_sink_vds_v | VBP sink: at least vbp_sink_vdsat_v | 0.7682 | 0.9276 | 0.6995 | 1.394 |
| headroom_op | vbp_sink_vdsat_v |  | 0.1963 | 0.1891 | 0.09793 | 0.1507 |
| headroom_op | vbr_leg_vsd_v | VBR leg PMOS mirror: at least vbr_leg_vdsat_v | 0.5051 | 0.5834 | 0.557 | 1.041 |
| headroom_op | vbr_leg_vdsat_v |  | 0.3509 | 0.3689 | 0.2503 | 0.3117 |
| chain | gain_db | at least -6 dB (conv_gain) | -4.989 | -2.161 | -0.5703 | 0.7649 |
| chain | idd_ma | at most 4 mA (supply_current, which binds at tt only) | 4.199 (over, not binding) | 4.034 (over, not binding) | 3.287 | 2.644 |
| chain | probe_dbv |  | -39.62 | -39.97 | -42.81 | -42.17 |
| chain | if_dbv |  | -44.61 | -42.13 | -43.38 | -41.41 |
