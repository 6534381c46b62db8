# Crossing runs

The signoff corners pair slow devices with cold and fast devices with hot. These runs take each block's shortest bench, and the chain bench for the whole function, once at the crossings that the specification's supply and temperature ranges allow, with the passives against the transistors. They run outside CI. The block decks run through the block runner and the chain bench through a wrapper in build/crossings that includes the corner header and the netlists. Every figure comes from the schematic netlists netlisted from xschem.

This file is written by doc/crossings_record.py from the run.

From `make crossings` on commit 7c6e22d, 2026-12-22 23:58 UTC.

| Case | Transistors | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ss_hot_lv_rlow | ss | low | 1.62 | 105 |
| ff_hot_lv | ff | low | 1.62 | 105 |
| ss_cold_rlow | ss | low | 1.62 | -40 |
| ff_hot_rhigh | ff | high | 1.98 | 105 |

## Failing cases

Every rule is met at every crossing.

## Figures

A figure with a rule is judged by it. The others are recorded for comparison with the signoff corners.

| Bench | Figure | Rule | ss_hot_lv_rlow | ff_hot_lv | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| bias_op | iref_ua | 10 to 40 uA, the band of the bias_reference_running row | 36.62 | 33.93 | 20.26 | 19.22 |
| bias_op | idd_ua |  | 259.9 | 242.9 | 180.4 | 148.2 |
| bias_op | vbn |  | 0.6789 | 0.6408 | 0.7116 | 0.601 |
| bias_op | vbp |  | 0.7698 | 0.9292 | 0.7009 | 1.395 |
| bias_op | vbr |  | 0.8182 | 0.7673 | 0.8518 | 0.7206 |
| bias_op | ir_vbr_v |  | 0.5242 | 0.4937 | 0.4999 | 0.4585 |
| bias_op | istart_ua |  | 1.388e-13 | 7.236e-10 | 3.905e-19 | 0.01642 |
| bias_op | iref_ua_1v62 |  | 36.62 | 33.93 | 20.26 | 18.14 |
| bias_op | iref_ua_1v80 |  | 39.38 | 35.71 | 20.99 | 18.69 |
| bias_op | iref_ua_1v98 |  | 40.96 | 36.83 | 21.67 | 19.22 |
| bias_op | iref_supply_pct |  | 11 | 8.111 | 6.726 | 5.793 |
| infollow_ac | shift_v |  | 1.196 | 1.051 | 1.132 | 0.9538 |
| infollow_ac | offset_mv |  | -0.3759 | -0.4202 | -0.2632 | -0.2821 |
| infollow_ac | idd_ma |  | 1.072 | 1.06 | 0.643 | 0.6671 |
| infollow_ac | vsd_src_v | follower current source: at least vdsat_src_v | 0.4245 | 0.5688 | 0.4877 | 1.026 |
| infollow_ac | vdsat_src_v |  | 0.3963 | 0.4186 | 0.2143 | 0.3384 |
| infollow_ac | gain_ref |  | -3.088 | -2.022 | -1.743 | -1.459 |
| infollow_ac | gain_db |  | -3.104 | -2.039 | -1.761 | -1.483 |
| infollow_ac | gain_1g_db |  | -3.897 | -2.822 | -2.626 | -2.603 |
| infollow_ac | f3db_hz |  | 2.28e+09 | 2.289e+09 | 2.154e+09 | 1.865e+09 |
| infollow_ac | f3db_ghz |  | 2.28 | 2.289 | 2.154 | 1.865 |
| lo_buffer_tran | idd_ma_140 |  | 1.465 | 1.472 | 1.458 | 1.505 |
| lo_buffer_tran | lo_high_v_140 |  | 1.619 | 1.619 | 1.62 | 1.98 |
| lo_buffer_tran | lo_low_v_140 |  | 1.227 | 1.222 | 1.247 | 1.435 |
| lo_buffer_tran | swing_v_140 |  | 0.3924 | 0.3975 | 0.3729 | 0.5456 |
| lo_buffer_tran | trise_ps_140 |  | 756.7 | 812.5 | 529.2 | 621.2 |
| lo_buffer_tran | tfall_ps_140 |  | 707.2 | 773.1 | 472.7 | 560.4 |
| lo_buffer_tran | duty_140 |  | 0.4968 | 0.4969 | 0.4966 | 0.4977 |
| lo_buffer_tran | cross_frac_140 |  | 0.5152 | 0.5131 | 0.5225 | 0.5215 |
| lo_buffer_tran | vin_pk_140 |  | 0.3059 | 0.3052 | 0.2855 | 0.349 |
| lo_buffer_tran | idd_ma_1005 |  | 1.473 | 1.481 | 1.469 | 1.518 |
| lo_buffer_tran | lo_high_v_1005 |  | 1.62 | 1.62 | 1.622 | 1.984 |
| lo_buffer_tran | lo_low_v_1005 |  | 1.205 | 1.204 | 1.218 | 1.397 |
| lo_buffer_tran | swing_v_1005 |  | 0.4154 | 0.4157 | 0.4035 | 0.587 |
| lo_buffer_tran | trise_ps_1005 |  | 168.2 | 171.2 | 144.2 | 173.4 |
| lo_buffer_tran | tfall_ps_1005 |  | 131.9 | 131.6 | 92.73 | 111.1 |
| lo_buffer_tran | duty_1005 |  | 0.5032 | 0.5026 | 0.5032 | 0.5051 |
| lo_buffer_tran | cross_frac_1005 |  | 0.5911 | 0.5621 | 0.6174 | 0.5914 |
| lo_buffer_tran | vin_pk_1005 |  | 0.3059 | 0.3051 | 0.2855 | 0.3488 |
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
| headroom_op | iref_ua |  | 36.58 | 33.91 | 20.25 | 19.22 |
| headroom_op | idd_ma |  | 4.294 | 4.099 | 3.312 | 2.674 |
| headroom_op | follower_shift_v |  | 1.193 | 1.049 | 1.131 | 0.9525 |
| headroom_op | src_vsd_v | follower current source: at least src_vdsat_v | 0.4247 | 0.569 | 0.4877 | 1.026 |
| headroom_op | src_vdsat_v |  | 0.3961 | 0.4185 | 0.2143 | 0.3384 |
| headroom_op | tail_vds_v | mixer tail: at least tail_vdsat_v + 0.05 V | 0.2348 | 0.2034 | 0.2622 | 0.2049 |
| headroom_op | tail_vdsat_v |  | 0.1417 | 0.1357 | 0.07413 | 0.1109 |
| headroom_op | rf_vds_v |  | 0.3268 | 0.4854 | 0.3004 | 0.8915 |
| headroom_op | rf_vdsat_v |  | 0.2806 | 0.2447 | 0.1354 | 0.1942 |
| headroom_op | quad_vds_v |  | 0.3678 | 0.2887 | 0.705 | 0.3885 |
| headroom_op | quad_vdsat_v |  | 0.1684 | 0.1614 | 0.0809 | 0.1384 |
| headroom_op | load_drop_v |  | 0.6884 | 0.6405 | 0.3507 | 0.4938 |
| headroom_op | bleed_vsd_v | mixer bleed source: at least bleed_vdsat_v | 1.056 | 0.9292 | 1.056 | 0.8823 |
| headroom_op | bleed_vdsat_v |  | 0.3956 | 0.4186 | 0.2139 | 0.3387 |
| headroom_op | lo_tail1_vds_v | LO buffer first tail: at least lo_tail1_vdsat_v | 0.6023 | 0.7219 | 0.5486 | 1.107 |
| headroom_op | lo_tail1_vdsat_v |  | 0.2475 | 0.2315 | 0.1658 | 0.1975 |
| headroom_op | lo_tail2_vds_v | LO buffer second tail: at least lo_tail2_vdsat_v | 0.3988 | 0.557 | 0.3774 | 0.9597 |
| headroom_op | lo_tail2_vdsat_v |  | 0.2476 | 0.2315 | 0.1658 | 0.1975 |
| headroom_op | sink_vds_v | driver sink: at least sink_vdsat_v | 0.1723 | 0.2719 | 0.4696 | 0.7662 |
| headroom_op | sink_vdsat_v |  | 0.1417 | 0.1357 | 0.07413 | 0.1109 |
| headroom_op | ifout_v |  | 0.174 | 0.2733 | 0.4701 | 0.7648 |
| headroom_op | core_vds_v | bias core ratioed NMOS: at least core_vdsat_v | 0.5883 | 0.7619 | 0.6199 | 1.282 |
| headroom_op | core_vdsat_v |  | 0.2993 | 0.279 | 0.1524 | 0.2139 |
| headroom_op | mirror_vsd_v | bias core PMOS mirror: at least mirror_vdsat_v | 0.4131 | 0.4895 | 0.6233 | 1.013 |
| headroom_op | mirror_vdsat_v |  | 0.3038 | 0.3226 | 0.1652 | 0.2554 |
| headroom_op | vbn_leg_vsd_v | VBN leg PMOS mirror: at least vbn_leg_vdsat_v | 0.939 | 0.9772 | 0.9068 | 1.378 |
| headroom_op | vbn_leg_vdsat_v |  | 0.3038 | 0.3226 | 0.1651 | 0.2554 |
| headroom_op | vbp_sink_vds_v | VBP sink: at least vbp_sink_vdsat_v | 0.7681 | 0.9275 | 0.6995 | 1.394 |
| headroom_op | vbp_sink_vdsat_v |  | 0.1963 | 0.1891 | 0.09793 | 0.1507 |
| headroom_op | vbr_leg_vsd_v | VBR leg PMOS mirror: at least vbr_leg_vdsat_v | 0.7997 | 0.8506 | 0.7665 | 1.258 |
| headroom_op | vbr_leg_vdsat_v |  | 0.3509 | 0.3689 | 0.2503 | 0.3117 |
| chain | gain_db | at least -6 dB (conv_gain) | -4.896 | -2.051 | -0.5666 | 0.7876 |
| chain | idd_ma | at most 4 mA (supply_current, which binds at tt only) | 4.314 (over, not binding) | 4.111 (over, not binding) | 3.337 | 2.681 |
| chain | probe_dbv |  | -39.62 | -39.97 | -42.81 | -42.17 |
| chain | if_dbv |  | -44.52 | -42.02 | -43.38 | -41.38 |
