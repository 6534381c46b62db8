Design review
=============

The plan of the monitor was reviewed before design work by reviewers who got
only the specification and the plan. They worked concrete cases from the
kit's model parameters at the worst corner and reported faults they could show. A second reading of the plan
added R13. Every finding below is folded into the design, and the table names
the run or test that covers it. Figures quoted here come from schematic
simulation; the runs that made them are named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 50% bleed the quad pairs cut off at half the tail current, so the
       cell compresses at about 0.69 Vov and the probe P1dB at ss_cold lands
       on the -22 dBV limit.
     - high
     - Bleed of 25% and an RF-pair overdrive chosen for P1dB at ss_cold.
     - p1db at every corner (row ip1db)
   * - R2
     - At ss_cold the grown follower shift and the quad Vgs at the LO
       crossing put the RF pair in triode.
     - high
     - The second LO stage switches fully on its loads, so the quad gates
       swing down from VDD, and the follower shift is held near 1.05 V at tt.
     - chain and p1db at ss_cold
   * - R3
     - With the LO high level at VDD the quad leaves saturation at the LO crest
       when the load drop grows at ff_hot.
     - medium
     - Load drop held near 0.4 V at tt; triode at the crest near P1dB is
       accepted only where p1db still holds.
     - chain and p1db at ff_hot
   * - R4
     - At ff_hot the follower shift falls while the RF overdrive grows, which
       leaves the tail without room.
     - high
     - Wide tail with a Vdsat near 0.1 V, sized from a wide VBN unit.
     - p1db at ff_hot; crossing ff, 1.62 V, 105 C
   * - R5
     - CML tails on the constant-gm current swing 1.5 times wider at ff,
       1.62 V, 105 C and pull the LO common mode down to the RF gate level.
     - high
     - The bias gives a V/R current (VBR) for the LO buffer tails.
     - row conv_gain_ff_hot_lv (chain at ff_hot, 1.62 V) in CI; crossing
       runs (Crossing runs)
   * - R6
     - The single-ended output takes tail and bias-line noise at 5 MHz
       without mixing.
     - medium
     - RC filters of poly and MIM on VBN and VBP at the core, long tail and
       bleed devices.
     - model bench noise run (row linear_range)
   * - R7
     - The LO termination current shared with GNDL puts the LO on the
       reference follower, the IF capacitors and the driver ground.
     - high
     - The termination returns on its own pin LOGND, and every bench reaches
       ground through separate GNDL and LOGND connection estimates.
     - loft at every corner and in the mismatch run
   * - R8
     - An output impedance of 0.5 kohm from the driver would need a large
       overdrive and drop IFOUT too low at ss_cold.
     - medium
     - Follower at moderate overdrive, series poly of about 300 ohm for the
       pole with 10 pF, capacitive dummy on OUTN.
     - chain and p1db at ss_cold
   * - R9
     - The RF drain pole falls towards 1 GHz at ss_cold.
     - medium
     - 25% bleed, small quad devices, LO tails on VBR.
     - flat at every corner (row gain_1ghz), on the extracted core
   * - R10
     - A 1 ms start-up ramp with a live LO would take hours.
     - medium
     - The start-up bench holds the LO and probe at 0 V behind 50 ohm.
     - startup (row bias_startup)
   * - R11
     - Drawing a cell must not drop the wire loads between blocks.
     - low
     - Wire loads between blocks live in the top level, not in any leaf.
       The drawn cells lost only their own estimates.
     - infollow.toml and mixer_core.toml run whole in CI; every chain bench
       simulates the extracted cells with the top level's loads
   * - R12
     - The gain and current budgets of the plan did not add up.
     - low
     - Budgets recomputed from the schematic.
     - chain (rows conv_gain and supply_current)
   * - R13
     - The start-up row passes when the bias never starts, because the
       reference copy can also settle in the zero-current state.
     - high
     - The reference copy is put on its running state by a nodeset, and its
       own current is a row (bias_reference_running, 10 to 40 uA).
     - startup (rows bias_startup and bias_reference_running) and the
       planted start-up fault

What the first-cut runs showed
------------------------------

The runs below are one full ``signoff run signoff/submon.toml`` on the
schematic netlists (2026-12-22). The corner runs are in, so no finding waits
for corners. R5 was covered later by the crossing runs outside CI, R6 by the
model's noise run and R11 by the drawn core, as their rows say.

.. list-table::
   :header-rows: 1
   :widths: 6 24 14 14 14 28

   * - Id
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - Note
   * - R1
     - p1db ip1db_dbv
     - -15.2 dBV
     - -18.6 dBV
     - -16.5 dBV
     - limit -22 dBV; RF pair W=8 L=0.25 (Vov 0.18 V at tt) on a 0.36 mA tail, 25% bleed
   * - R2
     - chain gain_db
     - 0.45 dB
     - -0.22 dB
     - -0.51 dB
     - limit -6 dB; the gain holds at ss_cold, so the RF pair keeps its room
   * - R3
     - p1db ip1db_dbv
     - -15.2 dBV
     - -18.6 dBV
     - -16.5 dBV
     - load drop 0.43 V at tt
   * - R4
     - p1db and chain at ff_hot
     -
     -
     - -16.5 dBV, -0.51 dB
     - tail Vds 0.23 V against a Vdsat of 0.16 V at tt, from the wide VBN unit
   * - R7
     - loft loft_dbv
     - -82.9 dBV
     - -89.2 dBV
     - -76.5 dBV
     - with 0.5 ohm and 0.5 nH in each of GNDL and LOGND; worst of 10 mismatch samples at tt -62.0 dBV
   * - R8
     - chain gain_db, out_driver_ac
     - IFOUT 0.72 V
     - IFOUT 0.51 V
     - IFOUT 0.94 V
     - block deck out_driver_ac; swing room above the sink's Vdsat 0.23 V at ss_cold
   * - R9
     - flat gain_delta_db
     - -1.01 dB
     - -1.22 dB
     - -0.88 dB
     - limit 4 dB; the follower pole near 2 GHz costs about 1 dB of it
   * - R10
     - startup run time
     - under 1 s a run
     - under 1 s a run
     - under 1 s a run
     - nine runs in all
   * - R12
     - chain idd_ma
     - 2.85 mA
     -
     -
     - limit 4 mA at tt; 4.17 mA at ff_hot
   * - R13
     - startup iref_ratio, ref_iref_ua
     - 1.000, 19.1 uA
     - 1.000, 11.4 uA
     - 1.000, 34.6 uA
     - all three ramps; see below

