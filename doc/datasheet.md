# Substrate coupling monitor

The monitor is hard IP in SKY130 that senses the substrate at one of four
probe taps of the die. It takes the substrate potential at the selected tap
(PROBE0 to PROBE3) against its own
local ground (GNDL), mixes it with a 0 dBm LO that the tester applies 5 MHz
above the RF tone, and drives the 5 MHz IF off the die on IFOUT, where its
level is a linear measure of the substrate signal. A PMOS follower pair lifts the 0 V substrate node and the local
ground into a Gilbert cell restacked for a 1.8 V supply, a limiting CML buffer
switches the LO quad down from VDD, and an NMOS follower drives the pin. A
beta-multiplier bias with start-up and a V/R leg feeds every block. The whole
detector sits in one deep n-well (DNW) and runs from 1.62 to 1.98 V over -40
to 105 C.

## Pins

The pins are those of the top-level subcircuit `submon`. The signoff
testbenches reach them through the bench fixture, whose connections are
given in the notes.

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Also ties the DNW and the PMOS n-wells. Benches reach the supply through 0.5 ohm and 0.5 nH |
| GNDL | ground | 0 V | Local ground and the p-well inside the DNW. The reference follower's gate is AC coupled to it. Benches reach ground through 0.5 ohm and 0.5 nH |
| LOGND | ground | 0 V | Return of the LO termination only, so that the 6.3 mA peak LO current stays off GNDL. Benches reach ground through 0.5 ohm and 0.5 nH of their own |
| PROBE0 to PROBE3 | input | any DC within +-100 mV of GNDL | Substrate taps outside the DNW, high impedance and not terminated. The selected tap reaches the probe follower through its T-switch (about 120 ohm) and is AC coupled through 2.07 pF (corner 0.64 MHz at tt). Benches drive PROBE0 from 50 ohm and hold the others on the substrate fixture |
| SUB | substrate | 0 V | The substrate under the DNW, the outer side of its junction (about 2 pF to VDD). A node of the substrate fixture in benches |
| SER0 to SER3 | input | 0 V or VDD | Series gates of each tap's T-switch, high when the tap is selected |
| SH0 to SH3 | input | 0 V or VDD | Shunt gates of each tap's T-switch, high when the tap is deselected. SERn and SHn must never be high together |
| SERREF, SHREF | input | VDD, 0 V | Gates of the reference T-switch from GNDL to PREF, held on |
| LO | input | 0 dBm from 50 ohm | Terminated on die in 50 ohm of poly to LOGND (316 mV peak at the pin) and AC coupled by a MIM capacitor |
| IFOUT | output | DC level in the table below | Single-ended IF from an NMOS follower through 300 ohm of poly. Every locked row reads it |
| IFOUTN | output | as IFOUT | Complement of IFOUT from an identical follower on OUTN. Leave it open, load it like IFOUT, or tie it through 100 kohm or more (see Differential output) |

The IFOUT DC level with the LO running and the probe idle is printed by the
chain bench on the extracted core, in the whole run that the results table
below names. IFOUTN sits at the same level.

| Corner | tt | ss_cold | ff_hot | ff_hot at 1.62 V | ss_hot_lv_rlow |
|---|---|---|---|---|---|
| IFOUT DC (V) | 0.758 | 0.636 | 0.794 | 0.484 | 0.346 |

## Operating conditions

| Condition | Value | Notes |
|---|---|---|
| Supply (VDD) | 1.62 to 1.98 V, 1.80 V typical | |
| Temperature | -40 to 105 C, 27 C typical | |
| LO level | 0 dBm from 50 ohm | 316 mV peak at the LO pin |
| LO frequency | RF plus 5 MHz | 140 MHz and 1.005 GHz for the two test tones |
| RF band at the selected tap | 135 MHz to 1 GHz | Test tones at 135 MHz and 1.000 GHz |
| IF | 5 MHz | |
| IFOUT load | 10 pF in parallel with 100 kohm | |

The corners below are the sign-off corners. The fourth is our own, kept in
CI because the constant-gm current is highest there against the least room.

| Corner | Transistors | Resistors and capacitors | VDD | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.80 V | 27 C |
| ss_cold | ss | high | 1.62 V | -40 C |
| ff_hot | ff | low | 1.98 V | 105 C |
| ss_hot_lv_rlow | ss | low | 1.62 V | 105 C |

## Probe taps

The host reads one tap at a time. It selects tap n by driving SERn high and
SHn low while every other tap has SER low and SH high, and it holds SERREF
high and SHREF low. A change of tap must open the old series switches
before it closes the new one (break before make), because a tap whose SER
and SH are high together is shorted to GNDL through its own switch. After a
change the coupled follower gate and the IF settle as after a probe step
(recovery_ns of the loft_dc row, at most 624 ns). Until the control logic
is part of the IP the gate lines are pins, and every bench drives them from
the kit's sky130_fd_sc_hd__buf_2 cells on a supply of their own (DVDD and
DGND, each through 0.5 ohm and 0.5 nH), from fixed levels.

The taps are small p+ substrate contacts outside the DNW that the host
places where the substrate is to be read, for example beside an
aggressor, between two guard rings, inside a victim's ring and one beside
the monitor as a reference. They must not be tied to any supply or ground.
A deselected tap's IF at IFOUT, per volt at the tap, stays 71.7 dB or more
under the selected tap's at every corner (isolation row, a 1 GHz tone on
each deselected tap in turn, PROBE0 selected, whole run of the results
table). In the mux's block deck
(bench/blocks/probe_mux_ac.spice, schematic, tt, ss_cold and ff_hot) the
selected path has 118 to 137 ohm, loses under 0.01 dB at 1 GHz, adds 1.1 to
1.6 nV/rtHz at PSEL, and with a 50 ohm source its pole sits at 9.4 to
9.8 GHz, a little under the 10 GHz that the plan set. In that deck a
deselected tap lies 75.5 to 78.2 dB under the selected one at RFP - RFN
and 82.8 dB at PSEL at 1 GHz. The difference comes from the tap's current
in the p-well, which lifts GNDL through its bench connection and reaches
PREF but not PSEL.

The benches drive PROBE0 from 50 ohm and hold PROBE1 to PROBE3 and SUB on
a substrate fixture (bench/substrate.spice), a segment model after
*A Substrate Modeling Methodology* (section 4) of a 10 ohm-cm substrate
with two injection taps, two guard rings and their bond-wire returns. Its
block deck (bench/blocks/substrate_ac.spice, tt) puts 137 and 146 ohm
into the injection taps, and its tap-to-tap ratios move by 14 to 30 dB
between 135 MHz and 1 GHz, because the rings return through 1 nH. The
model has no path under the rings, so its couplings behind them are lower
bounds.

