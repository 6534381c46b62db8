# Design failures

Each failure met while building and correcting the monitor, with its cause
and fix. Those under Layout were found on the drawn cells; all others were
found on the schematic in ngspice.

## Bias

- **Bias line units too narrow.** The first units were an nfet_01v8 of W=2 L=2
  and a pfet_01v8 of W=4 L=2. The NMOS unit runs at a Vov of 0.35 to 0.4 V, so
  the mixer tail mirrored from it had no room under the RF pair. The PMOS
  unit needs a Vsg of 1.56 V at tt and 1.62 V at ss_cold, so VBP sat at about
  1 mV at 1.62 V. Fix: a wide VBN unit (W=10 L=2 nf=2) fed by a mirror of the
  core, and an lvt VBP unit.
- **Core pair in triode.** With a pfet_01v8 mirror the drain of the ratioed NMOS
  sat at 0.25 V. Fix: an lvt mirror in the core, with VBP made apart by an
  NMOS sink.
- **VBP sink current short.** The sink lost 5 to 9% of Iref at L=2 with 0.14 V
  across it. Fix: L=4.
- **V/R follower loop out of room.** A V/R leg with an NMOS follower put its
  inner node at 1.62 V at tt. Fix: an OTA with a PMOS pass device and a Miller
  capacitor, which then needed its own stability bench.
- **V/R reference drift.** Referencing the V/R leg to VBN gave I times R of -7%
  and +17% over corners. Fix: a separate NMOS diode at Iref/4, where Vt drift
  and Vov drift cancel (0% and +6%).
- **Start-up parked.** An injector gated by PG acted as a follower against the
  mirror and parked the core at 0.5 V for 15 us at ss_cold, whatever its
  width. Fix: gate the injector from VBP, which follows VDD while the core is
  off.
- **Start-up stuck in the block deck.** The loads were fed from a supply that
  was already up while the bias ramped, which held VBP low. Fix: the loads
  ramp with the bias, as they do on the chip.

## Signal path

- **Mixer compressed early.** With an RF pair of W=16 L=0.25 the cell fell
  1 dB at 0.13 V differential, a probe P1dB near -19 dBV at tt, because the
  overdrive was small. Fix: W=8, which moves P1dB to -15 dBV at tt for 2 dB
  less gain.
- **Bleed devices netlisted inside out.** The PMOS symbols carry the source
  on top, and the bleed devices were first labelled with the drain there.
  Fix: relabelled, and every netlist is read after a change.
- **MIM dummy on OUTN off at ss_cold.** A MIM dummy follows the capacitor
  corner while the driver input does not (29.6 against 24.3 fF). Fix: an
  nfet_01v8_lvt dummy with drain and source at VDD, cut to 6 fingers.
- **Follower pole near 2 GHz.** At a 1.05 V shift the overdrive is about
  0.44 V, so gm plus gmb is 1.1 mS against 75 fF. No size within 0.5 mA
  reaches 5 GHz. The cost is about 1 dB at 1 GHz, budgeted against the 4 dB
  limit.
- **Slow LO edges at 1 GHz.** The first LO buffer (input pair W=8, 0.4 mA on
  1.27 kohm) rose in 171 ps at tt. Fix: a W=40 input pair and a smaller second
  stage on 0.96 mA and 470 ohm.

## Benches

- **Start-up ramp ignored.** A default `.param tramp` in the start-up deck came
  after the value set for the row, so every run used 1 ms. Fix: the deck has
  no default and takes tramp from the row only.
- **Compression bench out of convergence.** Stepping the probe to -5 dBV drove
  the follower source above VDD, and ngspice stopped with a time step too
  small. Fix: the sweep stops near -12 dBV at the probe, well past P1dB.
- **Compression reference biased.** The first window after settling had no
  amplitude step while later windows had one, so the small-signal gain was
  0.1 dB high. Fix: the probe steps every window from t = 0, and the
  measured windows all follow a step.
- **Loop broken inside the Miller loop.** Breaking the V/R loop at the pass
  device gates left the path through the Miller capacitor closed, and the
  measured loop showed a phase rise. Fix: break at the OTA feedback input.
- **Unit suffixes in ngspice control.** `set tag = 1g` became 1000000000 and
  140m became 0.14 in figure names. Fix: plain MHz numbers in the names.

## Corners and crossings