R13 was also run against its failing case, outside CI on a scratch copy.
With the planted start-up fault applied and the reference copy started from
the zero-current state (``.ic`` with ``uic``) at ss_cold, the reference copy
settled at about 1e-7 uA and bias_reference_running missed on all three
ramps. Without the fault and at tt or ff_hot, the whole IP started on the
ramp even without its injector, so the planted fault is caught at ss_cold.

Review of the changes to the plan
---------------------------------

The changes found while sizing the first cut (bias line units, the OTA in
the V/R leg, the follower pole near 2 GHz) went to a reviewer who got only
the specification, the plan and the change note, with read access to the
netlists. The reviewer ran schematic decks at 18 points of process, supply,
temperature and passives. Start-up on every ramp, the V/R loop (phase margin
58.8 degrees or more, gain margin 7.6 dB or more, no wrong state from either
rail) and the 1 GHz row (-0.67 to -1.46 dB) held at every point in its
own schematic runs. The faults
it showed are below. None makes a binding row fail on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none yet
     - Covered by
   * - F1
     - The follower current sources leave saturation when hot at 1.62 V. At
       ss transistors with low-R passives, 105 C, 1.62 V, Vsd is 0.48 V
       against a Vdsat of 0.70 V, the follower gain falls to 0.64 and the
       conversion gain to -4.3 dB, 1.7 dB from the limit.
     - medium
     - Closed. The VBP unit became pfet_01v8_lvt W=8 L=1 (W/L 8 against 2),
       and the follower sources 12 such units. At the same case the source
       now has 0.42 V against a Vdsat of 0.40 V and the follower gives
       -3.1 dB (infollow_ac). The drain capacitance moved the 1 GHz row from
       -1.01 to -1.20 dB at tt.
     - headroom_op and infollow_ac in the crossing runs; flat (gain_1ghz)
   * - F2
     - The VBN mirrors run at a Vov of 0.18 V at tt and 0.31 V at ff_hot, not
       the 0.12 V planned. The tail room rule (Vdsat plus 0.05 V) misses by
       0.05 V at ff_hot and by 0.09 V at ff, 1.62 V, 105 C, and the driver
       sink nears its Vdsat at ss with low-R passives, 105 C, 1.62 V.
       Compression stays under 1 dB at -22 dBV there.
     - medium
     - Closed. The VBN unit became nfet_01v8 W=20 L=1 (W/L 20 against 5),
       and the tail and sink 20 such units. The tail now has 0.26 V against
       a Vdsat of 0.14 V at ff_hot and 0.20 V against 0.14 V at ff, 1.62 V,
       105 C.
     - headroom_op at every corner and in the crossing runs; p1db
   * - F3
     - The core mirror runs in triode when hot at 1.62 V, so Iref rises 22 to
       32% from 1.62 V to 1.98 V there (7% at tt).
     - medium
     - Closed. The core mirror is four times wider (pfet_01v8_lvt W=32
       L=2), so it keeps 0.41 V against a Vdsat of 0.30 V at the worst
       crossing. Iref moves 6% from 1.62 to 1.98 V at tt, 7% at ss_cold and
       8% at ff_hot. The core was later rebuilt for the top of the supply
       (Reference current against supply).
     - bias_op (iref_ua_1v62, iref_ua_1v80, iref_ua_1v98) at every corner
       and in the crossing runs
   * - F4
     - The supply current and Iref did not reproduce the change note (3.10 mA
       and 21.4 uA against 2.84 mA and 19 uA at tt).
     - low
     - Not a design fault. The reviewer's decks ran without the kit's
       ``set ngbehavior=hsa``, which the PDK's spinit, signoff and the block
       runner set. The same operating-point deck gives 3.10 mA without it and
       2.84 mA with it. The README now says so.
     - chain (supply_current, 2.85 mA in the first-cut run)

Review of the first circuit
---------------------------