## Block diagram

![Block diagram](plots/block_diagram.png)

The diagram is drawn by `python3 doc/plots.py --only block_diagram`.

- **probe_mux** holds five identical T-switches inside the detector's DNW,
  with their p-well at GNDL. Four run from PROBE0 to PROBE3 onto PSEL, each
  two series nfet_01v8 (W=24 on the tap side, W=11 on the PSEL side, about
  120 ohm in all) with a W=2 shunt from their middle node to GNDL that is on
  while the tap is deselected. The fifth, held on, runs from GNDL onto PREF,
  so that both follower inputs see the same series resistance. The mux draws
  no current.
- **infollow** holds two identical PMOS source followers. The probe
  follower's gate is coupled to PSEL and the reference follower's to PREF,
  each through 2.07 pF of MIM, and both gates sit at GNDL through 120 kohm
  of poly, so the tap's DC level never reaches the mixer. Their outputs RFP
  and RFN carry the AC part of the selected tap's potential against GNDL as
  the mixer's
  differential input, and their common shift cancels.
- **mixer_core** is the restacked Gilbert cell: an lvt NMOS RF pair on a wide
  tail, PMOS bleed sources into the RF drains, the lvt LO quad, poly loads and
  MIM capacitors for the IF pole. OUTP carries the IF.
- **lo_buffer** terminates the LO in 50 ohm to LOGND and drives LOP and LON
  from a five-stage limiting CML buffer. Three stages of gain 3.5 and a
  fourth with a 0.34 V swing drive the output stage, which switches fully on
  its 470 ohm loads, so the quad edges are 111 to 147 ps at 140 MHz.
- **out_driver** holds two identical NMOS followers, one on OUTP with 300 ohm
  of poly to IFOUT and one on OUTN with 300 ohm to IFOUTN, so the core sees
  equal loads on both outputs.
- **bias** is a beta multiplier with start-up. It gives VBN and VBP, which
  carry the constant-gm current through RC filters, and VBR, a V/R current
  for the LO buffer tails.

## Restacking the followers and mixer for 1.8 V

The detector follows the scheme of *On-Die Monitoring of Substrate Coupling
for Mixed-Signal Circuit Isolation* (section 3, Detector prototype and
measurements). There a p-channel source follower ahead of a double-balanced
mixer shifts the substrate's nominal 0 V up to the mixer's input level, and
an n-channel follower drives the IF off the chip. At 1.62 V the follower
shift, the RF pair, its tail, the LO quad and the load drop must all fit in
one stack, so we restacked the cell as follows. The levels quoted in this
list come from the headroom_op runs named in the next section.

- The RF pair's gates sit on the follower outputs, 1.04 to 1.09 V above
  GNDL over the three corners. The followers are PMOS with their bodies at
  VDD in an n-well inside the DNW ring, so no well-to-substrate capacitance
  loads RFP or RFN. The price is body effect, which costs follower gain.
- The tail is wide (20 VBN units, W=400 L=1), so its Vdsat stays at 0.06 to
  0.13 V and little room is spent between GNDL and the RF pair's source.
- The LO quad is switched down from VDD. The LO buffer's output stage
  switches fully on its loads, so the LO crossing sits 0.23 to 0.25 V under VDD, and the quad's
  sources settle one quad Vgs below it, above the RF pair's gate less its
  threshold.
- PMOS bleed sources feed 25% of the RF current into the RF drains, and the
  loads are 3 kohm of poly, so the load drop is only 0.41 V at tt. More bleed
  would cut the quad pairs off before the RF pair compresses.
- The output is taken single-ended from OUTP through an NMOS follower, which
  shifts the IF down to 0.64 to 0.79 V at the three corners (table under
  Pins), clear of the driver sink's Vdsat.

### Headroom stack at ss_cold

The gate levels bind at ss_cold (1.62 V, -40 C), where the supply is lowest
and every threshold highest. The table follows it from the substrate at 0 V up to VDD, with the
LO held at its crossing, where the RF drain has the least room. The figures
are printed by the block deck headroom_op on the schematic netlists, from
`make block DECK=headroom_op CORNER=ss_cold` on commit 853f057. Vdsat is the
model's figure for each device. The levels of XP and OUTP and every margin
are arithmetic on the printed figures.

| Node or device | Voltage at ss_cold (V) | Vdsat (V) | Margin against Vdsat (V) |
|---|---|---|---|
| PROBE, the substrate | 0 | | |
| Probe follower, Vsg (the follower shift, RFP above GNDL) | 1.059 | | |
| Mixer tail, Vds (TAIL above GNDL) | 0.242 | 0.063 | 0.179 |
| RF pair, Vgs (RFP less TAIL) | 0.817 | | |
| RF pair, Vds (XP less TAIL) | 0.352 | 0.113 | 0.239 |
| XP, the RF drain (TAIL plus RF Vds) | 0.594 | | |
| LO crossing, LOP = LON | 1.388 | | |
| LO quad, Vgs at the crossing (LOP less XP) | 0.795 | | |
| LO quad, Vds at the crossing (OUTP less XP) | 0.740 | 0.070 | 0.670 |
| OUTP (XP plus quad Vds) | 1.334 | | |
| Load drop (VDD less OUTP) | 0.285 | | |
| Follower current source, Vsd (VDD less RFP) | 0.560 | 0.174 | 0.386 |

The tail, RF pair, quad and load add up to 1.619 V, VDD less the 1 mV that
GNDL's 0.5 ohm connection drops. On the follower side, the shift and the
current source's Vsd add up to the same 1.619 V. The model gives the RF pair
a threshold of 0.698 V, so its overdrive is 0.119 V, and the quad a
threshold of 0.762 V.

The same deck at the other two corners gives the figures below (schematic,
commit 853f057, `make block DECK=headroom_op CORNER=tt` and `CORNER=ff_hot`).