- **Follower sources out of saturation hot at 1.62 V.** The VBP unit ran at
  W/L 2 with an overdrive near 0.5 V, and the follower sources copied it. At
  ss, low-R passives, 105 C and 1.62 V they had 0.48 V against a Vdsat of
  0.70 V and the conversion gain fell to -4.3 dB. Fix: a VBP unit of W/L 8
  (W=8 L=1) and every copy rescaled.
- **Mixer tail in triode at ff_hot.** The VBN unit's overdrive of 0.31 V at
  ff_hot exceeded the 0.25 V that the follower shift leaves under the RF
  pair. Fix: a VBN unit of W/L 20 (W=20 L=1); the tail and driver sink follow.
- **Bias core mirror in triode hot at 1.62 V.** Iref moved 22 to 32% over
  supply there. Fix: a mirror four times wider (W=32 L=2). Iref then rose by
  16% at ss, low-R passives, 105 C, 1.62 V, where the triode mirror had
  pinched it, so the load drop there grew to 0.69 V and the chain gain is
  -4.9 dB at that crossing, against -6 dB.
- **LO buffer second tail in triode at the same crossing.** With the bias
  repaired the VBR unit (W=2 L=1) left the second tail 12 mV into triode.
  Fix: a VBR unit of W/L 8 (W=8 L=1) and the LO buffer tails rescaled.
- **Bias-line noise at the output.** Only the mixer core filtered VBN and VBP,
  so the follower sources and the driver sink passed the bias core's noise to
  IFOUT without mixing (68% of the output noise power at tt and 89% at
  ff_hot). Fix: 200 kohm and 5 pF filters on VBN and VBP at the bias outputs.

- **Driver sink at the edge of triode hot at 1.62 V.** With 20 VBN units the
  sink carried 0.73 mA at ss, low-R passives, 105 C, 1.62 V, and the driver's
  Vgs left IFOUT at 0.17 V, 0.03 V over the sink's Vdsat. With the follower
  sources also near their edge, the chain gain there was -4.9 dB. Fix: a sink
  of 10 units, which lifts IFOUT to 0.23 V and the gain to -4.0 dB.
- **Reference current over the band at 1.98 V hot.** At ss, low-R passives,
  105 C the core gave 36.6 uA at 1.62 V and 40.96 uA at 1.98 V. The figure at
  1.62 V was held down by the mirror, whose output device had only 0.11 V
  over its Vdsat there, while at 1.98 V the mirror was balanced and the
  drain of M2 sat 0.9 V above VS. With the mirror replaced by an ideal copy
  the core gave 40.2 uA at 1.62 V, so less supply sensitivity alone could
  not keep it under 40 uA with 19.8 uA at tt (a scratch core of ratio 4 with
  every core device at L=4 gave 41.2 uA at 1.98 V). Fix: a ratio of 8 with
  M1 W=3.2 L=2, which puts M2 near moderate inversion and narrows the spread
  over corners, and the mirror and every leg on PG at L=4 with twice the
  width. Iref is 36.5 uA there at 1.98 V and moves 2.6 to 3.5% over the
  supply at every corner and crossing (bias_op).
- **Start-up leak at the top of the supply.** With NCORE lower in the ratio-8
  core, the lvt injector kept 0.25 uA flowing into it at ff, high-R
  passives, 105 C, 1.98 V and lifted Iref 3% between 1.80 and 1.98 V. Fix: a
  standard-Vt injector of the same size, which leaks 0.02 uA there and
  still starts the core on every ramp at every corner.

## Benches of the corners work

- **Follower block deck behind the design.** infollow_ac fed its VBP unit from
  a fixed 20 uA and kept the first unit's size, so after the resizing it
  reported the follower sources in triode at every crossing. Fix: the deck
  takes VBP from the real bias.
- **Driver and LO buffer block decks behind the design.** out_driver_ac
  mirrored its sink from the first VBN unit at a fixed 20 uA (a ratio of 80
  instead of 20) and held OUTP at VDD - 0.3 V, and lo_buffer_tran fed VBR
  from a fixed 40 uA, so neither showed the crossings as they are. Fix: both
  take their line from the real bias, and out_driver_ac builds each mixer
  output from a copy of the core's load.
- **Ideal elements in the drawn cells' decks.** The follower deck loaded the
  RF pair with a controlled source as its tail, the core deck tied GNDL
  straight to ground, and the core deck still loaded OUTP with the driver's
  first 20-unit sink. Fix: a tail of 20 kit VBN units, the 0.5 ohm and
  0.5 nH GNDL connection of the other benches, and the 10-unit sink. The
  rows moved by 0.01 dB at most.