The first circuit's netlists were read and its waveforms were plotted at
the three corners. It switched cleanly, the quad sources dipped about 0.14 V
at each LO crossing, and the RF pair stayed saturated. The findings below
were mended in the corners work. Figures are from the schematic netlists, in
the block decks and signoff benches named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The VBP unit (pfet_01v8_lvt W=4 L=2) ran at an overdrive near 0.55 V,
       and the follower sources copied it, which is the cause of F1.
     - medium
     - VBP unit W=8 L=1 and every copy rescaled (follower sources, mixer
       bleeds). The drain capacitance on RFP costs 0.2 dB at 1 GHz.
     - headroom_op, infollow_ac, flat (gain_1ghz at tt, ss_cold and ff_hot:
       -1.20, -1.53 and -1.15 dB on the schematic, -2.29, -2.87 and -2.13 dB
       with the extracted core)
   * - C2
     - The mixer tail sat at 0.25 V against a Vdsat of 0.26 V at ff_hot, in
       triode (F2).
     - medium
     - VBN unit W=20 L=1 and every copy rescaled (tail, driver sink). The
       tail figures are in the table below.
     - headroom_op at every corner and crossing; p1db
   * - C3
     - The core mirror of the bias ran in triode hot at 1.62 V, with Iref
       moving 22 to 32% over supply there (F3).
     - medium
     - Mirror four times wider. Iref against supply is printed by bias_op.
     - bias_op at every corner and crossing
   * - C4
     - All five leaf schematics joined their devices by net labels alone,
       so the follower pair and the Gilbert cell could not be read as
       circuits.
     - low
     - infollow and mixer_core redrawn with wires, supply up and GNDL down,
       the size reasons beside the devices. bias, lo_buffer and out_driver
       follow with the datasheet.
     - LVS of the drawn cells against these schematics
   * - C5
     - Noise on the bias lines reached IFOUT without mixing. The held-state
       noise in 4.5 to 5.5 MHz was 47, 34 and 81 uV at tt, ss_cold and
       ff_hot, and 27, 23 and 27 uV with VBN and VBP bypassed.
     - medium
     - VBN and VBP leave the bias through 200 kohm and 5 pF filters, so
       every mirror sees a quiet line. The held-state noise is now 31, 25
       and 35 uV. The mixer tail is the largest contributor (39 to 45%).
     - noise_held block deck, kept for the model
   * - C6
     - The supply current at ff_hot was 4.17 mA, outside the results table,
       which printed the tt bound alone.
     - low
     - A project row prints the supply current at every corner: 2.78,
       2.09, 4.15 and 3.99 mA at tt, ss_cold, ff_hot and ss_hot_lv_rlow in
       the whole run on the extracted core (commit 9b5f263). The repairs
       raised Iref hot, and the halved driver sink took 0.37 mA off again at
       ff_hot.
     - chain (rows supply_current and supply_current_corners)

Headroom at the LO crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The headroom_op block deck holds the LO at its crossing, where the RF drain
has least room, and prints the stacked devices' drain voltages against their
Vdsat. Values in volts, from the schematic, as that review's runs gave them
before the driver sink was halved. The datasheet's stack tables give the
current figures (headroom_op, schematic, commit 853f057).

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - Mixer tail, Vds / Vdsat
     - 0.235 / 0.092
     - 0.238 / 0.061
     - 0.264 / 0.141
   * - RF pair, Vds / Vdsat
     - 0.583 / 0.163
     - 0.364 / 0.109
     - 0.740 / 0.250
   * - Follower source, Vsd / Vdsat
     - 0.755 / 0.273
     - 0.570 / 0.169
     - 0.852 / 0.436
   * - Driver sink, Vds / Vdsat
     - 0.615 / 0.092
     - 0.573 / 0.061
     - 0.515 / 0.141
   * - Bias core mirror, Vsd / Vdsat
     - 0.817 / 0.209
     - 0.713 / 0.131
     - 0.810 / 0.334

The crossing runs (Crossing runs, doc/crossings.md) give the same figures at
the four crossings.

Reference current against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the bias_op block deck on the schematic, in uA. The last four rows are
the crossings, and the first of them is also the fourth signoff corner.
ff_hot_lv differs from ff_hot only in its supply, which the deck sweeps, so
the two rows agree.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.80 V
     - 1.98 V
     - Change
   * - tt
     - 19.37
     - 19.64
     - 19.90
     - 2.7%
   * - ss_cold
     - 12.55
     - 12.77
     - 12.99
     - 3.5%
   * - ff_hot
     - 32.35
     - 32.85
     - 33.25
     - 2.7%
   * - ss_hot_lv_rlow
     - 35.41
     - 36.05
     - 36.53
     - 3.1%
   * - ff_hot_lv
     - 32.35
     - 32.85
     - 33.25
     - 2.7%
   * - ss_cold_rlow
     - 20.95
     - 21.31
     - 21.65
     - 3.3%
   * - ff_hot_rhigh
     - 17.99
     - 18.21
     - 18.45
     - 2.6%

The first core (ratio 4, M1 W=2 L=2, mirror W=32 L=2, lvt injector) moved
6.0% at tt and 11.0% at ss_hot_lv_rlow, where it reached 40.96 uA at 1.98 V
against the 40 uA band of bias_reference_running_hv. Its figure at 1.62 V
there was held down by a mirror only 0.11 V above its Vdsat, so a flatter
core at 19.8 uA at tt would have settled near 40 uA at every supply. The
core now has a ratio of 8 with M1 W=3.2 L=2, which narrows the spread over
corners (Iref at ss_cold and ff_hot is 0.64 and 1.69 times that at tt,
against 0.59 and 1.86), the mirror and every leg on PG are L=4 at twice the
width, and the injector is a standard-Vt device that no longer leaks at
1.98 V (Reference current at 1.98 V, attempt 1).

Review of the corners work
--------------------------

