# Crossing runs

The signoff corners pair slow devices with cold and fast devices with hot. These runs take each block's shortest bench, and the chain bench for the whole function, once at the crossings that the specification's supply and temperature ranges allow, with the passives against the transistors. They run outside CI. The block decks run through the block runner and the chain bench through a wrapper in build/crossings that includes the corner header and the netlists. Every figure comes from the schematic netlists netlisted from xschem.

This file is written by doc/crossings_record.py from the run.

From `make crossings` on commit a198db1, 2026-12-22 22:49 UTC.

| Case | Transistors | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ss_hot_lv_rlow | ss | low | 1.62 | 105 |
| ff_hot_lv | ff | low | 1.62 | 105 |
| ss_cold_rlow | ss | low | 1.62 | -40 |
| ff_hot_rhigh | ff | high | 1.98 | 105 |

## Failing cases

Failing: ss_hot_lv_rlow, ff_hot_lv, ff_hot_rhigh. Every failure also stays marked in the table below.

| Case | Bench | Figure | Value | Needed | Rule | Status |
|---|---|---|---|---|---|---|
| ss_hot_lv_rlow | headroom_op | src_vsd_v | 0.4993 | at least 0.6777 | follower current source: at least src_vdsat_v | fails |
| ss_hot_lv_rlow | headroom_op | tail_vds_v | 0.2197 | at least 0.2984 | mixer tail: at least tail_vdsat_v + 0.05 V | fails |
| ss_hot_lv_rlow | headroom_op | mirror_vsd_v | 0.4829 | at least 0.5089 | bias core PMOS mirror: at least mirror_vdsat_v | fails |
| ff_hot_lv | headroom_op | src_vsd_v | 0.6317 | at least 0.7085 | follower current source: at least src_vdsat_v | fails |
| ff_hot_lv | headroom_op | tail_vds_v | 0.1877 | at least 0.2897 | mixer tail: at least tail_vdsat_v + 0.05 V | fails |
| ff_hot_rhigh | headroom_op | tail_vds_v | 0.1902 | at least 0.245 | mixer tail: at least tail_vdsat_v + 0.05 V | fails |

## Figures

A figure with a rule is judged by it. The others are recorded for comparison with the signoff corners.

