# Substrate coupling monitor

The monitor is hard IP in SKY130 for our optical-link transceiver chips. It
senses the substrate at a probe point against its own local ground and
down-converts it to a 5 MHz IF that a tester reads. A PMOS follower pair lifts
the 0 V substrate node and its local-ground reference into a restacked Gilbert
cell, whose LO quad is switched down from VDD by a limiting CML buffer. An
NMOS follower drives the IF off the die, and a beta-multiplier bias with a V/R
leg feeds every block. The whole detector sits in one deep n-well and runs
from 1.62 to 1.98 V over -40 to 105 C.

```
 PROBE --> [infollow: probe pSF] --RFP--+
                                        +--> [mixer_core] --OUTP--> [out_driver] --300 ohm--> IFOUT
 GNDL  --> [infollow: ref pSF]   --RFN--+         ^     \--OUTN--> capacitive dummy
                                                  |
 LO --> 50 ohm to LOGND --> MIM --> [lo_buffer] --LOP/LON

 [bias: beta multiplier, start-up, V/R leg] --> VBN, VBP, VBR to every block
```

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Also ties the DNW and the PMOS n-wells |
| GNDL | ground | 0 V | Local ground and the reference follower gate |
| LOGND | ground | 0 V | Return of the LO termination only |
| PROBE | input | 0 V DC | Substrate probe tap, high impedance |
| LO | input | 0 dBm from 50 ohm | Terminated in 50 ohm on die, AC coupled |
| IFOUT | output | 0.57 to 0.66 V DC at the signoff corners and 0.23 V at the worst crossing (headroom_op, schematic) | Single-ended IF into 10 pF in parallel with 100 kohm |

## Results

The table below comes from one whole `signoff run` of the monitor. Every chain
bench includes the whole top level, with the follower pair and the mixer core
simulated from their extracted layouts (capacitance only) and the bias, the LO
buffer and the output driver from their xschem schematics; the Netlist column
calls that the extracted core. The V/R loop bench simulates the bias alone,
from its schematic. The fourth corner, ss_hot_lv_rlow (ss transistors, low-R
passives, 105 C, 1.62 V), is the project's own crossing kept in CI. The model
rows come from the model bench, whose block runs use the same extracted
core. doc/datasheet.md sets the extracted and schematic figures side by side
and gives the model's figures and the noise estimate at each corner.

<!-- results table: written by doc/results_table.py -->
From `signoff run signoff/submon.toml` on commit 40c4df5, 2026-12-23 05:37 UTC. Worst value at each corner over its runs (ramps, mismatch samples).

| Row | Limit | Unit | tt | ss_cold | ff_hot | ss_hot_lv_rlow | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≥ -6 | dB | 0.556 |  |  |  | extracted core | met |
| conv_gain | ≥ -6 | dB | 0.556 | -0.4052 | -0.8108 | -3.55 | extracted core | met |
| ip1db | ≥ -22 | dBV | -14.95 | -18.69 | -18.39 | -15.25 | extracted core | met |
| gain_1ghz | ≥ -4 and ≤ 4 | dB | -2.294 | -2.874 | -2.13 | -1.949 | extracted core | met |
| lo_feedthrough | ≤ -40 | dBV | -85.03 | -91.79 | -77.72 | -81.79 | extracted core | met |
| lo_feedthrough_mismatch | ≤ -40 | dBV | -64.95 |  |  |  | extracted core | met |
| lo_feedthrough_stretch | ≤ -50 | dBV | -85.03 | -91.79 | -77.72 | -81.79 | extracted core | met (stretch) |
| linear_range | ≥ 60 | dB | 75.61 | 72.96 | 70.96 | 71.77 | extracted core | met |
| linear_range_stretch | ≥ 70 | dB | 75.61 | 72.96 | 70.96 | 71.77 | extracted core | met (stretch) |
| model_agreement | ≤ 1 | dB | 0.0235 | 0.0067 | 0.0716 | 0.0676 | extracted core | met |
| supply_current | ≤ 4 | mA | 2.78 |  |  |  | extracted core | met |
| bias_startup | ≥ 0.95 and ≤ 1.05 |  | 1 | 1 | 1 | 1 | extracted core | met |
| bias_reference_running | ≥ 10 and ≤ 40 | uA | 19.81 | 11.63 | 36.8 | 36.5 | extracted core | met |
| vbr_loop_stability | ≥ 45 | deg | 67.04 | 75.21 | 56.24 | 59.42 | schematic | met |
| ifout_offset_sigma | ≤ 40 | mV | 17.71 |  |  |  | extracted core | met |
| mixer_offset_sigma | ≤ 20 | mV | 3.942 |  |  |  | extracted core | met |
| supply_current_corners | ≤ 5 | mA | 2.78 | 2.087 | 4.15 | 3.987 | extracted core | met |
| conv_gain_ff_hot_lv | ≥ -6 | dB |  |  | -1.764 |  | extracted core | met |
<!-- end of results table -->

Outside CI, `make mismatch` ran the LO feedthrough bench on 100 fixed-seed
mismatch samples at tt with the extracted core (doc/mismatch.md, commit
6a8eab6). The worst sample gave -58.8 dBV (seed 72) against -40 dBV, and the
spread was 8.7 dB in sigma about a mean of -74.7 dBV. The crossing runs of
every block's shortest bench are recorded in doc/crossings.md (schematic).