| Figure (V) | ss_cold | tt | ff_hot |
|---|---|---|---|
| Follower shift | 1.059 | 1.040 | 1.092 |
| Follower threshold | 0.788 | 0.594 | 0.366 |
| Tail Vds / Vdsat | 0.242 / 0.063 | 0.234 / 0.091 | 0.254 / 0.134 |
| RF pair Vgs / threshold | 0.817 / 0.698 | 0.806 / 0.615 | 0.838 / 0.528 |
| RF pair Vds / Vdsat | 0.352 / 0.113 | 0.584 / 0.162 | 0.771 / 0.239 |
| LO crossing | 1.388 | 1.567 | 1.736 |
| Quad Vgs / threshold | 0.795 / 0.762 | 0.749 / 0.661 | 0.711 / 0.534 |
| Quad Vds / Vdsat | 0.740 / 0.070 | 0.567 / 0.106 | 0.316 / 0.163 |
| Load drop | 0.285 | 0.413 | 0.636 |
| Follower source Vsd / Vdsat | 0.560 / 0.174 | 0.758 / 0.271 | 0.886 / 0.416 |
| IFOUT | 0.634 | 0.763 | 0.808 |

The follower shift barely moves over the corners, although the follower's
threshold moves by 0.42 V. The constant-gm current falls to 0.64 times its tt
value at ss_cold and rises to 1.69 times at ff_hot (Iref 12.5, 19.6 and
33.2 uA in the same runs), and the follower's overdrive takes up the change.
The tail therefore keeps 0.12 V or more above its Vdsat at all three corners.
The stack is tightest at the top at ff_hot. There the quad has only 0.153 V
above its Vdsat at the crossing, and the load drop of 0.636 V exceeds the
quad threshold of 0.534 V, so the conducting quad device leaves saturation
at the LO crest. That case was accepted in the design review only where the
compression row still holds.

### Why a conventional Gilbert cell does not fit

In a conventional Gilbert cell driven straight from the substrate, the NMOS
RF pair's gates would sit at the substrate's 0 V, with the tail under the
pair and the quad and loads above it. The run above fixes what such a cell
needs under its gates at ss_cold (the RF pair's Vgs and the tail's Vdsat are
from the run, the rest is arithmetic on them):

- The RF pair needs 0.817 V of Vgs, so its sources would sit at -0.817 V.
- The tail needs at least its Vdsat of 0.063 V, so its own source, and the
  rail under it, would sit at -0.880 V or lower. The design review's tail rule
  (Vdsat plus 0.05 V) puts it at -0.930 V.
- The pair's p-well would have to follow that rail down, or its source
  junctions would be forward biased. The source then sits the tail's Vds
  above its body, as in the run, so the body effect and Vgs would be much the
  same.

Inside the DNW the lowest rail is GNDL at 0 V, which is also the level of the
substrate, and the IP has no negative supply. From a rail at -0.880 V up to
VDD the conventional stack would span 2.50 V at ss_cold, 0.88 V more than the
1.62 V supply (2.70 V against 1.80 V at tt, and 2.95 V against 1.98 V at
ff_hot). With its tail on GNDL instead, the pair's gates at 0 V would stand
0.88 V below the lowest level at which the pair conducts with its tail in
saturation.

The PMOS follower supplies this missing level. Its 1.059 V shift at ss_cold
sets the gates 0.179 V above the minimum of 0.880 V, and that excess
is the tail's margin in the stack table. Above the gates, the RF pair stays
saturated while XP is above its gate less its threshold (1.059 - 0.698 =
0.361 V). Because the quad is switched down from VDD, XP sits at the LO
crossing less the quad's Vgs (1.388 - 0.795 = 0.593 V), which leaves 0.232 V
over that bound. The quad and loads then take what is left up to VDD.

## Results by row and corner

Every row of the specification and the project's own rows are listed below
at each corner where they run. The extracted column comes from one whole
`signoff run signoff/submon.toml`, in which every chain bench includes the
whole top level with the follower pair and the mixer core simulated from
their extracted layouts (capacitance only) and the bias, the LO buffer and
the output driver from their schematics. The schematic column comes from
`make schematic_run` on commit 853f057, whose circuits are those of the
whole run, which runs every row with all five
blocks on their schematics and the estimated wire loads. The margin is the
extracted figure's distance inside its limit. The V/R loop bench simulates
the bias alone, so both of its columns are schematic. A row with samples
shows its statistic or its worst sample, as the row asks.

<!-- corner table: written by doc/results_table.py -->
From `signoff run signoff/submon.toml` on commit 29fda05, started 2026-12-24 02:37 UTC, verdict SIGNOFF PASS. Worst value at each corner over its runs (ramps, mismatch samples). Schematic column from `signoff run build/submon_schematic.toml --only spec` on commit 853f057, started 2026-12-24 01:11 UTC.

