# Crossing runs

The signoff corners pair slow devices with cold and fast devices with hot. These runs take each block's shortest bench, and the chain bench for the whole function, once at the crossings that the specification's supply and temperature ranges allow, with the passives against the transistors. They run outside CI. The block decks run through the block runner and the chain bench through a wrapper in build/crossings that includes the corner header and the netlists. The chain takes the follower pair and the mixer core from their extraction (capacitance only), as the signoff runs do, and the other blocks from xschem. The block decks read device parameters by schematic name, so they take every block from xschem. The follower deck adds the extracted wiring on RFP and RFN (35 fF each), and the operating-point decks need no wire loads.

This file is written by doc/crossings_record.py from the run.

From `make crossings` on commit 93cc41d with uncommitted changes, 2026-12-24 01:03 UTC.

| Case | Transistors | Passives | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ss_hot_lv_rlow | ss | low | 1.62 | 105 |
| ff_hot_lv | ff | low | 1.62 | 105 |
| ss_cold_rlow | ss | low | 1.62 | -40 |
| ff_hot_rhigh | ff | high | 1.98 | 105 |

## Failing cases

Failing: ss_hot_lv_rlow. Every failure also stays marked in the table below.

| Case | Bench | Figure | Value | Needed | Rule | Status |
|---|---|---|---|---|---|---|
| ss_hot_lv_rlow | headroom_op | rf_vds_v | 0.3268 | at least 0.3768 | RF pair at the LO crossing: at least rf_vdsat_v + 0.1 V | fails |

## Figures

A figure with a rule is judged by it. The others are recorded for comparison with the signoff corners.