Three faults are planted by signoff in a copy of the project
(tests/faults/), each a slip that a designer could make. The bias start-up
injector with its source on VBR must fail bias_startup. The LO buffer's
second-stage loads drawn ten times too wide (W=28.5 for W=2.85) must fail the
model's linear_range: the LO swing at the quad falls tenfold, and at ff_hot
the conversion gain drops by 34 dB while the output noise falls only from
35.6 to 28.0 uV, so the linear range falls to 46.9 dB (model bench with the
patch applied, extracted core).
The layout slip of the mixer core is caught by LVS in its own configuration.

Rows not met or not built stand in `signoff/pending`, which the test command
prints.

## Layout

The follower pair and the mixer core are drawn as Magic Tcl scripts
(`layout/infollow.tcl`, `layout/mixer_core.tcl`) that place the kit's devices
with Magic's own generators and wire them with boxes and vias. `make layout`
builds their GDS into build/layout. Each cell sits in its own deep n-well
with an n-well ring to VDD, its p-well is tapped to GNDL only, and nothing in
either cell taps the substrate outside, which is PROBE.

- **infollow** (42.8 um by 28.8 um). The current sources are two rows of four
  6-finger pieces, A B B A above B A A B, with a dummy finger at each row end.
  The probe and reference followers are four single-finger islands in
  A B B A between dummies. RFP and RFN leave on two metal3 straps of equal
  length.
- **mixer_core** (172 um by 118 um). The RF pair is drawn as single-finger
  halves in A B B A between dummies, and the LO quad as 16 single-finger
  quarters in common centroid, so that each LO line drives four quarters and
  XP and XN each take four sources. The XP, XN, OUTP and OUTN risers mirror
  about the cell's axis. The filter resistors are eight 25 um segments each,
  and the four MIM capacitors fill the right half.

| infollow | mixer_core |
|---|---|
| ![infollow layout](doc/infollow_layout.png) | ![mixer_core layout](doc/mixer_core_layout.png) |

The images are written by `$PYTHON_EXE layout/png.py CELL` from the built GDS.
Each cell is signed off alone by its own configuration of kind analog
(`signoff/infollow.toml`, `signoff/mixer_core.toml`): DRC with the kit's
KLayout deck and Magic's full rules, LVS, extraction, and one row on the block
alone at tt, ss_cold and ff_hot. A planted layout slip (one quad quarter's
gate strapped to LOP instead of LON, tests/faults/) must be caught by LVS.
The figures below are from `signoff run` of those configurations (extracted)
and `signoff sim ... --schematic` (schematic).

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| follower_gain, PROBE to RFP - RFN at 135 MHz (dB) | ≥ -2 | schematic | -1.52 | -1.66 | -1.48 |
| follower_gain | ≥ -2 | extracted | -1.53 | -1.68 | -1.49 |
| core_gain, RFP - RFN at 135 MHz to OUTP at 5 MHz (dB) | ≥ 1.5 | schematic | 3.19 | 3.16 | 2.37 |
| core_gain | ≥ 1.5 | extracted | 3.30 | 3.17 | 2.51 |

Extraction puts about 31 fF on each of RFP and RFN inside the follower cell
and about 20 fF on each of XP and XN inside the core. Together they take about
1 dB more off the 1 GHz gain than the schematic lost (gain_1ghz above, against
-1.2 to -1.5 dB on the schematic).

## Running it

`signoff` is a required tool: it is the project's sign-off, and only a run
whose last line is SIGNOFF PASS is signed off. ngspice, xschem and the sky130A
PDK under `$PDK_ROOT` are needed as well. Every ngspice run needs the kit's
`set ngbehavior=hsa`, which signoff and the block runner set; without it the
operating point moves by about 9%.

```
make sim        # netlists from xschem, then the chain bench at tt
make layout     # GDS of the drawn cells from their Magic scripts, into build/layout
make test       # own tests, then signoff run on every configuration, then the open items
make mismatch   # loft on 100 fixed-seed mismatch samples at tt, recorded in doc/mismatch.md
make crossings  # each block's shortest bench and the chain at the four crossings, recorded in doc/crossings.md
make crossing_chain CASE=ff_hot_lv  # the chain bench alone at one corner header, outside signoff
```

```
make model CORNER=ff_hot  # the error and noise model bench at one corner, on the extracted core
make schematic_run        # every row with all blocks on their schematics, for the datasheet
make plots RUN=build/signoff/submon/spec LABEL="whole run, commit abc1234"  # datasheet plots
```

After a full `signoff run`, `python3 doc/results_table.py` writes the table
above from `build/signoff/submon/spec/values.csv`, and
`python3 doc/results_table.py --datasheet build/signoff/submon_schematic/spec/values.csv`
and `python3 doc/model_table.py` write the datasheet's tables. The plots need
matplotlib and, for the drawn cells, KLayout's Python module under
`$PYTHON_EXE`. Block decks under `bench/blocks` run one at a time with
`make block DECK=bias_op CORNER=ss_cold`. The block deck noise_held runs the
held-state .noise on the schematic, and `NGVARS=bias_bypass` reruns it with
VBN and VBP bypassed.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics and symbols, one block a file, and the xschemrc |
| layout/ | Magic scripts of the drawn cells and the PNG script |
| spice/ | The top level `submon.spice` |
| bench/ | One ngspice deck per signoff bench, the bench fixture, the tone and loop-gain measurements, and block decks |
| model/ | The error and noise model: its equations, the noise estimate, the model bench and its block decks |
| signoff/ | The locked limits, the configuration and `pending` |
| tests/ | Own tests, with tests/faults/ for planted faults |
| doc/ | Datasheet with its plots and table generators, design review table, failure notes, changes to the plan |