- **Noise total of ngspice unreadable.** The integrated output noise that
  .noise prints came out as nan, from the ps2dn junction under the IP. Fix:
  the held-state noise deck integrates the output spectrum itself
  (bench/noise.py) and checks that the contributions add up to it.
- **Start-up current read by the device's model.** bias_op read the
  injector's current through the lvt device's vector, so once the injector
  became a standard-Vt device istart_ua was no longer printed. Fix: the deck
  reads the nfet_01v8 vector.
- **Parallel signoff runs refused.** Two `signoff sim` runs of one bench at
  different corners share an output folder, and the second stops. Fix: give
  each run its own `--out`.

## Layout

These were met while drawing the follower pair, on the GDS from
`layout/infollow.tcl` and in `signoff extract` and `signoff run
signoff/infollow.toml`.

- **Source pieces six times too wide.** Magic's MOS generator takes `w` as the
  width of one finger, and the first script gave it the piece's total of 24 um.
  The device bounding box in the Magic log showed 25 um fingers before any
  check ran. Fix: `w 4` with `nf 6`, one VBP unit finger.
- **Metal2 notch at the output straps.** With the RF tracks cut to 0.3 um, the
  via pads stood out of the track, and a strap via landed 0.01 um from a drain
  via. Both DRC decks reported met2.2. Fix: the straps sit over the two centre
  gates, away from every drain strip.
- **Follower pole lowered by the drawn wiring.** Extraction puts about 31 fF on
  each of RFP and RFN, mostly drain strips against the VBP gates (7.7 fF) and
  metal over the VDD well (12 fF). In the block deck at tt the gain at 1 GHz
  falls from -2.52 dB on the schematic to -3.22 dB extracted, while the gain at
  135 MHz moves by 0.02 dB. Narrower tracks and straps took 2 fF off. The rest
  sits in the generator's device strips, so the loss is taken against the
  gain_1ghz row.

These were met while drawing the mixer core, on the GDS from
`layout/mixer_core.tcl` and in `signoff run signoff/mixer_core.toml`.

- **MIM capacitors drawn too small.** Magic's cap_mim_m3_1 generator cuts W
  and L to 30 um without a word, so the 50 um and 36 um capacitors came out
  short of the schematic. Fix: the script passes the generator's `wmax` and
  `lmax` so the drawn sizes match.
- **Gate contacts on alternate sides.** With short L and several fingers the
  generator puts gate contacts top and bottom in turn, which breaks a
  symmetric LO and RF gate route. Fix: the RF pair and the quad are placed
  as single-finger devices, RFP and LOP gated from the top, RFN and LON from
  the bottom.
- **Shared guard rings.** Where two generated devices' rings met, their metal
  broke contact and metal1 spacing (mcon.2). Fix: shared rings are left on
  local interconnect only.
- **Unused gate pads under minimum area.** The spare gate pads of the
  single-finger devices failed metal1 minimum area. Fix: the pads are
  padded out.
- **Via stack near a MIM edge.** A via stack sat closer than 1.34 um to a MIM
  plate edge (capm.11). Fix: the stack was moved.

## Error and noise model

These were met while building the model bench (`python3 -m model.bench`),
each in a run at the corner named, on the extracted core.

- **tanh fitted to the output transfer.** The first cut fitted
  slope times knee times tanh(vd / knee) to the commutated OUTP voltage at the
  LO peaks. The transfer is nearly linear up to a sharp clip, so the fit put
  the small-signal slope at 2.83 against the 2.46 of the data, and the model's
  gain sat 1.23 dB above the chain's at tt. Fix: the transconductance is the
  central slope of the commutated current, and the compression comes from a
  soft clip fitted on its own.
- **Output transfer with OUTP free.** A DC sweep lets OUTP follow the RF at DC,
  so at ff_hot the conducting quad left saturation and the transfer folded
  back past 0.38 V. The model then compressed 3.4 dB early. With OUTP held it
  compressed 8.8 dB late, because the swing at the outputs and the quad's
  slow switching at ff_hot are dynamic. Fix: the compression of the core and
  driver is fitted to a short stepped transient (nine IF periods, 3 dB steps),
  and the DC runs hold OUTP and OUTN at their rest level.