| Row | Limit | Corner | Extracted core | Schematic | Margin | Status |
|---|---|---|---|---|---|---|
| function_tt | ≥ -6 dB | tt | 0.6355 | 0.5763 | 6.64 | met |
| conv_gain | ≥ -6 dB | tt | 0.6355 | 0.5763 | 6.64 | met |
| conv_gain | ≥ -6 dB | ss_cold | -0.0387 | 0.0256 | 5.96 | met |
| conv_gain | ≥ -6 dB | ff_hot | 0.2571 | 0.197 | 6.26 | met |
| conv_gain | ≥ -6 dB | ss_hot_lv_rlow | -2.831 | -3.113 | 3.17 | met |
| ip1db | ≥ -22 dBV | tt | -15.28 | -15.23 | 6.72 | met |
| ip1db | ≥ -22 dBV | ss_cold | -18.07 | -17.93 | 3.93 | met |
| ip1db | ≥ -22 dBV | ff_hot | -15.86 | -15.63 | 6.14 | met |
| ip1db | ≥ -22 dBV | ss_hot_lv_rlow | -13.95 | -14.13 | 8.05 | met |
| gain_1ghz | ≥ -4 and ≤ 4 dB | tt | -2.438 | -1.282 | 1.56 | met |
| gain_1ghz | ≥ -4 and ≤ 4 dB | ss_cold | -2.772 | -1.456 | 1.23 | met |
| gain_1ghz | ≥ -4 and ≤ 4 dB | ff_hot | -2.396 | -1.347 | 1.6 | met |
| gain_1ghz | ≥ -4 and ≤ 4 dB | ss_hot_lv_rlow | -2.157 | -1.227 | 1.84 | met |
| lo_feedthrough | ≤ -40 dBV | tt | -107.8 | -109.8 | 67.8 | met |
| lo_feedthrough | ≤ -40 dBV | ss_cold | -109 | -110.5 | 69 | met |
| lo_feedthrough | ≤ -40 dBV | ff_hot | -105.7 | -108.8 | 65.7 | met |
| lo_feedthrough | ≤ -40 dBV | ss_hot_lv_rlow | -107.5 | -112.3 | 67.5 | met |
| lo_feedthrough_mismatch | ≤ -40 dBV | tt | -64.76 | -67.54 | 24.8 | met |
| lo_feedthrough_stretch | ≤ -50 dBV | tt | -107.8 | -109.8 | 57.8 | met (stretch) |
| lo_feedthrough_stretch | ≤ -50 dBV | ss_cold | -109 | -110.5 | 59 | met (stretch) |
| lo_feedthrough_stretch | ≤ -50 dBV | ff_hot | -105.7 | -108.8 | 55.7 | met (stretch) |
| lo_feedthrough_stretch | ≤ -50 dBV | ss_hot_lv_rlow | -107.5 | -112.3 | 57.5 | met (stretch) |
| linear_range | ≥ 60 dB | tt | 75.4 (model, on the extracted core) | 75.31 | 15.4 | met |
| linear_range | ≥ 60 dB | ss_cold | 73.36 (model, on the extracted core) | 73.42 | 13.4 | met |
| linear_range | ≥ 60 dB | ff_hot | 73 (model, on the extracted core) | 73.1 | 13 | met |
| linear_range | ≥ 60 dB | ss_hot_lv_rlow | 72.54 (model, on the extracted core) | 72.04 | 12.5 | met |
| linear_range_stretch | ≥ 70 dB | tt | 75.4 (model, on the extracted core) | 75.31 | 5.4 | met (stretch) |
| linear_range_stretch | ≥ 70 dB | ss_cold | 73.36 (model, on the extracted core) | 73.42 | 3.36 | met (stretch) |
| linear_range_stretch | ≥ 70 dB | ff_hot | 73 (model, on the extracted core) | 73.1 | 3 | met (stretch) |
| linear_range_stretch | ≥ 70 dB | ss_hot_lv_rlow | 72.54 (model, on the extracted core) | 72.04 | 2.54 | met (stretch) |
| model_agreement | ≤ 1 dB | tt | 0.0036 (model, on the extracted core) | 0.0047 | 0.996 | met |
| model_agreement | ≤ 1 dB | ss_cold | 0.0047 (model, on the extracted core) | 0.0104 | 0.995 | met |
| model_agreement | ≤ 1 dB | ff_hot | 0.0406 (model, on the extracted core) | 0.0152 | 0.959 | met |
| model_agreement | ≤ 1 dB | ss_hot_lv_rlow | 0.0408 (model, on the extracted core) | 0.0341 | 0.959 | met |
| supply_current | ≤ 4 mA | tt | 3.217 | 3.214 | 0.783 | met |
| bias_startup | ≥ 0.95 and ≤ 1.05  | tt | 1 | 1 | 0.05 | met |
| bias_startup | ≥ 0.95 and ≤ 1.05  | ss_cold | 1 | 1 | 0.05 | met |
| bias_startup | ≥ 0.95 and ≤ 1.05  | ff_hot | 1 | 1 | 0.05 | met |
| bias_startup | ≥ 0.95 and ≤ 1.05  | ss_hot_lv_rlow | 1 | 1 | 0.05 | met |
| p1db_small_signal | ≥ -0.2 and ≤ 0.2 dB | tt | -0.0064 | -0.0063 | 0.194 | met |
| p1db_small_signal | ≥ -0.2 and ≤ 0.2 dB | ss_cold | -0.0131 | -0.0124 | 0.187 | met |
| p1db_small_signal | ≥ -0.2 and ≤ 0.2 dB | ff_hot | -0.0079 | -0.0076 | 0.192 | met |
| p1db_small_signal | ≥ -0.2 and ≤ 0.2 dB | ss_hot_lv_rlow | -0.0081 | -0.0085 | 0.192 | met |
| isolation | ≥ 60 dB | tt | 73.79 | 75.14 | 13.8 | met |
| isolation | ≥ 60 dB | ss_cold | 71.72 | 73.24 | 11.7 | met |
| isolation | ≥ 60 dB | ff_hot | 77.28 | 78.49 | 17.3 | met |
| isolation | ≥ 60 dB | ss_hot_lv_rlow | 71.91 | 74.07 | 11.9 | met |
| loft_dc | ≤ -40 dBV | tt | -89 | -93 | 49 | met |
| loft_dc | ≤ -40 dBV | ss_cold | -85.85 | -89.06 | 45.9 | met |
| loft_dc | ≤ -40 dBV | ff_hot | -93.67 | -98.47 | 53.7 | met |
| loft_dc | ≤ -40 dBV | ss_hot_lv_rlow | -97.26 | -101.6 | 57.3 | met |
| loft_dc_stretch | ≤ -50 dBV | tt | -89 | -93 | 39 | met (stretch) |
| loft_dc_stretch | ≤ -50 dBV | ss_cold | -85.85 | -89.06 | 35.9 | met (stretch) |
| loft_dc_stretch | ≤ -50 dBV | ff_hot | -93.67 | -98.47 | 43.7 | met (stretch) |
| loft_dc_stretch | ≤ -50 dBV | ss_hot_lv_rlow | -97.26 | -101.6 | 47.3 | met (stretch) |
| lo_edge_140 | ≤ 200 ps | tt | 117.2 | 113.5 | 82.8 | met |
| lo_edge_140 | ≤ 200 ps | ss_cold | 111.5 | 108.1 | 88.5 | met |
| lo_edge_140 | ≤ 200 ps | ff_hot | 131.4 | 128.2 | 68.6 | met |
| lo_edge_140 | ≤ 200 ps | ss_hot_lv_rlow | 145.8 | 142.6 | 54.2 | met |
| lo_edge_1ghz | ≤ 200 ps | tt | 111.1 | 107.7 | 88.9 | met |
| lo_edge_1ghz | ≤ 200 ps | ss_cold | 109.3 | 106.2 | 90.7 | met |
| lo_edge_1ghz | ≤ 200 ps | ff_hot | 111.3 | 108 | 88.7 | met |
| lo_edge_1ghz | ≤ 200 ps | ss_hot_lv_rlow | 122.8 | 118.9 | 77.2 | met |
| bias_reference_running | ≥ 10 and ≤ 40 uA | tt | 19.63 | 19.63 | 9.63 | met |
| bias_reference_running | ≥ 10 and ≤ 40 uA | ss_cold | 12.54 | 12.54 | 2.54 | met |
| bias_reference_running | ≥ 10 and ≤ 40 uA | ff_hot | 33.24 | 33.24 | 6.76 | met |
| bias_reference_running | ≥ 10 and ≤ 40 uA | ss_hot_lv_rlow | 35.39 | 35.39 | 4.61 | met |
| bias_reference_running_hv | ≥ 10 and ≤ 40 uA | ss_hot_lv_rlow | 36.52 | 36.52 | 3.48 | met |
| vbr_loop_stability | ≥ 45 deg | tt | 67.41 (schematic) | 67.41 | 22.4 | met |
| vbr_loop_stability | ≥ 45 deg | ss_cold | 74.35 (schematic) | 74.35 | 29.3 | met |
| vbr_loop_stability | ≥ 45 deg | ff_hot | 58.75 (schematic) | 58.75 | 13.8 | met |
| vbr_loop_stability | ≥ 45 deg | ss_hot_lv_rlow | 60.15 (schematic) | 60.15 | 15.1 | met |
| ifout_offset_sigma | ≤ 40 mV | tt | 11.35 | 11.73 | 28.6 | met |
| mixer_offset_sigma | ≤ 8 mV | tt | 4.099 | 3.586 | 3.9 | met |
| supply_current_corners | ≤ 5 mA | tt | 3.217 | 3.214 | 1.78 | met |
| supply_current_corners | ≤ 5 mA | ss_cold | 2.508 | 2.516 | 2.49 | met |
| supply_current_corners | ≤ 5 mA | ff_hot | 4.518 | 4.499 | 0.482 | met |
| supply_current_corners | ≤ 5 mA | ss_hot_lv_rlow | 4.583 | 4.587 | 0.417 | met |
| conv_gain_ff_hot_lv | ≥ -6 dB | ff_hot | -0.8854 | -0.9613 | 5.11 | met |
| ripple_differential_gain | ≥ 30 dB | tt | 70.42 | 115 | 40.4 | met |
| ripple_differential_gain | ≥ 30 dB | ss_cold | 73.2 | 108.3 | 43.2 | met |
| ripple_differential_gain | ≥ 30 dB | ff_hot | 72.34 | 80.11 | 42.3 | met |
| ripple_differential_gain | ≥ 30 dB | ss_hot_lv_rlow | 78.51 | 89.9 | 48.5 | met |
| ripple_differential_gain_mismatch | ≥ 30 dB | tt | 47.65 | 46.39 | 17.6 | met |
| bias_startup_lo | ≥ 0.95 and ≤ 1.05  | tt | 1 | 1 | 0.0499 | met |
| bias_startup_lo | ≥ 0.95 and ≤ 1.05  | ss_cold | 1 | 1 | 0.0499 | met |
| bias_startup_lo | ≥ 0.95 and ≤ 1.05  | ff_hot | 1 | 1 | 0.0499 | met |
| bias_startup_lo | ≥ 0.95 and ≤ 1.05  | ss_hot_lv_rlow | 1 | 1 | 0.0498 | met |
| bias_reference_running_lo | ≥ 10 and ≤ 40 uA | tt | 19.63 | 19.63 | 9.63 | met |
| bias_reference_running_lo | ≥ 10 and ≤ 40 uA | ss_cold | 12.54 | 12.54 | 2.54 | met |
| bias_reference_running_lo | ≥ 10 and ≤ 40 uA | ff_hot | 33.24 | 33.24 | 6.76 | met |
| bias_reference_running_lo | ≥ 10 and ≤ 40 uA | ss_hot_lv_rlow | 35.39 | 35.39 | 4.61 | met |
<!-- end of corner table -->

