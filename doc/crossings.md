# Crossing runs

The signoff corners pair slow devices with cold and fast devices with hot. These runs take each block's shortest bench, and the chain bench for the whole function, once at the crossings that the specification's supply and temperature ranges allow, with the passives against the transistors. They run outside CI. The block decks run through the block runner and the chain bench through a wrapper in build/crossings that includes the corner header and the netlists. Every figure comes from the schematic netlists netlisted from xschem.

This file is written by doc/crossings_record.py from the run.

From `make crossings` on commit df2893b, 2026-12-23 00:22 UTC.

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
| lo_buffer_tran | idd_ma_140 |  | 1.865 | 1.739 | 1.91 | 1.22 |
| lo_buffer_tran | lo_high_v_140 |  | 1.62 | 1.619 | 1.621 | 1.98 |
| lo_buffer_tran | lo_low_v_140 |  | 1.116 | 1.147 | 1.13 | 1.54 |
| lo_buffer_tran | swing_v_140 |  | 0.5042 | 0.4726 | 0.4905 | 0.4396 |
| lo_buffer_tran | trise_ps_140 |  | 765.1 | 820 | 549.4 | 621.3 |
| lo_buffer_tran | tfall_ps_140 |  | 710.5 | 780.5 | 489.2 | 558.5 |
| lo_buffer_tran | duty_140 |  | 0.4968 | 0.4968 | 0.4965 | 0.4978 |
| lo_buffer_tran | cross_frac_140 |  | 0.5225 | 0.5156 | 0.5278 | 0.519 |
| lo_buffer_tran | vin_pk_140 |  | 0.3059 | 0.3052 | 0.2855 | 0.349 |
| lo_buffer_tran | idd_ma_1005 |  | 1.875 | 1.748 | 1.923 | 1.232 |
| lo_buffer_tran | lo_high_v_1005 |  | 1.621 | 1.621 | 1.623 | 1.983 |
| lo_buffer_tran | lo_low_v_1005 |  | 1.085 | 1.125 | 1.087 | 1.51 |
| lo_buffer_tran | swing_v_1005 |  | 0.5369 | 0.4952 | 0.5362 | 0.4729 |
| lo_buffer_tran | trise_ps_1005 |  | 176.9 | 176.3 | 157.7 | 169 |
| lo_buffer_tran | tfall_ps_1005 |  | 126.1 | 129.5 | 90.83 | 116 |
| lo_buffer_tran | duty_1005 |  | 0.5027 | 0.502 | 0.5031 | 0.5063 |
| lo_buffer_tran | cross_frac_1005 |  | 0.5929 | 0.5595 | 0.6134 | 0.5993 |
| lo_buffer_tran | vin_pk_1005 |  | 0.3058 | 0.3051 | 0.2855 | 0.3489 |
| out_driver_ac | ifout_dc_v |  | 0.1708 | 0.256 | 0.4573 | 0.7299 |
| out_driver_ac | idd_ma |  | 0.3401 | 0.3323 | 0.2022 | 0.2103 |
| out_driver_ac | vdsat_sink_v |  | 0.1417 | 0.1358 | 0.07413 | 0.1109 |
| out_driver_ac | swing_ok_v | sink Vds (IFOUT) less its Vdsat: at least 0 | 0.02912 | 0.1203 | 0.3832 | 0.619 |
| out_driver_ac | gain_ref |  | -2.016 | -1.415 | -1.27 | -1.139 |
| out_driver_ac | gain_db |  | -2.206 | -1.552 | -1.396 | -1.325 |
| out_driver_ac | gain_140m_db |  | -14.5 | -14.02 | -14.02 | -16.3 |
| out_driver_ac | f3db_hz |  | 3.375e+07 | 3.349e+07 | 3.294e+07 | 2.472e+07 |
| out_driver_ac | f3db_mhz |  | 33.75 | 33.49 | 32.94 | 24.72 |
| out_driver_ac | cin_outp_ff |  | 28.26 | 26.92 | 24.86 | 25.04 |
| out_driver_ac | cin_outn_ff |  | 24.19 | 25.41 | 23.71 | 24.34 |
| headroom_op | iref_ua |  | 36.59 | 33.91 | 20.25 | 19.22 |
| headroom_op | idd_ma |  | 3.966 | 3.773 | 3.115 | 2.472 |
| headroom_op | follower_shift_v |  | 1.193 | 1.049 | 1.131 | 0.9526 |
| headroom_op | src_vsd_v | follower current source: at least src_vdsat_v | 0.4247 | 0.5689 | 0.4877 | 1.026 |
| headroom_op | src_vdsat_v |  | 0.3961 | 0.4185 | 0.2143 | 0.3384 |
| headroom_op | tail_vds_v | mixer tail: at least tail_vdsat_v + 0.05 V | 0.2349 | 0.2034 | 0.2623 | 0.2049 |
| headroom_op | tail_vdsat_v |  | 0.1417 | 0.1357 | 0.07413 | 0.1109 |
| headroom_op | rf_vds_v |  | 0.3268 | 0.4854 | 0.3004 | 0.8915 |
| headroom_op | rf_vdsat_v |  | 0.2807 | 0.2448 | 0.1354 | 0.1942 |
| headroom_op | quad_vds_v |  | 0.3677 | 0.2887 | 0.705 | 0.3885 |
| headroom_op | quad_vdsat_v |  | 0.1684 | 0.1615 | 0.08092 | 0.1384 |
| headroom_op | load_drop_v |  | 0.6885 | 0.6405 | 0.3507 | 0.4939 |
| headroom_op | bleed_vsd_v | mixer bleed source: at least bleed_vdsat_v | 1.056 | 0.9292 | 1.056 | 0.8823 |
| headroom_op | bleed_vdsat_v |  | 0.3957 | 0.4186 | 0.2139 | 0.3387 |
| headroom_op | lo_tail1_vds_v | LO buffer first tail: at least lo_tail1_vdsat_v | 0.6024 | 0.722 | 0.5486 | 1.107 |
| headroom_op | lo_tail1_vdsat_v |  | 0.2475 | 0.2315 | 0.1658 | 0.1975 |
| headroom_op | lo_tail2_vds_v | LO buffer second tail: at least lo_tail2_vdsat_v | 0.3989 | 0.5572 | 0.3775 | 0.9598 |
| headroom_op | lo_tail2_vdsat_v |  | 0.2476 | 0.2315 | 0.1658 | 0.1975 |
| headroom_op | sink_vds_v | driver sink: at least sink_vdsat_v | 0.2263 | 0.3253 | 0.5049 | 0.8114 |
| headroom_op | sink_vdsat_v |  | 0.1417 | 0.1357 | 0.07412 | 0.1109 |
| headroom_op | ifout_v |  | 0.2277 | 0.3263 | 0.5052 | 0.8098 |
| headroom_op | core_vds_v | bias core ratioed NMOS: at least core_vdsat_v | 0.5884 | 0.7621 | 0.62 | 1.282 |
| headroom_op | core_vdsat_v |  | 0.2993 | 0.279 | 0.1524 | 0.2139 |
| headroom_op | mirror_vsd_v | bias core PMOS mirror: at least mirror_vdsat_v | 0.4132 | 0.4897 | 0.6234 | 1.013 |
| headroom_op | mirror_vdsat_v |  | 0.3038 | 0.3226 | 0.1652 | 0.2554 |
| headroom_op | vbn_leg_vsd_v | VBN leg PMOS mirror: at least vbn_leg_vdsat_v | 0.9392 | 0.9774 | 0.9069 | 1.378 |
| headroom_op | vbn_leg_vdsat_v |  | 0.3038 | 0.3226 | 0.1651 | 0.2554 |
| headroom_op | vbp_sink_vds_v | VBP sink: at least vbp_sink_vdsat_v | 0.7683 | 0.9277 | 0.6996 | 1.394 |
| headroom_op | vbp_sink_vdsat_v |  | 0.1963 | 0.1891 | 0.09793 | 0.1507 |
| headroom_op | vbr_leg_vsd_v | VBR leg PMOS mirror: at least vbr_leg_vdsat_v | 0.7998 | 0.8508 | 0.7666 | 1.258 |
| headroom_op | vbr_leg_vdsat_v |  | 0.3509 | 0.3689 | 0.2503 | 0.3117 |
| chain | gain_db | at least -6 dB (conv_gain) | -3.971 | -1.856 | -0.5074 | 0.8026 |
| chain | idd_ma | at most 4 mA (supply_current, which binds at tt only) | 3.99 | 3.785 | 3.14 | 2.479 |
| chain | probe_dbv |  | -39.62 | -39.97 | -42.81 | -42.17 |
| chain | if_dbv |  | -43.59 | -41.83 | -43.32 | -41.37 |