- **Load taken in one held state.** With the load and IF pole from the held
  state, the model's gain sat 0.79 dB above the chain at ff_hot. Half way
  through each LO edge both devices of a quad pair conduct and tie OUTP to
  OUTN, and at ff_hot the output admittance rises from 414 to 868 uS there.
  Fix: the output impedance is the inverse of the admittance averaged over the
  LO period (458 uS at ff_hot), which closed the gap to 0.01 dB.
- **Single-point noise runs.** A `noise ... lin 1 f f` run left the totals plot
  current after `setplot previous`, so the file held no spectra. Fix: one
  linear sweep in 5 MHz steps passes through every sideband of the first seven
  LO harmonics.
- **Noise of the driver folded.** The shape of a source's noise at OUTP means
  nothing for the driver and IFOUT load, which sit after OUTP, and their
  folded factors came out in the hundreds. Fix: sources at or after the
  outputs count at the mean of the held states and are not folded.
- **Two-dimensional DC sweep.** Sweeping the RF and the LO together over 2091
  points took 215 s on the extracted core. Fix: four one-dimensional sweeps
  give the transconductance and the steering.
- **Follower fit over too wide a span.** The one-pole fit to the follower's
  AC gain ran from 1 MHz to 1.5 GHz, missed by 0.7 dB near its top and put
  the gain at 135 MHz 0.08 dB under the AC data at tt. Fix: the fit spans 1 to
  500 MHz, where it misses by 0.13 dB and matches the 135 MHz gain to
  0.002 dB.
- **Held LO levels behind an ideal resistor.** The model's decks held the quad
  gates behind a fixed 470 ohm, the buffer's second-stage load at tt only.
  Fix: a copy of that load (res_high_po W=2.85 L=2.87) stands in, so it
  follows the passives' corner and temperature.

## Repairs of the built monitor

- **DNW junction model on PROBE.** The kit's ps2dn junction of 40000 um2 on
  PROBE loaded the probe in ngspice although it is reverse biased. The
  combined model gives rs = 900e-12, and the diode divides it by an area
  given in um2, so its series resistance is 2.25e-14 ohm. Behind 50 ohm at
  0.1 V, with 1.8 V on the cathode, the diode settles at 85.3 mV and draws a
  spurious 0.29 mA (an operating point of the diode alone at tt). A copy of
  the model with rs = 0 gives exactly 100.0 mV. The probe-DC
  feedthrough read 10 to 15 dB high, every run with a probe signal ran two
  to four times slower than with a capacitor there, and p1db at
  ss_hot_lv_rlow did not finish in 30 minutes. Fix: the top level carries
  the junction as a linear capacitor of the model's capacitance at 1.8 V
  reverse bias, scaled by the corner's sw_dnw_sub_cj. It has no supply or
  temperature term, so it reads 1.99, 2.37 and 1.61 pF at tt, ss_cold and
  ff_hot against the diode's 1.99, 2.40 and 1.49 pF at each corner's own
  supply and temperature (.ac of both at 1 MHz). The p-well junction on
  GNDL stays the kit's diode, because GNDL is held at low impedance and it
  cost no run time.
- **p1db run time.** Thirty one IF windows of 20 ps steps on the extracted
  core took 14 CPU minutes a corner on an idle machine and over 20 on a busy
  one. Fix: one settling window, four 4 dB steps far below compression and
  nine 2 dB steps through it (2.8 us in all), and the junction above. Linear
  interpolation across 2 dB steps reads the compression point at most about
  0.1 dB low. The steps are sine sources in series that start at the window
  edges, where the simulator puts breakpoints, in place of one behavioural
  source with floor().
- **A start-up run with the LO running and two copies of the IP.** Two whole
  copies following 140 MHz for 10 us after the ramp would take about
  13 CPU minutes at the 10 ns ramp and twice that at 10 us. Fix: one copy,
  run first powered from the start (with the nodeset) for 0.5 us and then
  on the ramp with 4 us of settling.
- **meas with par() in a control block.** `meas tran ... avg par('...')`
  inside `.control` found no vector and voided the start-up run. Fix: a `let`
  vector is measured instead. A value kept across `destroy all` must be held
  in a `set` variable, because vectors of a destroyed plot go with it.
- **Model follower fit after AC coupling.** The follower's one-pole fit
  started at 1 MHz, where the input coupling (corner 0.5 to 0.9 MHz) already
  takes 1.35 dB, and the bench stopped. The static sweep of the probe no
  longer reached the gate either. Fix: the fit starts at 10 MHz, and the
  static transfer is taken by forcing the follower's gate through a
  resistor that is open for the AC run.