The crossing runs in `doc/crossings.md` take each block's shortest bench and
the chain at the four crossings of the supply and temperature ranges with
the passives against the transistors. The chain takes the drawn cells from
their extraction, and the block decks take every block from its schematic.
The gain row holds at every crossing, and the worst chain gain is -2.83 dB
at ss_hot_lv_rlow, which is why that crossing is kept in CI as a fourth
corner. The reference current stays inside its band at 1.98 V at every
crossing (36.53 uA at worst). One headroom rule fails at ss_hot_lv_rlow and
stays open in signoff/pending: the RF pair keeps 0.050 V above its Vdsat at
the LO crossing against the plan's 0.1 V. IFOUT sits at 0.347 V there in
the headroom deck, 0.025 V above the sink's Vdsat plus the IF peak at P1dB,
and the follower current source keeps 0.042 V over its Vdsat (both also in
signoff/pending).

## Differential output and supply rejection

The mixer loads hang from VDD, so a ripple on VDD at the IF reaches IFOUT
nearly whole. OUTP and OUTN carry it alike, and IFOUTN, driven from OUTN by
a copy of IFOUT's follower, lets a tester read IFOUT - IFOUTN and reject it.
The ripple bench puts 10 mV at 5 MHz on the bench supply with the LO running
and the probe idle (whole run of the results table, extracted core).

| Corner | IFOUT alone (dB) | IFOUT - IFOUTN, 10 pF on both (dB) | IFOUT - IFOUTN, 10 pF against 11 pF (dB) |
|---|---|---|---|
| tt | -1.33 | -71.7 | -37.6 |
| ss_cold | -1.56 | -74.8 | -36.6 |
| ff_hot | -1.23 | -73.6 | -38.9 |
| ss_hot_lv_rlow | -2.45 | -81.0 | -40.1 |

These nominal figures show only the symmetry of the netlist. In a part the
residue is set by mismatch, mostly by the offsets of the RF pair and the
follower pair, which the quad turns into a difference at 5 MHz wherever the
LO edges move with the supply. Over the 10 fixed-seed mismatch samples of
the row ripple_differential_gain_mismatch at tt, IFOUT - IFOUTN rejects the
ripple 47.6 to 62.7 dB better than IFOUT alone (limit 30 dB). With a 10%
mismatch of the tester's load capacitance the nominal residue is 35 to
38 dB under IFOUT alone, and it grows in proportion to the load mismatch,
so a tester that needs the difference 40 dB under IFOUT alone must match
its two load capacitances to about 6%. IFOUT alone stays the
specification's output, and every locked row reads it.

IFOUTN must be left open, loaded like IFOUT, or tied through 100 kohm or
more. Tied to ground, its wide follower sources into the short and the IP
draws 5.33 mA at tt (4.11, 6.99 and 5.58 mA at ss_cold, ff_hot and
ss_hot_lv_rlow, ripple bench), 2.12 mA more than with IFOUTN loaded at tt
and over the 4 mA of the supply_current row.

## Power-up

The bias starts on every supply ramp of 10 ns, 10 us and 1 ms with the LO
idle (bias_startup), and on ramps of 10 ns and 10 us with the LO at 0 dBm
already running (bias_startup_lo, reference current within 0.1% of a running
copy at every corner). The running copies are themselves held to the 10 to
40 uA band (bias_reference_running and bias_reference_running_lo), so two
stuck copies cannot pass as equal. The LO may therefore be applied before,
with or after the supply.

