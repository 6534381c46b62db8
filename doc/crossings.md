# Crossing runs

The signoff corners pair slow devices with cold and fast devices with hot. These runs take each block's shortest bench, and the chain bench for the whole function, once at the crossings that the specification's supply and temperature ranges allow, with the passives against the transistors. They run outside CI. The block decks run through the block runner and the chain bench through a wrapper in build/crossings that includes the corner header and the netlists. The chain takes the follower pair and the mixer core from their extraction (capacitance only), as the signoff runs do, and the other blocks from xschem. The block decks read device parameters by schematic name, so they take every block from xschem. The follower deck adds the extracted wiring on RFP and RFN (35 fF each), and the operating-point decks need no wire loads.

This file is written by doc/crossings_record.py from the run.

From `make crossings` on commit c33eecc, 2026-12-24 00:12 UTC.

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
| ss_hot_lv_rlow | bias_op | iref_ua_1v98 | 40.96 | 10 to 40 | 10 to 40 uA at 1.98 V | fails |
| ss_hot_lv_rlow | headroom_op | rf_vds_v | 0.3218 | at least 0.3815 | RF pair at the LO crossing: at least rf_vdsat_v + 0.1 V | fails |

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
| bias_op | iref_ua_1v80 | 10 to 40 uA at 1.80 V | 39.38 | 35.71 | 20.99 | 18.69 |
| bias_op | iref_ua_1v98 | 10 to 40 uA at 1.98 V | 40.96 **FAILS** | 36.83 | 21.67 | 19.22 |
| bias_op | iref_supply_pct |  | 11 | 8.111 | 6.726 | 5.793 |
| infollow_ac | shift_v |  | 1.196 | 1.052 | 1.133 | 0.9541 |
| infollow_ac | offset_mv |  | -1.421e-11 | 3.708e-11 | -3.642e-11 | -7.105e-12 |
| infollow_ac | idd_ma |  | 1.072 | 1.06 | 0.643 | 0.6671 |
| infollow_ac | vsd_src_v | follower current source: at least vdsat_src_v | 0.4241 | 0.5684 | 0.4874 | 1.026 |
| infollow_ac | vdsat_src_v |  | 0.3963 | 0.4186 | 0.2143 | 0.3384 |
| infollow_ac | gain_ref |  | -3.2 | -2.112 | -1.84 | -1.513 |
| infollow_ac | gain_db |  | -3.2 | -2.116 | -1.839 | -1.551 |
| infollow_ac | gain_1g_db |  | -4.541 | -3.494 | -3.339 | -3.519 |
| infollow_ac | f3db_hz |  | 1.674e+09 | 1.643e+09 | 1.561e+09 | 1.311e+09 |
| infollow_ac | f3db_ghz |  | 1.674 | 1.643 | 1.561 | 1.311 |
| lo_buffer_tran | idd_ma_140 |  | 2.187 | 2.035 | 2.235 | 1.424 |
| lo_buffer_tran | lo_high_v_140 |  | 1.6 | 1.597 | 1.616 | 1.967 |
| lo_buffer_tran | lo_low_v_140 |  | 1.131 | 1.169 | 1.13 | 1.552 |
| lo_buffer_tran | swing_v_140 |  | 0.469 | 0.4282 | 0.4862 | 0.4141 |
| lo_buffer_tran | trise_ps_140 |  | 114.7 | 126.9 | 79.96 | 135.8 |
| lo_buffer_tran | tfall_ps_140 |  | 136.2 | 130.7 | 97.56 | 135.7 |
| lo_buffer_tran | edge_ps_140 |  | 136.2 | 130.7 | 97.56 | 138.3 |
| lo_buffer_tran | duty_140 |  | 0.5001 | 0.5001 | 0.5001 | 0.4985 |
| lo_buffer_tran | cross_frac_140 |  | 0.5482 | 0.5404 | 0.5575 | 0.549 |
| lo_buffer_tran | vin_pk_140 |  | 0.3055 | 0.3048 | 0.2851 | 0.3485 |
| lo_buffer_tran | idd_ma_1005 |  | 2.2 | 2.048 | 2.25 | 1.437 |
| lo_buffer_tran | lo_high_v_1005 |  | 1.6 | 1.597 | 1.616 | 1.967 |
| lo_buffer_tran | lo_low_v_1005 |  | 1.125 | 1.161 | 1.121 | 1.542 |
| lo_buffer_tran | swing_v_1005 |  | 0.4755 | 0.4358 | 0.4948 | 0.4247 |
| lo_buffer_tran | trise_ps_1005 |  | 87.84 | 91.52 | 70.95 | 117 |
| lo_buffer_tran | tfall_ps_1005 |  | 113.4 | 107.6 | 90.15 | 124.9 |
| lo_buffer_tran | edge_ps_1005 |  | 113.9 | 107.7 | 90.76 | 124.9 |
| lo_buffer_tran | duty_1005 |  | 0.4999 | 0.4995 | 0.4984 | 0.5063 |
| lo_buffer_tran | cross_frac_1005 |  | 0.5344 | 0.5385 | 0.5464 | 0.5463 |
| lo_buffer_tran | vin_pk_1005 |  | 0.3053 | 0.3047 | 0.285 | 0.3485 |
| out_driver_ac | ifout_dc_v |  | 0.2637 | 0.3908 | 0.5143 | 0.8779 |
| out_driver_ac | idd_ma |  | 0.7114 | 0.682 | 0.4086 | 0.4288 |
| out_driver_ac | vdsat_sink_v |  | 0.1417 | 0.1358 | 0.07413 | 0.1109 |
| out_driver_ac | swing_ok_v | sink Vds (IFOUT) less its Vdsat: at least 0 | 0.122 | 0.2551 | 0.4401 | 0.767 |
| out_driver_ac | gain_ref |  | -1.386 | -1.18 | -1.203 | -1.035 |
| out_driver_ac | gain_db |  | -1.458 | -1.253 | -1.276 | -1.179 |
| out_driver_ac | gain_140m_db |  | -12.84 | -12.76 | -12.78 | -15.43 |
| out_driver_ac | f3db_hz |  | 3.878e+07 | 3.817e+07 | 3.818e+07 | 2.712e+07 |
| out_driver_ac | f3db_mhz |  | 38.78 | 38.17 | 38.18 | 27.12 |
| out_driver_ac | cin_outp_ff |  | 59.76 | 60.12 | 58.02 | 57.65 |
| out_driver_ac | cin_outn_ff |  | 59.76 | 60.12 | 58.02 | 57.65 |
| headroom_op | iref_ua |  | 36.58 | 33.91 | 20.25 | 19.22 |
| headroom_op | idd_ma |  | 4.658 | 4.418 | 3.651 | 2.895 |
| headroom_op | follower_shift_v |  | 1.195 | 1.051 | 1.132 | 0.9536 |
| headroom_op | src_vsd_v | follower current source: at least src_vdsat_v | 0.4231 | 0.5672 | 0.4862 | 1.025 |
| headroom_op | src_vdsat_v |  | 0.3961 | 0.4185 | 0.2143 | 0.3384 |
| headroom_op | tail_vds_v | mixer tail: at least tail_vdsat_v + 0.05 V | 0.2345 | 0.2038 | 0.2625 | 0.2053 |
| headroom_op | tail_vdsat_v |  | 0.1416 | 0.1357 | 0.07413 | 0.1109 |
| headroom_op | rf_vds_v | RF pair at the LO crossing: at least rf_vdsat_v + 0.1 V | 0.3218 **FAILS** | 0.4817 | 0.2954 | 0.8891 |
| headroom_op | rf_vdsat_v |  | 0.2815 | 0.2452 | 0.1358 | 0.1946 |
| headroom_op | quad_vds_v |  | 0.3732 | 0.2917 | 0.7096 | 0.3902 |
| headroom_op | quad_vdsat_v |  | 0.1685 | 0.1617 | 0.08107 | 0.1386 |
| headroom_op | load_drop_v | quad at the LO crest: load drop at most quad_vth_v less the IF peak (triode allowed where p1db holds) | 0.6882 (over, not binding) | 0.6406 (over, not binding) | 0.3506 | 0.4939 (over, not binding) |
| headroom_op | follower_vth_v |  | 0.4746 | 0.3032 | 0.775 | 0.39 |
| headroom_op | rf_vgs_v |  | 0.9601 | 0.8467 | 0.8694 | 0.7483 |
| headroom_op | rf_vth_v |  | 0.5772 | 0.5211 | 0.7011 | 0.5192 |
| headroom_op | lo_cross_v |  | 1.366 | 1.381 | 1.375 | 1.759 |
| headroom_op | quad_vgs_v |  | 0.8101 | 0.6959 | 0.8176 | 0.665 |
| headroom_op | quad_vth_v |  | 0.6231 | 0.5144 | 0.7598 | 0.5313 |
| headroom_op | bleed_vsd_v | mixer bleed source: at least bleed_vdsat_v | 1.061 | 0.9322 | 1.06 | 0.8841 |
| headroom_op | bleed_vdsat_v |  | 0.3956 | 0.4186 | 0.2139 | 0.3387 |
| headroom_op | lo_tail1_vds_v | LO buffer first tail: at least lo_tail1_vdsat_v | 0.5687 | 0.6925 | 0.5234 | 1.08 |
| headroom_op | lo_tail1_vdsat_v |  | 0.2475 | 0.2315 | 0.1657 | 0.1976 |
| headroom_op | lo_tail5_vds_v | LO buffer output tail: at least lo_tail5_vdsat_v | 0.5273 | 0.6758 | 0.5007 | 1.071 |
| headroom_op | lo_tail5_vdsat_v |  | 0.2476 | 0.2315 | 0.1658 | 0.1975 |
| headroom_op | sink_vds_v | driver sink: at least sink_vdsat_v | 0.3218 | 0.4614 | 0.562 | 0.9604 |
| headroom_op | sink_vdsat_v |  | 0.1416 | 0.1357 | 0.07412 | 0.1109 |
| headroom_op | ifout_v | IFOUT: at least sink_vdsat_v plus the IF peak at P1dB | 0.3233 | 0.4623 | 0.5625 | 0.9584 |
| headroom_op | ifoutn_v |  | 0.3233 | 0.4623 | 0.5625 | 0.9584 |
| headroom_op | core_vds_v | bias core ratioed NMOS: at least core_vdsat_v | 0.5882 | 0.7618 | 0.6197 | 1.282 |
| headroom_op | core_vdsat_v |  | 0.2992 | 0.279 | 0.1524 | 0.2139 |
| headroom_op | mirror_vsd_v | bias core PMOS mirror: at least mirror_vdsat_v | 0.4129 | 0.4894 | 0.6232 | 1.013 |
| headroom_op | mirror_vdsat_v |  | 0.3038 | 0.3226 | 0.1651 | 0.2554 |
| headroom_op | vbn_leg_vsd_v | VBN leg PMOS mirror: at least vbn_leg_vdsat_v | 0.9389 | 0.9771 | 0.9066 | 1.377 |
| headroom_op | vbn_leg_vdsat_v |  | 0.3038 | 0.3226 | 0.1651 | 0.2554 |
| headroom_op | vbp_sink_vds_v | VBP sink: at least vbp_sink_vdsat_v | 0.768 | 0.9274 | 0.6993 | 1.394 |
| headroom_op | vbp_sink_vdsat_v |  | 0.1963 | 0.189 | 0.09793 | 0.1507 |
| headroom_op | vbr_leg_vsd_v | VBR leg PMOS mirror: at least vbr_leg_vdsat_v | 0.7995 | 0.8505 | 0.7664 | 1.258 |
| headroom_op | vbr_leg_vdsat_v |  | 0.3509 | 0.3689 | 0.2503 | 0.3117 |
| chain | gain_db | at least -6 dB (conv_gain) | -3.123 | -1.152 | -0.3487 | 1.177 |
| chain | idd_ma | at most 4 mA (supply_current, which binds at tt only) | 4.671 (over, not binding) | 4.446 (over, not binding) | 3.662 | 2.913 |
| chain | probe_dbv |  | -40.01 | -40.01 | -40.01 | -40 |
| chain | if_dbv |  | -43.13 | -41.16 | -40.35 | -38.83 |
| chain | ifout_dc_v |  | 0.3227 | 0.4484 | 0.5642 | 0.9467 |
