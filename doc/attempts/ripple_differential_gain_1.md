# Supply ripple over mismatch, attempt 1: balanced LO input network

The ripple bench puts 10 mV at 5 MHz on the bench supply with the probe idle
and the LO at 0 dBm, and ripple.diff_gain_db is the rejection of
IFOUT - IFOUTN over that of IFOUT alone, matched 10 pF loads. The nominal
netlist reads about 70 dB because it is symmetric, so the row
ripple_differential_gain_mismatch judges the same figure on ten fixed-seed
mismatch samples at tt, with a minimum of 30 dB.

## Before

`signoff sim signoff/submon.toml ripple --corner tt --samples 10 -j 2` on
commit 0ce70ed (extracted core, bias, LO buffer and output driver from their
schematics), with the LO buffer as it stood:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| diff_gain_db (dB) | 34.78 | 29.34 | 38.35 | 37.92 | 33.87 | 46.62 | 39.97 | 44.96 | 36.57 | 42.20 |

The nominal run gave 69.81 dB and the worst sample 29.34 dB.

## Where the residue comes from

We offset one matched pair at a time by the kit's one-sigma mismatch of the
pair's difference in a copy of the nominal tt run (extracted core). The
transistor offsets are gate voltages from the kit's Vt matching constants
over the square root of the total W·L, and the resistor offsets are the body
and head terms of res_high_po added in quadrature. Each residue below is the
change of the 5 MHz phasor of IFOUT - IFOUTN against the nominal run, over
the ripple at IFOUT.

| Pair | One-sigma offset | Residue (%) | Share of variance (%) |
|---|---|---|---|
| Mixer RF pair M1/M2 | 5.46 mV | 1.067 | 49.6 |
| Follower pair M1/M2 (infollow) | 5.82 mV | 0.958 | 40.0 |
| Follower sources M3/M4 (infollow) | 1.57 mV | 0.402 | 7.1 |
| Mixer loads Rlp/Rln | 0.85 % | 0.224 | 2.2 |
| Bleed sources Mb1/Mb2 | 3.44 mV | 0.132 | 0.8 |
| Driver resistors R1/R2 | 0.88 % | 0.082 | 0.3 |
| Driver sinks M2/M4 | 0.34 mV | 0.030 | below 0.1 |
| LO buffer first stage, resistors and last stage | 5.8 to 7.0 mV, 1.5 % | 0.020 at most | below 0.1 |
| Quad M3/M4 and M5/M6 | 7.04 mV | 0.015 | below 0.1 |
| Driver followers M1/M3 | 1.82 mV | 0.008 | below 0.1 |

The sum in quadrature is 1.51 %, or 36.4 dB for a one-sigma part, which fits
the spread of the ten samples. The mixer IF capacitors were not run. The
kit gives the 36 um MIM a mismatch of 0.013 %, fifty times below that of the
loads, whose residue takes the same path.

The three leading pairs all set a DC offset at the RF pair input, and the
offset alone puts no 5 MHz ripple on XP - XN. The ripple shows up first on
OUTP - OUTN. With the RF pair offset, running the LO buffer alone from a
clean supply cut the residue from 1.07 % to 0.17 %. The LO buffer is the
multiplier. Its input is single ended. INP takes its DC from VCM through RB
(about 10 kohm) and is held to the LO pin through CC (0.52 pF, about 60
kohm at 5 MHz), while the reference gate of M1B sat on VCM itself. VCM follows
VDD through RCM, so INP carries only about 0.88 of the VCM ripple and the
first stage sees about 1 mV of differential ripple at 5 MHz. The limiter turns
that into a 5 MHz swing of the LO duty cycle (1.8 mV of LOP - LON at 5 MHz
for 10 mV on the supply), and the quad multiplies it by the DC imbalance of
the RF pair into a differential IF at 5 MHz.

## Change

The reference gate of the first stage (now INN) is fed from VCM through RBN,
a copy of RB (W=0.35 L=9.06), and held to LOGND by CCN, a copy of CC (MIM 16 by
16 um), with a 5 fF wire estimate. INN then takes the same share of the VCM
ripple as INP, and the first stage sees no supply-borne offset. The cell is
drawn only as a schematic (xschem/lo_buffer.sch), so no layout changed. RBN
carries no DC current, so the supply current does not change. With the
network balanced, the RF pair offset of one sigma gave a residue below 0.001 %
in the same scratch run, and the run read 70.5 dB like the nominal one.

## After

The same command on the same tree with the changed LO buffer:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| diff_gain_db (dB) | 51.76 | 53.89 | 53.19 | 45.50 | 50.08 | 55.36 | 56.41 | 46.59 | 57.38 | 70.63 |

The nominal run gave 70.50 dB and the worst sample 45.50 dB. With IFOUTN in
11 pF, diff_gain_loads_db is now 33.8 to 36.4 dB over the samples. It is
limited by the load mismatch and is printed for the datasheet only.

## Verdict

Met, with 15.5 dB of margin on the worst of the ten samples. At tt the
conversion gain (chain, 0.717 dB against 0.717 dB before), the supply current
(3.250 mA against 3.250 mA), gain_1ghz (-2.528 dB against -2.525 dB) and the
LO feedthrough (-107.1 dBV against -106.3 dBV) hardly moved, all on the
extracted core. The before figures of those three benches come from the same
decks with the previous LO buffer netlist swapped in. Of the pairs in the
table, only the RF pair was rerun on the changed buffer, so the shares of the
residue that is left were not measured.