## Gain and compression

![Gain against probe level](plots/p1db_gain.png)

The plot shows the conversion gain from PROBE to IFOUT at each level of the
p1db bench, with the input 1 dB compression point of each corner marked.
The first level is the chain bench's own run (-40 dBV for 600 ns). Every
later level is held for 41 RF periods and read over its last IF window,
104 ns after its step, once the IF has settled, and the IF is fitted
together with an offset and a slope, because the output DC drifts while
the bias lines recharge after a large step. The levels rise through
-36, -32, -26 and -22 dBV and then in 2 dB steps to -12 dBV. The small-signal
gain of the three lowest levels is within 0.014 dB of the chain's at every
corner (p1db_small_signal). A level held much longer compresses a little
later, because the recharge of the bias lines raises the gain at -16 dBV by
0.45 dB over 3.8 us (tt, schematic). The small-signal gain
falls by 3.5 dB from tt to ss_hot_lv_rlow, 1.4 dB of it in the follower pair
(model figures below). Compression comes from the mixer core and the
driver, and it depends on how stiffly the reference follower holds RFN
while RFP swings alone (doc/failures.md). At 1 GHz the gain is 2.2 to
2.8 dB below its 135 MHz value (gain_1ghz), and 0.9 to 1.3 dB of that comes
from the drawn wiring on RFP, RFN, XP and XN, as the schematic column shows.

![IF at IFOUT](plots/if_waveform.png)

The chain bench at tt puts -40 dBV at 135 MHz on PROBE with the LO at
140 MHz. The IF at IFOUT is a 5 MHz sine of about 15 mV peak on the
driver's DC level of 0.75 V, with small LO and RF residues on it.

## LO feedthrough

The LO at IFOUT is set by mismatch. A DC imbalance between the RF pair's
drain currents, from the offsets of the follower pair and the RF pair, is
commutated by the quad to the LO frequency and reaches IFOUT through the
output pole. The 10 fixed-seed samples of lo_feedthrough_mismatch in the
whole run give -64.8 dBV at worst and -69.4 dBV rms at tt. Over the 100
fixed-seed samples of `make mismatch` at tt on commit 853f057, whose
circuits are those of the whole run,
(doc/mismatch.md, extracted core) the feedthrough is -72.4 dBV on the mean
of the dB figures with a sigma of 8.8 dB and -67.6 dBV rms (416 uV), and
the worst sample is -57.95 dBV (seed 19), 18.0 dB under the -40 dBV
limit. The row's 10 samples are the record's first 10.

The nominal netlist, with no mismatch, gives -105.7 to -109.0 dBV over the
corners (lo_feedthrough in the table above), 40 dB or more below a typical
part, so it says little about a part. An AC run of the core at the LO
crossing puts the nominal quad imbalance another 9 to 14 dB lower.

The error model predicts both parts from block runs (model table below,
model bench of the same whole run). The nominal level comes mostly from the
LO buffer's input stage, whose 36 uA peak at 140 MHz in GNDL bounces the
local ground through the connection estimate, with the quad's own imbalance
added in phase. The spread comes from the offsets of the follower pair and
the RF pair in 20 fixed-seed mismatch samples of a DC deck, through the
pair's transconductance, the fundamental of the quad's steering and the
output transimpedance at the LO (78 ohm at tt, set by the IFOUT load). The
quad's own offsets act only at second order (under 0.01 dB at every corner
in the same run).
The model's nominal level is within 1.2 dB of the loft row at tt, ss_cold
and ff_hot and 3.5 dB above it at ss_hot_lv_rlow, where the quad term,
which may be high, adds most. At tt its rms over mismatch is -67.5 dBV and
its worst of 100 is -58.8 dBV. The record gives
-67.6 and -57.95 dBV, so the model lies within 0.9 dB of the transistors
there. Twenty samples fix the sigma only
to about 16%, or 1.4 dB. There is no mismatch record at the other corners,
so the model's spread there is not checked against the transistors.

![LO feedthrough over mismatch](plots/loft_mismatch.png)

The LO feedthrough 1.3 us after the probe steps by +100 mV or -100 mV from
GNDL is the loft_dc row, at most -85.9 dBV. A step of the tap's DC level
moves the coupled follower gate and with it the IFOUT DC level, which comes
back within 1 mV of its final level within 624 ns at every corner
(recovery_ns, printed by the loft_dc bench). A reading after a change of
tap or of the substrate's DC level must wait that long.

## Supply current and offset

The supply current with the LO running is the supply_current row at tt and
the project's supply_current_corners row at every corner. It is 3.22, 2.51,
4.52 and 4.58 mA at tt, ss_cold, ff_hot and ss_hot_lv_rlow, and the
constant-gm current sets its spread. The project's 5 mA bound leaves
0.42 mA at ss_hot_lv_rlow.

The output offset before trim is the sigma over 20 fixed-seed mismatch
samples at tt of the IFOUT DC level (ifout_offset_sigma) and of
OUTP - OUTN (mixer_offset_sigma), with the LO running and the probe idle.
Both bounds come from the room under IFOUT at each corner: its DC level,
less the driver sink's Vdsat (headroom_op, schematic) and the IF peak at
that corner's own P1dB.

| Corner | IFOUT (V) | Sink Vdsat (V) | IF peak at P1dB (V) | Room (V) |
|---|---|---|---|---|
| tt | 0.758 | 0.091 | 0.234 | 0.43 |
| ss_cold | 0.636 | 0.063 | 0.156 | 0.42 |
| ff_hot | 0.794 | 0.134 | 0.209 | 0.45 |
| ff_hot at 1.62 V | 0.484 | 0.133 | 0.182 | 0.17 |
| ss_hot_lv_rlow | 0.346 | 0.140 | 0.182 | 0.02 |

p1db does not run at ff_hot and 1.62 V, so that row takes the IF peak of
ss_hot_lv_rlow, the other corner at 1.62 V and the larger of the two low
supplies' known figures. The least room of the locked corners, 0.17 V at
ff_hot and 1.62 V, holds four sigma of 40 mV of IFOUT offset, and a tenth of
it holds four sigma of OUTP's half of an 8 mV mixer offset. The run gives
11.35 and 4.10 mV. At ss_hot_lv_rlow the room is under three sigma of the
measured IFOUT offset, which is listed in signoff/pending.