- **IFOUT room hot at 1.62 V.** With the driver follower at W=40 L=0.25,
  IFOUT sat at 0.23 V at ss, low-R passives, 105 C, 1.62 V, against the
  sink's Vdsat plus the IF peak (0.29 V). Fix: W=120 L=0.15, whose lower Vgs
  lifts IFOUT to 0.32 V there (headroom_op, schematic).
- **LON beside RFP in the drawn core.** The RFP gate line ran 0.2 um from the
  LON line for about 50 um (5.53 fF). Moving RFP below the pair then let LON
  reach RFN across the emptied space (0.35 fF). Fix: both RF gate lines
  leave below the pair, with a GNDL line between them and the LO lines
  (0.033 fF at most).
- **Quad tracks out of balance.** The first reordering left XN-OUTN 2.5% and
  XN-OUTP 3.7% above their XP counterparts, because the output risers
  crossed the XN track but not the XP track. Fix: the output risers start
  below the XP track and every other quarter is flipped (0.7% and 1.1%).
- **Metal2 spacing after the flip.** A source via landed 0.12 um from the XP
  riser's via pad (m2.2). Fix: the X track widens to 0.38 um around each
  riser via.
- **RFN capacitance grew as its neighbours moved away.** Spreading the RF
  lines left RFN at 5.54 fF, because fringe capacitance moves to the
  substrate. Fix: 0.2 um RF lines (5.39 fF).
- **Follower resistor length.** The gate resistors were raised from 100 to
  120 kohm to keep the coupling time constant near 0.2 us at ff_hot, and the
  schematic kept L=100 while the layout had eight 15 um segments, so LVS
  failed. Fix: L=120 in the schematic.
- **MIM plates near the GNDL straps.** The coupling MIMs' bottom plates sat
  0.7 um from the GNDL metal3 straps (capm.2b_a, capm.11), and the via
  stacks' metal3 was under minimum area (m3.6). Fix: the MIMs moved 1.4 um
  clear and the stacks padded to 0.5 um square.
- **A third limiter stage was not enough.** The output stage's common source
  dipped 0.15 to 0.2 V at each crossing and charged its large tail, so rises
  were 1.7 times slower than falls (290 to 320 ps at tt). Fix: the stage
  ahead of the output swings only 0.34 V, just enough to switch it.
- **Four limiter stages were not enough hot.** Each stage loses about a
  quarter of its gain at 105 C, and four gave 190 to 205 ps at ff_hot. Fix: a
  fifth stage.
- **A short LO tail mirrored badly.** Tails of L=0.5 to cut their
  capacitance carried only 0.60 to 0.73 of the L=1 VBR unit over corners.
  Fix: the tails stay on the unit's length.
- **A cascode on the output tail starved it.** With its gate on VBR the swing
  fell from 0.46 to 0.30 V at tt. Fix: dropped, because a higher gate needs a
  bias leg of its own.
- **Duty at 1 GHz.** A W=40 input pair on four units gave a duty of 0.527,
  because the reference device turns on only as the tail slews. Fix: a W=8
  input pair (0.507 or better).
- **Edges measured on one line.** lo_buffer_tran measured LOP alone, and LON
  was worse (597 against 553 ps at tt before the repair). Fix: the edge
  figure is the worst of both lines.
- **A wire capacitor shorted an output.** The lower end of one stage's wire
  capacitor landed on the other output's tap line and tied it to GNDL. Found
  in the netlist; the taps were moved.
- **LO input drift with the fast limiter.** The LO sine starting at t=0 left
  a DC step at the AC-coupled input that decayed with a 35 to 70 ns mode,
  and the sharp limiter turned it into a 5.9 mV drift of the quad wave, over
  the model bench's 5 mV settling check. Fix: the input coupling was
  shortened (0.52 pF, 10 kohm, 0.89 pF on the common mode), so the drift is
  0.9 mV at tt and 1.3 mV at ss_cold.

## Measurement repairs

- **p1db read its levels while the IF settled.** Each step source started the
  window that was then measured, so a window after a 4 dB step read about
  0.4 dB low and one after a 2 dB step about 0.25 dB low, and the small-signal
  gain sat 0.28 dB under the chain's at tt. The change from 4 dB to 2 dB steps
  made the kink in the gain plot near -28 dBV. Fix: the first level is the
  chain's own run (600 ns), every later level is held for 41 RF periods and
  read over its last IF window, 104 ns after the step, and a row holds the
  small-signal gain within 0.2 dB of the chain's. The model's stepped run
  holds its levels the same way.