| Bench | Figure | Rule | ss_hot_lv_rlow | ff_hot_lv | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| bias_op | iref_ua | 10 to 40 uA, the band of the bias_reference_running row | 35.41 | 32.35 | 20.95 | 18.45 |
| bias_op | idd_ua |  | 254.1 | 233.5 | 184.5 | 142.1 |
| bias_op | vbn |  | 0.6758 | 0.6362 | 0.7132 | 0.5967 |
| bias_op | vbp |  | 0.7779 | 0.9419 | 0.6967 | 1.406 |
| bias_op | vbr |  | 0.8172 | 0.7658 | 0.8523 | 0.7194 |
| bias_op | ir_vbr_v |  | 0.5207 | 0.4881 | 0.5021 | 0.4537 |
| bias_op | istart_ua |  | 3.514e-11 | 1.997e-08 | 1.558e-17 | 0.01845 |
| bias_op | iref_ua_1v62 |  | 35.41 | 32.35 | 20.95 | 17.99 |
| bias_op | iref_ua_1v80 | 10 to 40 uA at 1.80 V | 36.05 | 32.85 | 21.31 | 18.21 |
| bias_op | iref_ua_1v98 | 10 to 40 uA at 1.98 V | 36.53 | 33.25 | 21.65 | 18.45 |
| bias_op | iref_supply_pct |  | 3.123 | 2.729 | 3.265 | 2.558 |
| infollow_ac | shift_v |  | 1.187 | 1.035 | 1.138 | 0.9392 |
| infollow_ac | offset_mv |  | -3.952e-11 | 9.77e-12 | -4.53e-11 | 6.228e-11 |
| infollow_ac | idd_ma |  | 1.043 | 1.01 | 0.6614 | 0.6308 |
| infollow_ac | vsd_src_v | follower current source: at least vdsat_src_v | 0.4335 | 0.5846 | 0.4817 | 1.041 |
| infollow_ac | vdsat_src_v |  | 0.3902 | 0.409 | 0.2174 | 0.3298 |
| infollow_ac | gain_ref |  | -3.036 | -2.018 | -1.855 | -1.513 |
| infollow_ac | gain_db |  | -3.038 | -2.025 | -1.853 | -1.554 |
| infollow_ac | gain_1g_db |  | -4.44 | -3.482 | -3.32 | -3.614 |
| infollow_ac | f3db_hz |  | 1.629e+09 | 1.588e+09 | 1.583e+09 | 1.273e+09 |
| infollow_ac | f3db_ghz |  | 1.629 | 1.588 | 1.583 | 1.273 |
| lo_buffer_tran | idd_ma_140 |  | 2.173 | 2.012 | 2.245 | 1.409 |
| lo_buffer_tran | lo_high_v_140 |  | 1.6 | 1.597 | 1.616 | 1.966 |
| lo_buffer_tran | lo_low_v_140 |  | 1.135 | 1.174 | 1.128 | 1.557 |
| lo_buffer_tran | swing_v_140 |  | 0.4654 | 0.4224 | 0.4885 | 0.409 |
| lo_buffer_tran | trise_ps_140 |  | 115.2 | 127.9 | 79.7 | 136.7 |
| lo_buffer_tran | tfall_ps_140 |  | 136.5 | 131.5 | 97.48 | 136.4 |
| lo_buffer_tran | edge_ps_140 |  | 136.5 | 131.5 | 97.48 | 139.4 |
| lo_buffer_tran | duty_140 |  | 0.5001 | 0.5001 | 0.5001 | 0.4985 |
| lo_buffer_tran | cross_frac_140 |  | 0.5484 | 0.5402 | 0.5571 | 0.5489 |
| lo_buffer_tran | vin_pk_140 |  | 0.3055 | 0.3048 | 0.2851 | 0.3485 |
| lo_buffer_tran | idd_ma_1005 |  | 2.186 | 2.024 | 2.26 | 1.422 |
| lo_buffer_tran | lo_high_v_1005 |  | 1.6 | 1.597 | 1.616 | 1.967 |
| lo_buffer_tran | lo_low_v_1005 |  | 1.128 | 1.167 | 1.119 | 1.547 |
| lo_buffer_tran | swing_v_1005 |  | 0.4719 | 0.43 | 0.4972 | 0.4195 |
| lo_buffer_tran | trise_ps_1005 |  | 88.03 | 92 | 70.71 | 117.5 |
| lo_buffer_tran | tfall_ps_1005 |  | 113.5 | 107.8 | 90.18 | 125.3 |
| lo_buffer_tran | edge_ps_1005 |  | 113.9 | 107.8 | 90.79 | 125.3 |
| lo_buffer_tran | duty_1005 |  | 0.4999 | 0.4996 | 0.4984 | 0.5064 |
| lo_buffer_tran | cross_frac_1005 |  | 0.5343 | 0.5385 | 0.5461 | 0.5463 |
| lo_buffer_tran | vin_pk_1005 |  | 0.3053 | 0.3047 | 0.285 | 0.3485 |
| out_driver_ac | ifout_dc_v |  | 0.2883 | 0.4272 | 0.5026 | 0.9111 |
| out_driver_ac | idd_ma |  | 0.6893 | 0.6476 | 0.4206 | 0.4054 |
| out_driver_ac | vdsat_sink_v |  | 0.1396 | 0.1328 | 0.07501 | 0.1085 |
| out_driver_ac | swing_ok_v | sink Vds (IFOUT) less its Vdsat: at least 0 | 0.1487 | 0.2945 | 0.4276 | 0.8026 |
| out_driver_ac | gain_ref |  | -1.356 | -1.166 | -1.208 | -1.032 |
| out_driver_ac | gain_db |  | -1.429 | -1.242 | -1.28 | -1.182 |
| out_driver_ac | gain_140m_db |  | -12.89 | -12.89 | -12.7 | -15.61 |
| out_driver_ac | f3db_hz |  | 3.839e+07 | 3.751e+07 | 3.857e+07 | 2.654e+07 |
| out_driver_ac | f3db_mhz |  | 38.39 | 37.51 | 38.57 | 26.54 |
| out_driver_ac | cin_outp_ff |  | 59.42 | 59.88 | 58.08 | 57.61 |
| out_driver_ac | cin_outn_ff |  | 59.42 | 59.88 | 58.08 | 57.61 |
| headroom_op | iref_ua |  | 35.4 | 32.35 | 20.95 | 18.45 |
| headroom_op | idd_ma |  | 4.568 | 4.274 | 3.704 | 2.796 |
| headroom_op | follower_shift_v |  | 1.185 | 1.035 | 1.138 | 0.9387 |
| headroom_op | src_vsd_v | follower current source: at least src_vdsat_v | 0.4322 | 0.5833 | 0.4805 | 1.04 |
| headroom_op | src_vdsat_v |  | 0.3902 | 0.4089 | 0.2173 | 0.3298 |
| headroom_op | tail_vds_v | mixer tail: at least tail_vdsat_v + 0.05 V | 0.2353 | 0.2 | 0.2641 | 0.1997 |
| headroom_op | tail_vdsat_v |  | 0.1396 | 0.1328 | 0.07501 | 0.1085 |
| headroom_op | rf_vds_v | RF pair at the LO crossing: at least rf_vdsat_v + 0.1 V | 0.3268 **FAILS** | 0.496 | 0.2908 | 0.9037 |
| headroom_op | rf_vdsat_v |  | 0.2768 | 0.2396 | 0.1375 | 0.1897 |
| headroom_op | quad_vds_v |  | 0.3925 | 0.3181 | 0.701 | 0.4131 |
| headroom_op | quad_vdsat_v |  | 0.1662 | 0.1584 | 0.08193 | 0.136 |
| headroom_op | load_drop_v | quad at the LO crest: load drop at most quad_vth_v less the IF peak (triode allowed where p1db holds) | 0.6631 (over, not binding) | 0.6037 (over, not binding) | 0.3622 | 0.4621 (over, not binding) |
| headroom_op | follower_vth_v |  | 0.4765 | 0.3064 | 0.774 | 0.3926 |
| headroom_op | rf_vgs_v |  | 0.9502 | 0.8345 | 0.8736 | 0.739 |
| headroom_op | rf_vth_v |  | 0.5773 | 0.5203 | 0.7013 | 0.5182 |
| headroom_op | lo_cross_v |  | 1.368 | 1.384 | 1.374 | 1.762 |
| headroom_op | quad_vgs_v |  | 0.8059 | 0.6882 | 0.8195 | 0.6584 |
| headroom_op | quad_vth_v |  | 0.6229 | 0.5127 | 0.7599 | 0.5296 |
| headroom_op | bleed_vsd_v | mixer bleed source: at least bleed_vdsat_v | 1.056 | 0.9218 | 1.063 | 0.8752 |
| headroom_op | bleed_vdsat_v |  | 0.3897 | 0.4091 | 0.217 | 0.3301 |
| headroom_op | lo_tail1_vds_v | LO buffer first tail: at least lo_tail1_vdsat_v | 0.571 | 0.6963 | 0.522 | 1.083 |
| headroom_op | lo_tail1_vdsat_v |  | 0.2468 | 0.2304 | 0.1661 | 0.1967 |
| headroom_op | lo_tail5_vds_v | LO buffer output tail: at least lo_tail5_vdsat_v | 0.5294 | 0.6792 | 0.4994 | 1.074 |
| headroom_op | lo_tail5_vdsat_v |  | 0.2469 | 0.2303 | 0.1661 | 0.1966 |
| headroom_op | sink_vds_v | driver sink: at least sink_vdsat_v | 0.3453 | 0.4967 | 0.5508 | 0.9918 |
| headroom_op | sink_vdsat_v |  | 0.1396 | 0.1328 | 0.075 | 0.1085 |
| headroom_op | ifout_v | IFOUT: at least sink_vdsat_v plus the IF peak at P1dB | 0.3467 | 0.4975 | 0.5513 | 0.9897 |
| headroom_op | ifoutn_v |  | 0.3467 | 0.4975 | 0.5513 | 0.9897 |
| headroom_op | core_vds_v | bias core ratioed NMOS: at least core_vdsat_v | 0.5936 | 0.7721 | 0.602 | 1.287 |
| headroom_op | core_vdsat_v |  | 0.1757 | 0.1655 | 0.09153 | 0.1298 |
| headroom_op | mirror_vsd_v | bias core PMOS mirror: at least mirror_vdsat_v | 0.581 | 0.649 | 0.7045 | 1.133 |
| headroom_op | mirror_vdsat_v |  | 0.2964 | 0.3122 | 0.1664 | 0.2475 |
| headroom_op | vbn_leg_vsd_v | VBN leg PMOS mirror: at least vbn_leg_vdsat_v | 0.9419 | 0.9816 | 0.9049 | 1.382 |
| headroom_op | vbn_leg_vdsat_v |  | 0.2964 | 0.3122 | 0.1664 | 0.2475 |
| headroom_op | vbp_sink_vds_v | VBP sink: at least vbp_sink_vdsat_v | 0.7759 | 0.94 | 0.6951 | 1.405 |
| headroom_op | vbp_sink_vdsat_v |  | 0.1933 | 0.1845 | 0.09928 | 0.1469 |
| headroom_op | vbr_leg_vsd_v | VBR leg PMOS mirror: at least vbr_leg_vdsat_v | 0.8005 | 0.8521 | 0.7659 | 1.259 |
| headroom_op | vbr_leg_vdsat_v |  | 0.3498 | 0.3671 | 0.2508 | 0.3103 |
| chain | gain_db | at least -6 dB (conv_gain) | -2.831 | -0.8854 | -0.2542 | 0.9559 |
| chain | idd_ma | at most 4 mA (supply_current, which binds at tt only) | 4.583 (over, not binding) | 4.303 (over, not binding) | 3.716 | 2.814 |
| chain | probe_dbv |  | -40.01 | -40.01 | -40.01 | -40 |
| chain | if_dbv |  | -42.84 | -40.89 | -40.26 | -39.05 |
| chain | ifout_dc_v |  | 0.3459 | 0.4835 | 0.553 | 0.9784 |