## Error and noise model

The model in `model/` is a chain of block equations whose parameters are
fitted at each corner to block runs on the same netlists as the chain,
extracted where drawn. The bench `python3 -m model.bench` runs them through
signoff (`make model CORNER=tt` runs one corner). It exits non-zero when a
run, a file or a fit fails.

- **Follower.** A one-pole fit from 10 to 500 MHz to the AC gain from PROBE0, through the probe mux, to
  RFP - RFN with the mixer core as load gives the gain at 135 MHz. A cubic fit to the DC
  transfer gives its own compression.
- **RF pair.** The transconductance is the slope at zero of the commutated
  current into OUTP at the two LO peaks, with OUTP and OUTN held at their
  rest level as the IF capacitors hold them at RF. An AC run gives its pole.
- **Switching.** The share of the RF current steered to OUTP against the LO
  voltage is fitted as tanh(u + c u^3). Driven by one period of the LO at the
  quad gates from the LO path run, its fundamental gives the switching gain,
  2/pi for an ideal square.
- **Load and IF pole.** The admittance that one output sees at 5 MHz is
  computed across the LO swing and averaged over the LO period. Half way
  through each LO edge both devices of a quad pair conduct and tie OUTP to
  OUTN, so at ff_hot the average is 10% above the held state's.
- **Driver.** A one-pole fit to IFOUT over OUTP gives the gain at 5 MHz.
- **Compression.** The probe is stepped up from 50 ohm through the real
  follower pair into the core and driver, from -36 dBV to -20 dBV and then
  by 3 dB to -11 dBV. As in the p1db bench, each level is held for 41 RF
  periods and read over its last IF window, with the IF fitted together
  with an offset and a slope. A soft clip
  v (1 + e v^2) / (1 + |v / V|^p)^(1/p), fitted to the gain against the RF
  amplitude at the pair gates out to 2 dB of compression, carries the
  compression of the core and driver, and e follows a gain that first
  rises with level. The run keeps the p1db bench's 20 ps time step, because
  a coarser step compresses early (at ff_hot and -18 dBV the gain fell 1.00,
  1.09, 1.33 and 1.80 dB at 10, 20, 50 and 100 ps). Where the RF at the
  gates would pass the largest step before the gain has moved 1 dB, the
  linear range stops there, which understates it. The bench prints
  top_at_last_step, which is 0 at every corner of the run below, and the
  run's own 1 dB point from probe to IFOUT.
- **LO feedthrough.** The nominal level adds, with their phases, the quad's
  imbalance from an AC run at the LO crossing and the bounce of GNDL and
  VDD, each the LO current of a whole-IP run on ideal connections times
  the bench's connection estimate (0.5 ohm and 0.5 nH) and times its AC
  transfer to IFOUT, averaged over the two LO states. The spread takes the
  RF pair's current imbalance dI from the follower and RF pair offsets of 20
  fixed-seed mismatch samples of a DC deck, and dI times the fundamental of
  the steering s(t) and the output transimpedance at 140 MHz gives its
  sigma at IFOUT. The rms over mismatch adds nominal and sigma in power,
  and the worst of 100 takes 2.70 sigma, the median largest of 100 normal
  draws. The whole-IP LO path run gives the reference figure loft_dbv.

The small-signal conversion gain is then

    G = A_f(135 MHz) * g_m * k_sw * |Z_out(5 MHz)| * A_d(5 MHz)

and the large-signal IF follows from the RF at the gates through the soft
clip. The model's gain is compared with a short whole-chain transient of its
own at the same corner and probe level (gain_error_db, at most 1 dB).

### Noise estimate

ngspice has no periodic noise analysis, so the output noise is an estimate
from .noise with the quad held. The noise deck holds the quad gates at the
two levels that the LO buffer drives, read from the LO path run at that
corner (VDD and about VDD - 0.47 V), each through a copy of the buffer's
second-stage load (470 ohm at tt), with the real followers, core, driver, bias and IFOUT load around them.
Three states are run: LOP high, LON high, and both gates at their mean. For
each device, with P_A, P_B and P_M its output noise power in 4.5 to 5.5 MHz
in those states:

- The part that passes the balanced quad, P_M, reaches the IF directly.
- The rest of the held-state mean, (P_A + P_B)/2 - P_M, is commutated by the
  quad. It arrives folded from the sidebands of the odd LO harmonics,

      P_fold = ((P_A + P_B)/2 - P_M) * sum over n odd of (2/(n pi))^2 * (r(n f_LO - f_IF) + r(n f_LO + f_IF))

  where r is the device's noise density squared at that frequency over its
  value at 5 MHz, both taken as current into OUTP. The reference is a 1 Gohm
  resistor on OUTP, whose white current sees the same OUTP impedance. The
  sum runs over n = 1, 3, 5 and 7, and the 5% of weight beyond is taken at
  the seventh harmonic's value. A white source has r = 1 and folds back
  exactly its held-state noise, because the weights add up to 1.
- Sources at or after the outputs (the loads, the driver and the IFOUT load)
  are not commutated and count at the held states' mean.

The check that the poly resistors and the bias-line filters make noise is
part of the bench, which stops if either adds nothing. The .noise runs use
the default sparse solver.

![Output noise estimate](plots/noise_estimate.png)

The plot shows the held-state mean and the estimate at IFOUT against
frequency at tt. Near 5 MHz the followers' flicker noise falls away at the
sidebands of the LO, so the followers fold back about half of their
held-state noise, while the RF pair and its bleeds fold back nearly all of
theirs. The tail's noise is common to both outputs, passes the quad
directly at 5 MHz, and reaches the single-ended output without mixing. It
is the largest contributor at every corner.

### Model figures by corner