| Bench | Figure | Rule | ss_hot_lv_rlow | ff_hot_lv | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| bias_op | iref_ua | 10 to 40 uA, the band of the bias_reference_running row | 31.54 | 29.93 | 19.76 | 18.1 |
| bias_op | idd_ua |  | 228.1 | 217.7 | 176.2 | 140.4 |
| bias_op | vbn |  | 0.7726 | 0.7325 | 0.7737 | 0.6779 |
| bias_op | vbp |  | 0.3836 | 0.5307 | 0.4531 | 1.044 |
| bias_op | vbr |  | 1.104 | 1.029 | 1.061 | 0.9364 |
| bias_op | ir_vbr_v |  | 0.4877 | 0.4671 | 0.4847 | 0.4438 |
| bias_op | istart_ua |  | 3.549e-17 | 1.056e-13 | 1.043e-23 | 4.327e-06 |
| infollow_ac | shift_v |  | 1.034 | 0.8954 | 1.131 | 0.9347 |
| infollow_ac | offset_mv |  | -0.1782 | -0.1927 | -0.1852 | -0.2052 |
| infollow_ac | idd_ma |  | 0.4573 | 0.469 | 0.459 | 0.4804 |
| infollow_ac | vsd_src_v | follower current source: at least vdsat_src_v | 0.5863 | 0.7246 | 0.4891 | 1.045 |
| infollow_ac | vdsat_src_v |  | 0.5634 | 0.6038 | 0.4012 | 0.6037 |
| infollow_ac | gain_ref |  | -2.178 | -1.713 | -1.87 | -1.371 |
| infollow_ac | gain_db |  | -2.212 | -1.744 | -1.895 | -1.397 |
| infollow_ac | gain_1g_db |  | -3.363 | -2.857 | -2.596 | -2.429 |
| infollow_ac | f3db_hz |  | 1.838e+09 | 1.877e+09 | 2.431e+09 | 1.962e+09 |
| infollow_ac | f3db_ghz |  | 1.838 | 1.877 | 2.431 | 1.962 |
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
| out_driver_ac | ifout_dc_v |  | 0.5538 | 0.6121 | 0.5145 | 0.9375 |
| out_driver_ac | idd_ma |  | 0.403 | 0.4028 | 0.3993 | 0.4133 |
| out_driver_ac | vdsat_sink_v |  | 0.2049 | 0.2017 | 0.1327 | 0.2017 |
| out_driver_ac | swing_ok_v | sink Vds (IFOUT) less its Vdsat: at least 0 | 0.3489 | 0.4104 | 0.3819 | 0.7359 |
| out_driver_ac | gain_ref |  | -1.237 | -1.159 | -1.193 | -1.048 |
| out_driver_ac | gain_db |  | -1.347 | -1.265 | -1.273 | -1.188 |
| out_driver_ac | gain_140m_db |  | -13.62 | -13.45 | -12.45 | -14.75 |
| out_driver_ac | f3db_hz |  | 3.405e+07 | 3.445e+07 | 3.918e+07 | 2.909e+07 |
| out_driver_ac | f3db_mhz |  | 34.05 | 34.45 | 39.18 | 29.09 |
| out_driver_ac | cin_outp_ff |  | 23.98 | 25.04 | 24.19 | 24.09 |
| out_driver_ac | cin_outn_ff |  | 23.47 | 24.89 | 23.56 | 24.21 |
| headroom_op | iref_ua |  | 31.49 | 29.9 | 19.76 | 18.1 |
| headroom_op | idd_ma |  | 3.693 | 3.596 | 3.206 | 2.482 |
| headroom_op | follower_shift_v |  | 1.119 | 0.9865 | 1.124 | 0.9198 |
| headroom_op | src_vsd_v | follower current source: at least src_vdsat_v | 0.4993 **FAILS** | 0.6317 **FAILS** | 0.4947 | 1.059 |
| headroom_op | src_vdsat_v |  | 0.6777 | 0.7085 | 0.3952 | 0.5898 |
| headroom_op | tail_vds_v | mixer tail: at least tail_vdsat_v + 0.05 V | 0.2197 **FAILS** | 0.1877 **FAILS** | 0.2586 | 0.1902 **FAILS** |
| headroom_op | tail_vdsat_v |  | 0.2484 | 0.2397 | 0.1315 | 0.195 |
| headroom_op | rf_vds_v |  | 0.3907 | 0.5468 | 0.3127 | 0.9244 |
| headroom_op | rf_vdsat_v |  | 0.2525 | 0.2225 | 0.1341 | 0.185 |
| headroom_op | quad_vds_v |  | 0.4612 | 0.3895 | 0.6978 | 0.4251 |
| headroom_op | quad_vdsat_v |  | 0.1554 | 0.1484 | 0.08087 | 0.1338 |
| headroom_op | load_drop_v |  | 0.5465 | 0.4941 | 0.3493 | 0.439 |
| headroom_op | bleed_vsd_v | mixer bleed source: at least bleed_vdsat_v | 1.008 | 0.8836 | 1.047 | 0.8642 |
| headroom_op | bleed_vdsat_v |  | 0.6699 | 0.7033 | 0.3868 | 0.5841 |
| headroom_op | lo_tail1_vds_v | LO buffer first tail: at least lo_tail1_vdsat_v | 0.6266 | 0.7406 | 0.5583 | 1.117 |
| headroom_op | lo_tail1_vdsat_v |  | 0.434 | 0.4048 | 0.2959 | 0.3472 |
| headroom_op | lo_tail2_vds_v | LO buffer second tail: at least lo_tail2_vdsat_v | 0.4378 | 0.5832 | 0.3895 | 0.9721 |
| headroom_op | lo_tail2_vdsat_v |  | 0.4342 | 0.4048 | 0.2961 | 0.3472 |
| headroom_op | sink_vds_v | driver sink: at least sink_vdsat_v | 0.3059 | 0.4111 | 0.4725 | 0.8218 |
| headroom_op | sink_vdsat_v |  | 0.2484 | 0.2397 | 0.1315 | 0.195 |
| headroom_op | ifout_v |  | 0.307 | 0.4118 | 0.4729 | 0.8201 |
| headroom_op | core_vds_v | bias core ratioed NMOS: at least core_vdsat_v | 0.3515 | 0.5076 | 0.4397 | 1.045 |
| headroom_op | core_vdsat_v |  | 0.2829 | 0.2652 | 0.1517 | 0.2093 |
| headroom_op | mirror_vsd_v | bias core PMOS mirror: at least mirror_vdsat_v | 0.4829 **FAILS** | 0.5463 | 0.6288 | 1.033 |
| headroom_op | mirror_vdsat_v |  | 0.5089 | 0.5385 | 0.2956 | 0.4399 |
| headroom_op | vbn_leg_vsd_v | VBN leg PMOS mirror: at least vbn_leg_vdsat_v | 0.8458 | 0.8858 | 0.8448 | 1.301 |
| headroom_op | vbn_leg_vdsat_v |  | 0.5088 | 0.5384 | 0.2956 | 0.4399 |
| headroom_op | vbp_sink_vds_v | VBP sink: at least vbp_sink_vdsat_v | 0.3825 | 0.5296 | 0.4518 | 1.043 |
| headroom_op | vbp_sink_vdsat_v |  | 0.1832 | 0.1781 | 0.09653 | 0.1459 |
| headroom_op | vbr_leg_vsd_v | VBR leg PMOS mirror: at least vbr_leg_vdsat_v | 0.5146 | 0.5893 | 0.5576 | 1.042 |
| headroom_op | vbr_leg_vdsat_v |  | 0.3462 | 0.3658 | 0.25 | 0.3112 |
| chain | gain_db | at least -6 dB (conv_gain) | -3.868 | -2.004 | -0.557 | 0.5948 |
| chain | idd_ma | at most 4 mA (supply_current, which binds at tt only) | 3.738 | 3.613 | 3.243 | 2.488 |
| chain | probe_dbv |  | -39.64 | -39.99 | -42.81 | -42.18 |
| chain | if_dbv |  | -43.51 | -41.99 | -43.37 | -41.59 |
