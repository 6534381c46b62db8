# Reference current at 1.98 V, attempt 1: ratio 8 core with long mirror legs

The start-up bench's running copy of the whole IP gives the bias reference
current as VS over a copy of R1 (startup.ref_iref_ua). The row
bias_reference_running_hv holds it to 10 to 40 uA at ss transistors, low-R
passives, 105 C with the supply at 1.98 V, where the constant-gm current is
highest of every corner and crossing.

## Before

`signoff sim signoff/submon.toml startup --corner tt,ss_cold,ff_hot,ss_hot_lv_rlow -j 2`
on a copy of commit 5c7dc00 (schematic bias, 10 ns ramp):

| Corner | ref_iref_ua at the corner's supply (uA) | ref_iref_ua at 1.98 V (uA) |
|---|---|---|
| tt | 19.81 | 20.38 |
| ss_cold | 11.63 | 12.48 |
| ff_hot | 36.80 | 36.80 |
| ss_hot_lv_rlow | 36.53 | 40.92 |

The row missed by 0.92 uA. The bias_op block deck gave 36.62, 39.38 and
40.96 uA at 1.62, 1.80 and 1.98 V there, a change of 11.0%.

## Where the excess comes from

We ran the bias with the loads of bias_op in a scratch deck, one operating
point at each supply, at ss_hot_lv_rlow:

- At 1.62 V the mirror's output device M3 had 0.41 V against a Vdsat of
  0.30 V, and it carried 3.6% less than M4. At 1.98 V the two carried the
  same current within 0.3%.
- With M3 replaced by an ideal copy of M4's current, the core gave 40.23,
  40.79 and 41.19 uA at 1.62, 1.80 and 1.98 V. The rest of the rise comes
  from the drain of M2. With that drain also held at a fixed 0.9 V, the
  core gave 40.36 uA at every supply.

So the 36.6 uA at 1.62 V was the mirror pinching the current, not the level
of a core without supply sensitivity. A flat core at 19.8 uA at tt settles
near 40 uA at this corner. We checked this with the change that the supply
figures first suggest: with M1 to M4 and every leg on PG at L=4 (widths
doubled) and M1 widened to W=3.8 to bring tt back to 19.8 uA, the core moved
only 7.8% over the supply there but still gave 41.19 uA at 1.98 V.

