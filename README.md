# Substrate coupling monitor

The monitor is hard IP in SKY130 for our optical-link transceiver chips. It
senses the substrate at one of four probe taps against its own local ground
and down-converts it to a 5 MHz IF that a tester reads. A T-switch mux
selects the tap, and a PMOS follower pair, whose gates are AC coupled to the
selected tap and to the local ground, lifts the
substrate signal into a restacked Gilbert cell, whose LO quad is switched down
from VDD by a five-stage limiting CML buffer. Two matched NMOS followers drive
the IF and its complement off the die, and a beta-multiplier bias with a V/R
leg feeds every block. The whole detector sits in one deep n-well and runs
from 1.62 to 1.98 V over -40 to 105 C.

```
 PROBE0..3 --> [probe_mux: T-switches] --PSEL--> MIM, R to GNDL --> [infollow: probe pSF] --RFP--+
                                                                                                 +--> [mixer_core] --OUTP--> [out_driver] --300 ohm--> IFOUT
 GNDL      --> [probe_mux: T-switch on] --PREF--> MIM, R to GNDL --> [infollow: ref pSF]   --RFN--+         ^     \--OUTN--> [out_driver] --300 ohm--> IFOUTN
                                                  |
 LO --> 50 ohm to LOGND --> MIM --> [lo_buffer] --LOP/LON

 [bias: beta multiplier, start-up, V/R leg] --> VBN, VBP, VBR to every block
```

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Also ties the DNW and the PMOS n-wells |
| GNDL | ground | 0 V | Local ground; the reference follower's gate is AC coupled to it |
| LOGND | ground | 0 V | Return of the LO termination only |
| PROBE0 to PROBE3 | input | 0 V DC, AC coupled | Substrate taps outside the DNW. The selected tap reaches the probe follower through a T-switch; the follower gate is held at GNDL through 120 kohm, so the tap's DC level does not reach the mixer |
| SUB | substrate | 0 V DC | The substrate under the DNW junction; a node of the substrate fixture in every bench |
| SER0 to SER3, SH0 to SH3 | input | 0 V or VDD | Series gates (high selects the tap) and shunt gates (high grounds the T-switch's middle node) of each tap. One tap's SER and SH must never be high together |
| SERREF, SHREF | input | VDD and 0 V | Gates of the reference T-switch, held on so that PREF matches PSEL |
| LO | input | 0 dBm from 50 ohm | Terminated in 50 ohm on die, AC coupled |
| IFOUT | output | 0.64 to 0.79 V DC at tt, ss_cold and ff_hot, 0.48 V at ff_hot and 1.62 V, 0.35 V at ss_hot_lv_rlow (chain, extracted core, the run below) | Single-ended IF into 10 pF in parallel with 100 kohm; every locked row reads it |
| IFOUTN | output | as IFOUT | Complement of IFOUT from a matched driver on OUTN, for a reading of IFOUT - IFOUTN that rejects supply ripple. Leave it open, load it like IFOUT, or tie it through 100 kohm or more |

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
From `signoff run signoff/submon.toml` on commit 29fda05, started 2026-12-24 02:37 UTC, verdict SIGNOFF PASS. Worst value at each corner over its runs (ramps, mismatch samples).

| Row | Limit | Unit | tt | ss_cold | ff_hot | ss_hot_lv_rlow | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≥ -6 | dB | 0.6355 |  |  |  | extracted core | met |
| conv_gain | ≥ -6 | dB | 0.6355 | -0.0387 | 0.2571 | -2.831 | extracted core | met |
| ip1db | ≥ -22 | dBV | -15.28 | -18.07 | -15.86 | -13.95 | extracted core | met |
| gain_1ghz | ≥ -4 and ≤ 4 | dB | -2.438 | -2.772 | -2.396 | -2.157 | extracted core | met |
| lo_feedthrough | ≤ -40 | dBV | -107.8 | -109 | -105.7 | -107.5 | extracted core | met |
| lo_feedthrough_mismatch | ≤ -40 | dBV | -64.76 |  |  |  | extracted core | met |
| lo_feedthrough_stretch | ≤ -50 | dBV | -107.8 | -109 | -105.7 | -107.5 | extracted core | met (stretch) |
| linear_range | ≥ 60 | dB | 75.4 | 73.36 | 73 | 72.54 | model, on the extracted core | met |
| linear_range_stretch | ≥ 70 | dB | 75.4 | 73.36 | 73 | 72.54 | model, on the extracted core | met (stretch) |
| model_agreement | ≤ 1 | dB | 0.0036 | 0.0047 | 0.0406 | 0.0408 | model, on the extracted core | met |
| supply_current | ≤ 4 | mA | 3.217 |  |  |  | extracted core | met |
| bias_startup | ≥ 0.95 and ≤ 1.05 |  | 1 | 1 | 1 | 1 | extracted core | met |
| p1db_small_signal | ≥ -0.2 and ≤ 0.2 | dB | -0.0064 | -0.0131 | -0.0079 | -0.0081 | extracted core | met |
| isolation | ≥ 60 | dB | 73.79 | 71.72 | 77.28 | 71.91 | extracted core | met |
| loft_dc | ≤ -40 | dBV | -89 | -85.85 | -93.67 | -97.26 | extracted core | met |
| loft_dc_stretch | ≤ -50 | dBV | -89 | -85.85 | -93.67 | -97.26 | extracted core | met (stretch) |
| lo_edge_140 | ≤ 200 | ps | 117.2 | 111.5 | 131.4 | 145.8 | extracted core | met |
| lo_edge_1ghz | ≤ 200 | ps | 111.1 | 109.3 | 111.3 | 122.8 | extracted core | met |
| bias_reference_running | ≥ 10 and ≤ 40 | uA | 19.63 | 12.54 | 33.24 | 35.39 | extracted core | met |
| bias_reference_running_hv | ≥ 10 and ≤ 40 | uA |  |  |  | 36.52 | extracted core | met |
| vbr_loop_stability | ≥ 45 | deg | 67.41 | 74.35 | 58.75 | 60.15 | schematic | met |
| ifout_offset_sigma | ≤ 40 | mV | 11.35 |  |  |  | extracted core | met |
| mixer_offset_sigma | ≤ 8 | mV | 4.099 |  |  |  | extracted core | met |
| supply_current_corners | ≤ 5 | mA | 3.217 | 2.508 | 4.518 | 4.583 | extracted core | met |
| conv_gain_ff_hot_lv | ≥ -6 | dB |  |  | -0.8854 |  | extracted core | met |
| ripple_differential_gain | ≥ 30 | dB | 70.42 | 73.2 | 72.34 | 78.51 | extracted core | met |
| ripple_differential_gain_mismatch | ≥ 30 | dB | 47.65 |  |  |  | extracted core | met |
| bias_startup_lo | ≥ 0.95 and ≤ 1.05 |  | 1 | 1 | 1 | 1 | extracted core | met |
| bias_reference_running_lo | ≥ 10 and ≤ 40 | uA | 19.63 | 12.54 | 33.24 | 35.39 | extracted core | met |
<!-- end of results table -->

The benches reach VDD, GNDL and LOGND each through 0.5 ohm and 0.5 nH, and
every generator returns to the bench ground, so the supply and LO return
currents flow where they would on a board. IFOUTN carries the same load as
IFOUT in every bench.

Outside CI, `make mismatch` ran the LO feedthrough bench on 100 fixed-seed
mismatch samples at tt with the extracted core on commit 853f057, whose
circuits and benches are those of the run above (doc/mismatch.md). Every sample met the row. The worst gave -57.95 dBV
(seed 19) against -40 dBV, the rms over the samples is -67.6 dBV, and the
ten samples of lo_feedthrough_mismatch in the whole run are the record's
first ten. The crossing runs of every
block's shortest bench are recorded in doc/crossings.md.

Three faults of the monitor are planted by signoff in a copy of the project
(tests/faults/), each a slip that a designer could make, and the whole run
above caught all three. The bias start-up injector with its source on VBR
fails bias_startup a ratio of 1.4e-6 at ss_cold on the 10 ns ramp. The LO buffer's output-stage loads drawn
ten times too wide (W=28.5 for W=2.85) fail the model's linear_range,
because the LO swing at the quad falls tenfold 51.9 dB at ff_hot against 60 dB. The PSEL-side
series switch of PROBE0 gated by its shunt line fails conv_gain, because the
selected path is open -59.0 dB at ss_cold against -6 dB. The layout slip of the mixer core is
caught by LVS in its own configuration.

Rows not met or not built stand in `signoff/pending`, which the test command
prints.

## Layout

The follower pair and the mixer core are drawn as Magic Tcl scripts
(`layout/infollow.tcl`, `layout/mixer_core.tcl`) that place the kit's devices
with Magic's own generators and wire them with boxes and vias. `make layout`
builds their GDS into build/layout. Each cell sits in its own deep n-well
with an n-well ring to VDD, its p-well is tapped to GNDL only, and nothing in
either cell taps the substrate outside, which is the probe taps and SUB.

- **infollow** (75.8 um by 63.0 um). The current sources are two rows of four
  6-finger pieces, A B B A above B A A B, with a dummy finger at each row end.
  The probe and reference followers are four single-finger islands in
  A B B A between dummies. The two 2 pF coupling MIMs lie under the
  transistors, mirrored about the cell's axis with their bottom-plate
  contacts facing outward, and the two 120 kohm gate resistors (eight 15 um
  segments each) stand mirrored beside the transistors. Both gate nets rise
  on metal4 at equal distance from the axis. PSEL, PREF, RFP and RFN leave on
  metal3 at the bottom edge.
- **mixer_core** (172 um by 118 um). The RF pair is drawn as single-finger
  halves in A B B A between dummies, and the LO quad as 16 single-finger
  quarters in common centroid, four for each of M3 to M6, so that each LO
  line drives eight quarters and XP and XN each feed the sources of eight.
  The quad's tracks run XP, OUTP, OUTN and XN from the bottom, so that the
  two halves mirror about the row's axis, and the XP, XN, OUTP and OUTN
  risers mirror about the cell's axis. Both RF gate lines leave below the
  pair, and a GNDL line shields them from the LO lines. The filter resistors
  are eight 25 um segments each, and the four MIM capacitors fill the right
  half.

| infollow | mixer_core |
|---|---|
| ![infollow layout](doc/infollow_layout.png) | ![mixer_core layout](doc/mixer_core_layout.png) |

The images are written by `$PYTHON_EXE layout/png.py CELL` from the built GDS.
Each cell is signed off alone by its own configuration of kind analog
(`signoff/infollow.toml`, `signoff/mixer_core.toml`): DRC with the kit's
KLayout deck and Magic's full rules, LVS, extraction, and one row on the block
alone at tt, ss_cold and ff_hot. A planted layout slip (one quad quarter's
gate strapped to LOP instead of LON, tests/faults/) must be caught by LVS.
The figures below are from `signoff run` of those configurations in CI on
commit 29fda05 (extracted; SIGNOFF PASS for both, with DRC, LVS and the
planted slip caught) and from `signoff sim signoff/CELL.toml BENCH
--schematic` on commit 853f057, whose cells and benches are those of
29fda05 (schematic).

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| follower_gain, PSEL to RFP - RFN at 135 MHz (dB) | ≥ -2 | schematic | -1.57 | -1.71 | -1.54 |
| follower_gain | ≥ -2 | extracted | -1.62 | -1.77 | -1.59 |
| core_gain, RFP - RFN at 135 MHz to OUTP at 5 MHz (dB) | ≥ 1.5 | schematic | 3.17 | 3.14 | 2.33 |
| core_gain | ≥ 1.5 | extracted | 3.29 | 3.16 | 2.49 |

The core's bench drives the quad with the LO buffer's own edges (148, 141
and 165 ps ramps at tt, ss_cold and ff_hot, from the lo_edges bench) and
loads OUTP and OUTN each with an output driver. In the extraction each of
RFP and RFN carries about 35 fF inside the follower cell and each of XP
and XN about 19 fF inside the core. Every coupling from LOP or LON to RFP or
RFN is 0.033 fF or less, and XP-OUTP and XN-OUTN are 4.64 and 4.68 fF
(`signoff extract` of both cells on commit 6e96078).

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
make signoff_run CONFIG=signoff/submon.toml  # one whole signoff run, stamped with its commit for the tables
make mismatch   # loft on 100 fixed-seed mismatch samples at tt, recorded in doc/mismatch.md
make crossings  # each block's shortest bench and the chain at the four crossings, recorded in doc/crossings.md
make crossing_chain CASE=ff_hot_lv  # the chain bench alone at one corner header, outside signoff
```

```
make model CORNER=ff_hot  # the error and noise model bench at one corner, on the extracted core
make schematic_run        # every row with all blocks on their schematics, for the datasheet
make plots RUN=build/signoff/submon/spec  # datasheet plots, titled from the run's stamp
```

After a whole run from `make signoff_run` (or `make test`), which stamps
`build/signoff/submon.run` with the commit, the count of uncommitted changes
and the start, `python3 doc/results_table.py` writes the table above from
`build/signoff/submon/spec/values.csv` with the run's verdict, and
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
| bench/ | One ngspice deck per signoff bench, the bench fixture with its substrate network and mux line drivers, the tone and loop-gain measurements, and block decks |
| model/ | The error and noise model: its equations, the noise estimate, the model bench and its block decks |
| signoff/ | The locked limits, the configuration and `pending` |
| tests/ | Own tests, with tests/faults/ for planted faults |
| doc/ | Datasheet with its plots and table generators, design review table, failure notes, changes to the plan |