The changes of the corners work (Changes to the plan, sections Bias lines as
units, Bias and Corners work) went to a fresh reviewer who got only the
specification, the plan and that note, with read access to the netlists and
block decks. It ran schematic decks at tt, ss_cold, ff_hot and the four
crossings. Start-up of the whole IP with the filtered lines (ramps of 10 ns
to 1 ms, no wrong state, every line within 1% by 43 us), the headroom of the
tail, RF pair, quad, mirrors and LO tails, P1dB, the 1 GHz row, signal
coupling into the filtered lines, the line noise at 5 MHz and the supply
current at tt held. It showed the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - At ss, low-R passives, 105 C, 1.62 V (Iref 36.6 uA, load drop
       0.69 V) the driver sink had 0.17 V against a Vdsat of 0.14 V, so
       IFOUT was 79 mV short of the plan's rule (sink Vdsat plus the IF swing
       at P1dB), and the follower sources had 0.43 V against 0.40 V. The two
       cost about 1.9 dB of gain there, against 1.6 dB of margin.
     - medium
     - The driver sink was halved to 10 VBN units, which lifts IFOUT to
       0.23 V there, 0.09 V above the sink's Vdsat, and the chain gain from
       -4.9 to -4.0 dB on the schematic. The follower sources are left as
       they are, because more source width adds drain capacitance on RFP and
       the 1 GHz row has about 1.1 dB of margin at ss_cold after extraction.
     - project corner ss_hot_lv_rlow (every row in CI); headroom_op and
       out_driver_ac in the crossing runs
   * - V2
     - The out_driver_ac block deck mirrored the sink from the first VBN unit
       at a fixed 20 uA, a ratio of 80 instead of 20, and held OUTP at
       VDD - 0.3 V, so its crossing figures could not show V1.
     - medium
     - The deck takes VBN from the real bias and builds each mixer output
       from a copy of the core's load carrying 7.5 VBN units.
     - out_driver_ac in the crossing runs
   * - V3
     - The wider VBN unit lowered the tail's overdrive and so raised its
       thermal noise. The tail gives 39 to 47% of the held-state output noise
       power, and the output noise in 1 MHz rose from 28.2 to 30.8 uV at tt
       and from 28.4 to 34.8 uV at ff_hot against the first unit. The
       reviewer's estimate of the linear range is 75.6 dB at tt and 70.6 dB at
       the hot crossings, against the 60 dB row and the 70 dB stretch.
     - low
     - Accepted. The tail's room at ff_hot (F2) needs the low overdrive. The
       linear range is judged by the model, whose noise deck holds the quad
       in three states on the extracted core.
     - noise_held block deck; the model bench; rows linear_range and
       linear_range_stretch
   * - V4
     - The lo_buffer_tran block deck fed VBR from a fixed 40 uA, where the
       real VBR leg gives 52 to 53 uA with low-R passives, so its swing and
       current at those crossings were understated.
     - low
     - The deck takes VBR from the real bias. The widening of the VBR unit
       rests on headroom_op, which runs the whole IP with the real bias.
     - lo_buffer_tran and headroom_op in the crossing runs

What the error model showed
---------------------------

Building the model bench (``python3 -m model.bench``, one run at each of
the four corners on the extracted core) brought out three points about the
circuit. They are findings of our own runs, not of a review, and each is
covered by a row of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Id
     - Finding
     - Action
     - Covered by
   * - M1
     - Half way through each LO edge both devices of a quad pair conduct and
       tie OUTP to OUTN. At ff_hot, where the quad switches slowly against a
       threshold of 0.54 V, the output admittance at 5 MHz rises from its
       held value to about twice that at the crossing, and its average over
       the LO period costs about 0.8 dB of conversion gain. A model that took
       the load from a held state read 0.79 dB high there.
     - None in the circuit, because the gain row keeps its margin at ff_hot.
       The model averages the admittance over the LO period.
     - model_agreement at every corner; conv_gain
   * - M2
     - The core's compression is dynamic. A DC transfer with OUTP free
       folds back past 0.38 V at ff_hot as the quad leaves saturation, and
       with OUTP held it overstates the compression point by about 9 dB. The
       stepped transient of the core and driver agrees with the p1db row to
       0.5 dB at three corners and 1.1 dB at ff_hot.
     - The model takes its compression from the stepped run. The ff_hot
       difference is listed in the datasheet.
     - linear_range; ip1db
   * - M3
     - The tail current source is the largest noise contributor at every
       corner (34 to 44% of the output noise power at the four corners). Its
       noise is common to both outputs, so the quad passes it at 5 MHz
       without mixing and the single-ended output takes it whole. The
       estimate with the folded terms is within 0.5 dB of the held-state
       mean, because the followers' flicker noise folds back at about half
       weight while the RF pair's white noise folds back whole.
     - Accepted, as in V3. The linear range keeps about 11 dB of margin at
       the worst corner.
     - linear_range; the model bench's noise figures

Review of the built monitor
---------------------------