- **The output DC drift leaked into the IF bin.** After a step to -16 dBV the
  IFOUT DC falls by about 3.5 mV in each IF window for microseconds, because
  VBN and the tail's filtered gate recharge through their 200 kohm filters
  (VBN moved 3.2 mV and the tail gate 8 mV in 3.8 us, tt, schematic). A DC
  ramp puts 2 slope / omega into a single-bin DFT, which moved the gain read
  at one level by up to 0.05 dB with the window's phase. Fix: the p1db and
  model IF tones are fitted together with an offset and a slope. The
  recharge itself also raises the gain at a held large level, by 0.45 dB
  over 3.8 us at -16 dBV, so a level held far longer than the bench holds it
  compresses later than the bench shows.
- **The start-up bench with the LO running had an unbounded reference.** Its
  running copy was read but not judged, so two stuck copies would have given
  a ratio near 1. Fix: the running copy's reference current is bounded like
  the start-up bench's (bias_reference_running_lo).
- **Supply ripple reached the LO limiter's input as a difference.** INP
  took about 0.88 of the VCM ripple through RB against CC to the LO pin,
  while the reference device's gate sat on VCM itself, so 10 mV at 5 MHz on
  the supply left about 1 mV of 5 MHz across the first stage. The limiter
  made it 1.8 mV of LOP - LON, and the quad multiplied it by the RF pair's
  DC imbalance, so IFOUT - IFOUTN rejected the ripple only 29.3 dB better
  than IFOUT alone in the worst of 10 mismatch samples. Fix: the reference
  gate takes its own copy of the input network (RBN, CCN to LOGND), and the
  worst sample reads 45.5 dB (doc/attempts/ripple_differential_gain_1.md).
- **Model compression late at ff_hot.** The model's stepped run drove the
  pair gates from ideal sources, so RFN was stiff, and its compression
  point sat about 1 dB above the p1db row at ff_hot. In the chain RFN is
  held only by the reference follower. With RFP swinging alone the mixer's
  filtered tail gate charges up by about 6 mV and pulls OUTP down 66 mV by
  -11 dBV, so the core compresses earlier. At ff_hot, with each level held
  41 RF periods, the run gives -17.85 dBV with RFN ideal and RFP from the
  probe follower, -18.31 dBV with RFP ideal and RFN on the reference
  follower, and -18.30 dBV with RFN behind 1 kohm. The single-ended drive
  alone moves the point by 0.12 dB at most, and the longer holds add
  0.26 dB only once RFN is soft. Fix: the stepped run drives the probe
  from 50 ohm through the real follower pair and holds each level for 41
  RF periods (-18.28 against the p1db row's -18.45 dBV). The runs were
  variants of the model's stepped deck at ff_hot on commit 731c917, read by
  the model's own fit.

## Probe taps

- **Isolation read the output drift.** The isolation bench first read the
  IF at IFOUT with a plain single-bin DFT. With no tone on the selected tap
  the IFOUT DC level still drifts in the window, and that drift alone read
  about -81 dBV at 5 MHz at ss_hot_lv_rlow, so the isolation came out at
  55.5 dB with a -20 dBV tone on the deselected tap, 46.0 dB at -30 dBV and
  36.2 dB at -40 dBV. Fix: the IF is fitted together with an offset and a
  slope, as in p1db, which leaves a floor near -103 dBV and 71.5 dB of
  isolation there (isolation bench at ss_hot_lv_rlow, scratch runs with one
  tap, extracted core).
- **Model bench without the mux.** After the mux went into the top level,
  the model's LO run stopped with an unknown subcircuit probe_mux, because
  the model bench's cell list, which sets the netlist it is given, still
  named the five old cells. Fix: probe_mux is in that list, and every model
  deck that builds the front end from blocks places the mux and its lines.
- **Isolation files named by a loop variable.** The isolation deck first
  wrote each tap's run as isolation_off$tap.dat inside a foreach, and
  ngspice read the variable's name as tap.dat, so the run stopped with no
  such variable. Fix: the three runs are written out one by one.
- **Block decks on the old top level.** headroom_op instantiated submon
  with the old pins and no mux or buffer cells, so it would not parse once
  the top level changed. Fix: it includes the mux, the kit cells and the
  line drivers and ties the other taps through 50 ohm.