The contributors are named by cell, device model, gate net and the two
channel nets, so the parallel fingers of one device count together. The
extracted core's devices keep their nets but not their schematic names
(mixer_core nfet_01v8 g=vbnf gndl/tail is the mixer's tail).

<!-- model table: written by doc/model_table.py -->
From `signoff run signoff/submon.toml` on commit 29fda05, started 2026-12-24 02:37 UTC; model bench, built on the extracted core.

| Figure | tt | ss_cold | ff_hot | ss_hot_lv_rlow |
|---|---|---|---|---|
| Follower gain at 135 MHz (dB) | -1.64 | -1.78 | -1.63 | -3.01 |
| Follower pole (MHz) | 1385 | 1227 | 1598 | 1498 |
| RF pair transconductance, commutated (mS) | 0.809 | 0.708 | 0.903 | 0.761 |
| Switching gain (2/pi = 0.637 ideal) | 0.6366 | 0.6366 | 0.6360 | 0.6340 |
| Output load over the LO period (kohm) | 3.000 | 3.316 | 2.518 | 2.542 |
| Output pole over the LO period (MHz) | 18.7 | 15.2 | 24.8 | 24.6 |
| Core gain, RF at the gates to OUTP (dB) | 3.47 | 3.04 | 3.03 | 1.59 |
| Driver gain at 5 MHz (dB) | -1.19 | -1.31 | -1.10 | -1.38 |
| Core and driver clip level, RF peak (V) | 0.210 | 0.149 | 0.224 | 0.308 |
| Model conversion gain (dB) | 0.639 | -0.043 | 0.298 | -2.791 |
| Transistor chain gain, own run (dB) | 0.635 | -0.039 | 0.257 | -2.831 |
| Gain error (dB), limit 1 | 0.004 | 0.005 | 0.041 | 0.041 |
| Model input 1 dB compression (dBV) | -15.21 | -18.19 | -16.17 | -14.27 |
| Transistor input 1 dB compression, p1db row (dBV) | -15.28 | -18.07 | -15.86 | -13.95 |
| Model less transistor compression (dB) | +0.07 | -0.11 | -0.31 | -0.32 |
| Stepped run's own 1 dB point, probe to IFOUT (dBV) | -15.36 | -18.43 | -16.34 | -14.34 |
| Output noise in 4.5 to 5.5 MHz, estimate (uV rms) | 31.8 | 26.3 | 36.0 | 33.1 |
| Output noise, mean of the held states (uV rms) | 33.9 | 27.5 | 39.2 | 34.1 |
| of which folded from the LO harmonics (uV rms) | 20.0 | 17.0 | 21.2 | 17.5 |
| of which at 5 MHz directly (uV rms) | 24.6 | 20.1 | 29.1 | 28.1 |
| Input-referred density at PROBE (nV/rtHz) | 29.5 | 26.5 | 34.8 | 45.6 |
| Linear range, bottom (dBV) | -90.60 | -91.55 | -89.17 | -86.81 |
| Linear range, top (dBV) | -15.21 | -18.19 | -16.17 | -14.27 |
| Linear range (dB), limit 60, stretch 70 | 75.40 | 73.36 | 73.00 | 72.54 |
| LO at IFOUT, whole-IP LO path run (dBV) | -107.2 | -107.9 | -105.3 | -103.7 |
| LO at IFOUT, quad at the crossing, AC run (dBV) | -118.0 | -120.9 | -114.3 | -113.5 |
| LO at IFOUT, LO currents in the GNDL and VDD wires (dBV) | -109.1 | -109.7 | -108.3 | -107.3 |
| Model nominal LO at IFOUT, both paths (dBV) | -106.6 | -107.8 | -104.9 | -104.0 |
| Transistor LO at IFOUT, loft row (dBV) | -107.81 | -109.02 | -105.73 | -107.54 |
| Model less transistor feedthrough (dB) | +1.19 | +1.19 | +0.80 | +3.54 |
| Follower pair offset, sigma of 20 samples (mV) | 4.96 | 5.44 | 4.42 | 4.37 |
| RF pair offset, sigma of 20 samples (mV) | 5.62 | 5.69 | 5.63 | 5.71 |
| RF pair current imbalance, sigma (uA) | 6.06 | 5.57 | 6.46 | 5.47 |
| Output transimpedance at the LO (ohm) | 77.6 | 60.0 | 102.1 | 99.7 |
| Model LO at IFOUT, rms over mismatch (dBV) | -67.5 | -70.4 | -64.5 | -66.2 |
| Model LO at IFOUT, worst of 100 samples (dBV) | -58.8 | -61.8 | -55.9 | -57.6 |

| Corner | Largest | Second | Third |
|---|---|---|---|
| tt | mixer_core nfet_01v8 g=vbnf gndl/tail (35.9%) | mixer_core nfet_01v8_lvt g=rfp tail/xp (7.2%) | mixer_core nfet_01v8_lvt g=rfn tail/xn (7.2%) |
| ss_cold | mixer_core nfet_01v8 g=vbnf gndl/tail (34.1%) | mixer_core nfet_01v8_lvt g=rfp tail/xp (7.9%) | mixer_core nfet_01v8_lvt g=rfn tail/xn (7.9%) |
| ff_hot | mixer_core nfet_01v8 g=vbnf gndl/tail (39.9%) | infollow pfet_01v8_lvt g=vbp rfp/vdd (6.2%) | infollow pfet_01v8_lvt g=vbp rfn/vdd (6.1%) |
| ss_hot_lv_rlow | mixer_core nfet_01v8 g=vbnf gndl/tail (41.1%) | mixer_core nfet_01v8_lvt g=rfp tail/xp (5.9%) | mixer_core nfet_01v8_lvt g=rfn tail/xn (5.9%) |
<!-- end of model table -->

The model's compression point sits within 0.5 dB of the p1db row's figure
at every corner (the difference is in the table). Before, the stepped run
drove the pair gates from ideal sources, and the model's point sat 1.1 dB
above the p1db row at ff_hot. The cause was the stiff RFN. In the chain the
reference follower holds RFN, and with RFP swinging alone the mixer's
filtered tail gate charges up and pulls OUTP down, so the core compresses
about 0.5 dB earlier at ff_hot (doc/failures.md). The stepped run now
drives the probe through the real follower pair. The linear range runs from the probe level whose IF equals
the output noise in 1 MHz up to the model's compression point, and the
model's gain stays within 1 dB across it. With the p1db row's point in its
place the range is 75.32, 73.48, 73.31 and 72.86 dB at tt, ss_cold, ff_hot
and ss_hot_lv_rlow, so the 70 dB stretch holds at every corner either way.

## Drawn cells

![Drawn cells](plots/drawn_cells.png)

The follower pair and the mixer core are drawn in Magic from the kit's
device generators (`make layout`), each in its own deep n-well with an
n-well ring to VDD and the p-well tapped to GNDL only. Both passed DRC,
LVS and extraction in `make signoff_run` of signoff/infollow.toml and
signoff/mixer_core.toml on commit 29fda05 in CI (SIGNOFF PASS for both), and
every chain bench simulates them from their extraction.

## Plots and tables

The plots are made by `make plots` from the whole run named in their titles
(doc/plots.py, with the noise estimate from the model bench's tt folder of
the same run). The tables between markers are written by
doc/results_table.py and doc/model_table.py from the same run.