A review of the signed-off monitor ran CI from a clean clone, the chain,
loft and headroom_op decks on the extracted core with node saves, both drawn
cells' signoff runs and the model bench, and read the documents against the
runs. Its findings B1 to B5 and the two points of a second reading of the
IFOUTN change (E1, E2) are below with their repairs, together with the
other repairs of the same round (K1 to K4). Unless a row says otherwise, the
figures come from the whole ``signoff run signoff/submon.toml`` on commit
d071f8b with both drawn cells extracted, the headroom figures from
``make crossings`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The probe's DC went straight to the follower gate. At tt a probe
       50 mV above GNDL moved RFP - RFN by 27 mV and raised the LO
       feedthrough from -85 to -57 dBV, and the follower gain moved by
       1.2 dB over +-50 mV at ss_hot_lv_rlow.
     - high
     - Both follower gates are coupled through matched 2.07 pF MIMs (bottom
       plates on PSEL and PREF) and held at GNDL through matched 120 kohm
       of res_high_po (0.25 us at tt, 0.19 us at ss_hot_lv_rlow). The
       feedthrough with the probe at +-100 mV is -87.6 dBV or lower at every
       corner, and the follower gain moves 0.025 dB over +-50 mV at
       ss_hot_lv_rlow (scratch chain runs). follower_gain after extraction
       is -1.62, -1.77 and -1.59 dB at tt, ss_cold and ff_hot.
     - loft_dc and loft_dc_stretch at every corner; infollow.toml
   * - B2
     - The bench fixture fed VDD from an ideal source, and the LO generator
       returned to LOGND itself, so no LO current flowed in the LOGND
       connection.
     - medium
     - VDD reaches the bench supply through 0.5 ohm and 0.5 nH, like GNDL
       and LOGND, and every generator returns to the bench ground. No row
       needed on-die decoupling. Every row was rerun on the new fixture.
     - every bench (bench/fixture.spice); the start-up copies
       (bench/startup_copy.spice)
   * - B3
     - LON ran 0.2 um from the RFP gate line for about 50 um (5.53 fF),
       which put 1.19 mV of LO on RFP and 1.27 mV of systematic OUTP - OUTN
       offset, and the quad tracks put XN beside OUTN (5.27 against
       2.65 fF for XP-OUTP).
     - medium
     - Both RF gate lines leave below the pair with a GNDL line between them
       and the LO lines, and the quad tracks run XP, OUTP, OUTN, XN. Every
       LO-to-RF coupling is 0.033 fF or less, XP-OUTP and XN-OUTN are 4.64
       and 4.68 fF, and the nominal OUTP - OUTN offset fell from 1.273 to
       -0.002 mV (offset bench, tt, no mismatch).
     - extraction of mixer_core; offset (mixer_offset_sigma 3.18 mV)
   * - B4
     - The LO buffer did not limit at 140 MHz. Its quad edges were 520 to
       820 ps (10 to 90%), and the core's own bench assumed 60 ps.
     - medium
     - Five CML stages on VBR tails: three of gain 3.5, a fourth whose
       0.34 V swing just switches the output pair, and the unchanged output
       stage. The worst edge on the whole IP is 111 to 147 ps at 140 MHz and
       109 to 123 ps at 1.005 GHz. The buffer draws 0.26 mA more at tt.
       The core's bench takes its edges from these runs.
     - lo_edge_140, lo_edge_1ghz; core_gain (3.29, 3.16 and 2.49 dB)
   * - B5
     - With the loads on VDD, 10 mV at 5 MHz on VDD reached IFOUT at
       -1.8 dB, while OUTP - OUTN carried it at -39.8 dB.
     - medium
     - A second driver identical to IFOUT's on OUTN, with its own pin
       IFOUTN. IFOUT carries the ripple at -1.3 to -2.6 dB and
       IFOUT - IFOUTN at -71.8 to -91.3 dB into matched loads, so the
       differential reading is 70.5 to 88.7 dB better. This reverses R8.
     - ripple_differential_gain at every corner
   * - E1
     - The differential rejection is set by the tester's loads.
     - medium
     - The ripple bench also loads IFOUTN with 11 pF: IFOUT - IFOUTN then
       carries the ripple at -36.5 to -40.4 dB, 34.9 to 38.0 dB better than
       IFOUT alone. The datasheet gives both and the load match needed.
     - ripple (diff_loads_db, printed)
   * - E2
     - An IFOUTN tied to ground draws about 1 mA more.
     - low
     - The datasheet asks for IFOUTN open, loaded like IFOUT, or tied
       through 100 kohm or more. With IFOUTN at 0 V the IP draws 5.34 mA at
       tt (4.09 to 7.07 mA over the corners), because the wide IFOUTN
       follower sources into the short.
     - ripple (idd_tied_ma, printed)
   * - K1
     - CI failed on a fresh machine (the plot script imported matplotlib,
       which CI did not install), and ``make sim`` on a fresh clone found no
       GDS.
     - high
     - .ci/run installs matplotlib and Pillow, the plot script reads its
       inputs before it imports matplotlib, and sim, plots and model build
       the layout they simulate.
     - .ci/run and ``make sim`` from a clean clone
   * - K2
     - Every start-up run held the LO idle.
     - medium
     - A start-up bench runs one copy of the IP with the LO at 0 dBm from
       the start, first powered from the start and then on a 10 ns or
       10 us ramp. The ratio is 1.0001 to 1.0009 at every corner, so the
       power-up order is free.
     - bias_startup_lo at every corner
   * - K3
     - At ss_hot_lv_rlow IFOUT sat at 0.23 V against the sink's Vdsat plus
       the IF peak at P1dB (0.29 V), the RF pair had 0.046 V over its Vdsat
       against the plan's 0.1 V, the follower source 0.028 V, and the
       reference current at 1.98 V was over the 40 uA band.
     - medium
     - The output followers are W=120 L=0.15 (was W=40 L=0.25), which lifts
       IFOUT there to 0.32 V and the chain gain from -3.55 to -3.13 dB. The
       RF pair room (0.040 V over its Vdsat), the follower source, the
       reference current (40.9 uA) and the offset room at that corner stay
       open in signoff/pending with their figures.
     - crossings record; bias_reference_running_hv; conv_gain at
       ss_hot_lv_rlow
   * - K4
     - p1db took up to 14 CPU minutes a corner on an idle machine.
     - medium
     - One settling window, four 4 dB steps and nine 2 dB steps (2.8 us
       in place of 6.2 us).
     - the CI time of the whole run

Review of the repaired monitor
------------------------------

A second review of the repaired monitor ran CI from a clean clone of
commit 0a113b2, p1db at tt with each level held for two windows, the ripple
bench over four mismatch samples, headroom_op with extra prints, noise_held
and the kit's ps2dn diode alone, and read the documents against the runs.
Its findings H1 to H14 are below with their repairs. Unless a row says
otherwise, the figures come from the whole ``make signoff_run`` on commit
29fda05 (SIGNOFF PASS), with both drawn cells extracted. The run of
853f057 gave the same figures, and its circuits are those of 29fda05.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - Every p1db window opened on its step while the IF path (about 44 ns)
       still settled. A window read 0.42 dB low after a 4 dB step and about
       0.25 dB low after a 2 dB step, gain0 read 0.433 dB at tt against the
       chain's 0.717 dB, and the change of step size made the kink of the
       gain plot near -28 dBV.
     - high
     - The first level is the chain's own run (600 ns). Every later level
       is held for 41 RF periods and read over its last IF window, 104 ns
       after its step, with the IF fitted together with an offset and a
       slope, because the output DC still drifts as the bias lines
       recharge. The model's stepped run holds its levels the same way.
       p1db's small-signal gain is within 0.014 dB of the chain's at
       every corner, and ip1db reads -15.28, -18.07, -15.86 and -13.95 dBV
       at tt, ss_cold, ff_hot and ss_hot_lv_rlow.
     - p1db_small_signal at every corner; ip1db
   * - H2
     - p1db() had no test, and the suite passed with the figure 6 dB high,
       the windows shifted by one or the gain halved.
     - medium
     - Known-answer tests on a synthetic stepped wave with a known
       compression curve assert both figures, and a short or garbled wave
       must fail. Each of the three changes fails them.
     - tests/test_measure.py
   * - H3
     - loft_dc could not fail. The probe's DC sat across the coupling MIM at
       the operating point, so the row equalled loft to 0.0001 dB.
     - high
     - The bench steps the probe by +100 mV or -100 mV at 40 ns, with the
       LO running, and reads the feedthrough over the IF window that starts
       1.3 us later. It prints recovery_ns, the time for the
       IFOUT DC level to come within 1 mV of its final level, and voids a
       run that has not settled. The worst recovery is 624 ns and
       the worst feedthrough -85.9 dBV.
     - loft_dc and loft_dc_stretch at every corner, both steps
   * - H4
     - The ripple row showed only the nominal symmetry (69.8 to 91.3 dB);
       over mismatch at tt it read as little as 29.3 dB.
     - medium
     - Supply ripple reached the LO limiter's input as a difference, because
       its reference gate sat on VCM while the LO input took 0.88 of the
       VCM ripple. The reference gate now takes a copy of the input
       network, and the worst of 10 samples reads 45.5 dB on commit
       b0b99d3 and 47.6 dB in the whole run.
     - ripple_differential_gain_mismatch (10 samples at tt);
       doc/attempts/ripple_differential_gain_1.md
   * - H5
     - The LO-running start-up bench read its running copy without a
       bound, so two stuck copies would have compared equal.
     - medium
     - The running copy's reference is held to 10 to 40 uA
       (12.54 to 35.39 uA over the corners and ramps).
     - bias_reference_running_lo
   * - H6
     - The held-state noise deck drove the quad gates through ideal 470 ohm
       with a fixed 0.45 V drop.
     - low
     - The deck takes the kit poly copy of the buffer's load and the drops
       read off the LO at the quad. The block run gives 34.44, 27.05 and
       39.71 uV rms at tt, ss_cold and ff_hot (schematic, commit 68e8291).
     - noise_held block deck
   * - H7
     - The account of the DNW junction named the wrong cause.
     - low
     - doc/failures.md now gives it: the combined model's rs = 900e-12 is
       divided by an area in um2, and behind 50 ohm at 0.1 V the diode
       settles at 85.3 mV and draws 0.29 mA; with rs = 0 it settles at
       exactly 100.0 mV. The linear capacitor has no supply or temperature
       term (1.61 pF at ff_hot against the diode's 1.49 pF), and the
       top-level comment says so.
     - operating point of the diode alone at tt (scratch deck)
   * - H8
     - The README and datasheet tables came from a run twelve commits back
       and showed an OPEN run as met.
     - medium
     - Each whole run is stamped with its commit, its uncommitted changes
       and its start (``make signoff_run``), and the table generators print
       the stamp and the verdict, with pending rows as open.
     - tests/test_results_table.py; the tables of the README and datasheet
   * - H9
     - The 100-sample mismatch record was claimed to apply to changed
       netlists.
     - medium
     - ``make mismatch`` was rerun on the repaired design (commit dbe934c):
       100 of 100 met, worst -59.87 dBV (seed 2), sigma 8.85 dB. It was run
       again on commit 853f057, with the mux and the bias repair: 100 of
       100 met, worst -57.95 dBV (seed 19), sigma 8.82 dB.
     - doc/mismatch.md
   * - H10
     - The offset room took a 0.15 V IF peak at every corner and left out
       ff_hot at 1.62 V.
     - medium
     - The room is rederived from each corner's IFOUT, sink Vdsat and IF
       peak at its own P1dB. The least is 0.17 V at ff_hot and 1.62 V,
       which holds four sigma of 40 mV, so ifout_offset_sigma keeps 40 mV
       and mixer_offset_sigma tightens from 20 to 8 mV. ss_hot_lv_rlow
       keeps 0.02 V and stays in signoff/pending.
     - ifout_offset_sigma, mixer_offset_sigma; signoff/pending
   * - H11
     - The follower's current source at ss_hot_lv_rlow has Vsd 0.423 V
       against its Vdsat of 0.396 V.
     - medium
     - Open, in signoff/pending (follower_source_room). With the bias
       repair it has 0.432 V against 0.390 V, and the mended source needs
       the drawn follower cell redrawn.
     - crossings record
   * - H12
     - The crossing and block decks carry no wire loads of the drawn cells.
     - low
     - The crossing chain takes the drawn cells from their extraction, the
       follower deck adds the extracted 35 fF on RFP and RFN, and the
       operating-point decks need no wire loads. The worst crossing chain
       gain moved from -3.47 to -2.83 dB with the bias repair and the
       extraction together.
     - crossings record
   * - H13
     - The supply current figures of the documents were stale.
     - low
     - The datasheet takes them from the run: 3.22, 2.51, 4.52 and 4.58 mA
       at tt, ss_cold, ff_hot and ss_hot_lv_rlow, 0.42 mA under the
       project's 5 mA bound at worst. The bias core at ratio 8 narrowed the
       reference's spread to 12.5 to 35.4 uA, and it meets
       bias_reference_running_hv (36.52 uA).
     - supply_current_corners
   * - H14
     - The LO feedthrough of a part is set by mismatch, and the model did
       not predict it.
     - medium
     - The datasheet leads with the mismatch figures, and the model now
       predicts both parts. The nominal level is the bounce of the LO
       buffer's currents in the GNDL and VDD connections plus the quad at
       the crossing, within 1.2 dB of the loft row at tt, ss_cold and
       ff_hot and 3.5 dB above it at ss_hot_lv_rlow. The spread, from the
       follower and RF pair offsets of 20 mismatch samples, gives an rms of
       -67.5 dBV and a worst of 100 of -58.8 dBV at tt. The 100-sample
       record of the same commit gives -67.6 and -57.95 dBV.
     - lo_feedthrough_mismatch; doc/mismatch.md; the model bench
       (loft_nominal_dbv, loft_rms_dbv, loft_worst_dbv);
       tests/test_model_feedthrough.py

Two effects met on the way are kept here because they bear on how the
compression point is read:

- The bias lines recharge through their 200 kohm filters after a large step,
  and the gain at a held -16 dBV rises by 0.45 dB over 3.8 us (tt,
  schematic). A level held far longer than the bench holds it therefore
  compresses a little later than the row shows.
- The compression of a stepped run depends on the time step. At ff_hot and
  -18 dBV the gain fell 1.00, 1.09, 1.33 and 1.80 dB at 10, 20, 50 and
  100 ps, so p1db and the model's stepped run both keep 20 ps.

Review of the model
-------------------

The same review of the built monitor read the error model against the
transistor rows and ran five one-line changes of the model code against its
tests. Its findings M1 to M5 are below with their repairs. The figures come
from the model bench of the whole run named in the previous section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The model's compression point, the top of the linear range, sat
       1.1 dB above the p1db row at ff_hot (-17.27 against -18.39 dBV), so
       the 70 dB stretch was not shown there.
     - high
     - The stepped run drove the pair gates from ideal sources, so RFN was
       stiff. In the chain the reference follower holds RFN, and with RFP
       swinging alone the mixer's filtered tail gate charges up and pulls
       OUTP down, so the core compresses earlier (variants of the stepped
       deck at ff_hot: -17.85 dBV with RFN ideal, -18.31 dBV with RFN on the
       reference follower). The stepped run now drives the probe from 50 ohm
       through the real follower pair and holds each level 41 RF periods.
       The model's point is now within 0.5 dB of the p1db row at
       every corner (+0.07, -0.11, -0.31 and -0.32 dB at tt, ss_cold,
       ff_hot and ss_hot_lv_rlow), and the datasheet sets both side by
       side. With the p1db row's point the range is still 72.9 dB or more.
     - model bench (ip1db_dbv, steps_ip1db_dbv); the model table
   * - M2
     - The model carried no feedthrough of its own. Its only term, the
       quad at the crossing, lay 14 to 23 dB under the loft row.
     - medium
     - See H14. The nominal and the spread over mismatch are fitted from
       block runs and printed as model figures.
     - model bench; tests/test_model_feedthrough.py
   * - M2a
     - The nominal feedthrough took a path that no run had separated.
     - low
     - Whole-IP runs with one bench connection left in at a time put it on
       GNDL. The LO buffer's input stage sends about 36 uA peak at 140 MHz
       through GNDL, and its 0.5 ohm and 0.5 nH give about 24 uV of bounce,
       which reaches IFOUT at about 0.21. With only the GNDL connection left
       in, IFOUT carries -107.03 dBV against the row's -107.06 dBV at tt,
       and with all three ideal -121 to -127 dBV (scratch runs).
     - loft_bounce_dbv in the model bench
   * - M3
     - The model tests did not pin the range path. Dropping after_switch,
       forcing the held state, widening the band to 2 MHz, doubling
       pair_gm or feeding the range half the held noise left every test
       passing.
     - medium
     - A synthetic run folder with known transconductance, switching,
       impedances, driver gain and noise checks linear_range_db and the
       noise to about 0.1 dB, with a noise case whose states differ in both
       orders and a shaped source after the switch. Each of the five
       changes now fails them (run on commit 5c7dc00, the model code of
       the whole run).
     - tests/test_model_range.py
   * - M4
     - Model figures were labelled as extracted-core figures, and the
       filter-noise figure counted 6 of the 18 filter resistors, because
       the extraction splits each filter into eight segments.
     - low
     - The tables name model rows "model, on the extracted core", and the
       filter noise classifies segments through their series chain.
     - tests/test_results_table.py; tests/cases/segmented_netlist.spice
   * - M5
     - Figures named no run, several were stale, the plot titles and the
       schematic column carried no provenance of their own, the noise plot
       named no corner and the layout pictures had no scale.
     - low
     - Every table and plot title takes its commit and start from the run's
       stamp, stale figures name the run they come from, the noise plot
       names its corner and both layout pictures carry a 10 um bar.
     - tests/test_plots.py; tests/test_results_table.py

Probe taps
----------

The probe mux is built as the plan of revision 2 gives it, and the top level
takes PROBE0 to PROBE3, SUB and the mux's gate lines as pins. The plan's own
review (D1 to D8) is recorded below as far as its parts have landed, with the
findings of the first mux runs (P1 to P4). Unless a row says otherwise, the
figures come from the whole run named in the review of the repaired monitor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The injector's steered drain had no DC feed.
     - high
     - Waits for the injector, which is open in signoff/pending.
     - inject (open)
   * - D2
     - The injected current returned through the detector's VDD.
     - high
     - Waits for the injector. Every bench already reaches VDD, GNDL,
       LOGND, DVDD and DGND through connection estimates.
     - coupling (open); bench/fixture.spice
   * - D3
     - The injected tone spread 10 dB over corners.
     - medium
     - Waits for the injector and the bias's IINJ leg.
     - inject (open)
   * - D4
     - INJ_HI into 1 kohm drove the taps past compression.
     - medium
     - Waits for the injector.
     - inject (open)
   * - D5
     - One coupling run with the logic at transistor level would break the
       CI time.
     - medium
     - The static benches drive the mux lines through kit buffer cells from
       fixed levels, and the isolation bench runs four 400 ns transients at
       10 ps a corner. The spec checks of the whole run in CI took 44 minutes on 8 shared
       cores, with the model bench, mismatch samples and all four corners.
     - the CI time of the whole run
   * - D6
     - A running host clock lands on the IF.
     - medium
     - Waits for the control logic and its datasheet notes.
     - submon_ctrl (open)
   * - D7
     - The injector on a shared VDD broke the current rows.
     - medium
     - Waits for the injector. The mux draws no current (supply_current
       3.22 mA at tt with the bias of this run).
     - supply_current
   * - D8
     - The logic's taps would tie its ground to the substrate beside the
       detector.
     - medium
     - The benches drive the mux lines from buffers on DVDD and DGND of
       their own. The pins of the logic come with it.
     - every bench (bench/switch_lines.spice)
   * - P1
     - The mux moves the input compression point. Before the bias repair,
       p1db at tt read -15.18 dBV with the mux against -14.66 dBV with PSEL
       tied to PROBE0 and PREF to GNDL. With the three deselected
       T-switches left out it read -15.06 dBV, and with PREF tied to GNDL
       or every shunt held off -15.18 dBV, so about 0.4 dB comes from the
       selected T-switch itself (scratch p1db runs at tt, extracted core).
       It moved 0.15 dB lower at ss_cold as well (-18.53 against -18.38
       dBV), and the other way at ff_hot and ss_hot_lv_rlow (-17.57 and
       -14.13 against -18.45 and -15.83 dBV), much as the stiffness of RFN
       moves it in doc/failures.md.
     - medium
     - None yet. The whole run gives -15.28, -18.07, -15.86 and -13.95 dBV,
       3.9 dB or more inside the limit, and the model, which runs through
       the mux, carries the same compression into the linear range
       (72.5 dB or more). A wider series pair would lower the selected
       switch's part at the cost of PSEL capacitance and the pole of P2.
     - ip1db; p1db
   * - P2
     - The selected path's pole with a 50 ohm source is 9.4 to 9.8 GHz
       against the plan's 10 GHz (block deck of the mux, tt, ss_cold,
       ff_hot), because the plan's estimate left out the middle node and the
       rise of the follower's input capacitance with frequency.
     - low
     - None. The path loses under 0.01 dB at 1 GHz, and gain_1ghz reads
       -2.44, -2.77, -2.40 and -2.16 dB at the four corners.
     - gain_1ghz; bench/blocks/probe_mux_ac.spice
   * - P3
     - PREF carries one T-switch while PSEL carries four, so the reference
       input misses three off switches and the two inputs differ by about
       1 degree at 1 GHz.
     - low
     - None yet. Three copies of the off T-switch on PREF would cut it to
       0.05 degrees in a scratch block run. The LO feedthrough, which the
       match protects, reads -107.8 dBV nominal and -64.8 dBV at worst
       over 10 samples at tt.
     - lo_feedthrough, lo_feedthrough_mismatch
   * - P4
     - A deselected tap's current into the p-well lifts GNDL through its
       connection, which reaches PREF but not PSEL, so the isolation at
       RFP - RFN (75.5 to 78.2 dB in the block deck) is lower than at PSEL
       (82.8 dB).
     - low
     - None needed. The isolation row reads 71.7 dB at worst over the
       corners and taps against 60 dB.
     - isolation