The current has to spread less over the corners. With R1 kept (so that the
benches' copies of R1 still hold), the first mirror and M1 sized for
19.8 uA at tt, the scratch deck gave these figures for the ratio of M2 to
M1:

| Ratio | M1 | tt at 1.80 V | ss_cold at 1.62 V | ss_hot_lv_rlow at 1.98 V |
|---|---|---|---|---|
| 4 | W=2 L=2 | 19.82 | 11.63 | 40.96 |
| 6 | W=2.7 L=2 | 19.84 | 12.18 | 38.59 |
| 8 | W=3.21 L=2 | 19.79 | 12.51 | 36.70 |
| 12 | W=3.96 L=2 | 19.81 | 12.93 | 34.53 |

A higher ratio runs M2 nearer moderate inversion (gm/Id 15.5 at tt against
9.5), where the current follows temperature and the passives less steeply.
We took a ratio of 8. It leaves about 9% of margin at the top of the band, and
raises ss_cold by 8%, away from the bottom.

## Change

In xschem/bias.sch, with the reason beside each device:

| Device | Before | After |
|---|---|---|
| M1, core diode | nfet_01v8 W=2 L=2 | nfet_01v8 W=3.2 L=2 |
| M2, ratioed device | nfet_01v8 W=8 L=2 nf=4 | nfet_01v8 W=25.6 L=2 nf=8 |
| M3, M4, mirror | pfet_01v8_lvt W=32 L=2 nf=8 | pfet_01v8_lvt W=64 L=4 nf=16 |
| M20, VBN leg | pfet_01v8_lvt W=32 L=2 nf=8 | pfet_01v8_lvt W=64 L=4 nf=16 |
| M6, VBP sink leg | pfet_01v8_lvt W=16 L=2 nf=4 | pfet_01v8_lvt W=32 L=4 nf=8 |
| M10, V/R leg | pfet_01v8_lvt W=8 L=2 nf=2 | pfet_01v8_lvt W=16 L=4 nf=4 |
| M5, start-up injector | nfet_01v8_lvt W=0.42 L=1 | nfet_01v8 W=0.42 L=1 |

R1 is unchanged. The mirror and its copies keep their W/L and so their
Vdsat, and every leg on PG has the mirror's length so the copies still hold
their ratios. The lower NCORE of the new core let the lvt injector leak
0.25 uA into it at ff_hot_rhigh and 1.98 V, which lifted Iref 3% between
1.80 and 1.98 V there. The standard-Vt injector leaks 0.02 uA there
(bias_op istart_ua). bench/blocks/bias_op.spice now reads the injector's
current through the nfet_01v8 vector. The cell is drawn only as a schematic,
so no layout changed.

## After

The same startup command on the changed tree:

| Corner | ref_iref_ua at the corner's supply (uA) | ref_iref_ua at 1.98 V (uA) | iref_ratio, three ramps |
|---|---|---|---|
| tt | 19.63 | 19.90 | 1.000 |
| ss_cold | 12.55 | 12.99 | 1.000 |
| ff_hot | 33.24 | 33.24 | 1.000 |
| ss_hot_lv_rlow | 35.39 | 36.52 | 1.000 |

`make block DECK=bias_op CORNER=...` at the three corners and the four
crossings, Iref in uA:

| Corner | 1.62 V | 1.80 V | 1.98 V | Change |
|---|---|---|---|---|
| tt | 19.37 | 19.64 | 19.90 | 2.7% |
| ss_cold | 12.55 | 12.77 | 12.99 | 3.5% |
| ff_hot | 32.35 | 32.85 | 33.25 | 2.7% |
| ss_hot_lv_rlow | 35.41 | 36.05 | 36.53 | 3.1% |
| ff_hot_lv | 32.35 | 32.85 | 33.25 | 2.7% |
| ss_cold_rlow | 20.95 | 21.31 | 21.65 | 3.3% |
| ff_hot_rhigh | 17.99 | 18.21 | 18.45 | 2.6% |

The other rows that the bias touches, from `signoff sim` at tt, ss_cold,
ff_hot and ss_hot_lv_rlow (chain and p1db on the extracted core), before on
the copy of 5c7dc00 and after on the changed tree:

| Figure | tt | ss_cold | ff_hot | ss_hot_lv_rlow |
|---|---|---|---|---|
| vbr_loop pm_deg, before | 67.04 | 75.21 | 56.24 | 59.42 |
| vbr_loop pm_deg, after | 67.41 | 74.35 | 58.75 | 60.15 |
| chain gain_db, before | 0.718 | -0.355 | -0.091 | -3.123 |
| chain gain_db, after | 0.642 | -0.032 | 0.264 | -2.829 |
| chain idd_ma, before | 3.250 | 2.440 | 4.848 | 4.672 |
| chain idd_ma, after | 3.217 | 2.508 | 4.518 | 4.583 |
| startup_lo iref_ratio, after, worst of two ramps | 1.0001 | 1.0001 | 1.0001 | 1.0002 |
| startup_lo ref_iref_ua, after | 19.63 | 12.55 | 33.24 | 35.39 |
| p1db ip1db_dbv, before | not run | -18.38 | -18.45 | not run |
| p1db ip1db_dbv, after | -14.70 | -17.98 | -16.78 | -15.33 |

The chain at ff_hot and 1.62 V (conv_gain_ff_hot_lv) went from -1.148 to
-0.880 dB. The p1db small-signal check (gain0_error_db) read -0.006 to
-0.013 dB over the four corners.

On the changed tree alone, flat, loft and lo_edges at the same four corners
met their rows: gain_1ghz -2.91 dB at worst (ss_cold), lo_feedthrough
-104.9 dBV at worst and -64.8 dBV in the worst of the 40 mismatch samples
(ff_hot), and LO edges of 146 ps at 140 MHz and 123 ps at 1.005 GHz at worst
(ss_hot_lv_rlow). The ripple, offset, loft_dc and model benches were not
run.

The planted start-up fault still applies to the changed schematic. On a copy
with it applied, `signoff sim signoff/submon.toml startup --corner ss_cold`
gave iref_ratio 1.4e-6 to 1.5e-6 on all three ramps, so bias_startup misses
there as before.

## Verdict

Met: 36.52 uA at ss_hot_lv_rlow and 1.98 V, 3.48 uA inside the band. Iref at
tt moved from 19.81 to 19.63 uA and at ss_cold from 11.63 to 12.55 uA. The
ratio of 8 and the long legs were judged together, so the share of each in
the result was taken from the scratch deck only.
