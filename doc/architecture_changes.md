# Changes to the plan

The first cut follows the plan of the monitor (Substrate coupling monitor
architecture) block for block. Sizing it in ngspice moved the points below.
Figures are from the schematic at the corner named, from the runs in
brackets: the block decks under bench/blocks and the signoff benches.

## Bias lines as units

Every block mirrors the bias lines with repeated unit devices of the sizes below.
The units were widened during the corners work, so that the copies keep
their saturation hot at 1.62 V (review items F1 to F3 and the crossing runs).
At the worst crossing (ss, low-R passives, 105 C, 1.62 V) the follower sources
keep only 0.03 V above their Vdsat, and the driver sink 0.09 V.

| Line | Unit diode | Current at tt | Reason |
|---|---|---|---|
| VBN | nfet_01v8 W=20 L=1 nf=4 | Iref, 19.8 uA | Vdsat 0.09 V at tt and 0.14 V at ff_hot, so the mixer tail keeps 0.12 V of room there (headroom_op); the first unit (W=10 L=2) left the tail in triode at ff_hot |
| VBP | pfet_01v8_lvt W=8 L=1 nf=2 | Iref, 19.8 uA | Vdsat 0.27 V at tt against 0.49 V for the first unit (W=4 L=2), which took the follower sources out of saturation hot at 1.62 V |
| VBR | nfet_01v8 W=8 L=1 nf=4 | 41 uA | Vdsat 0.18 V at tt; the first unit (W=2 L=1) left the second LO tail in triode at ss, 1.62 V, 105 C with low-R passives |

VBN and VBP leave the bias through filters of 200 kohm res_high_po and 5 pF of
MIM (0.16 MHz), so every block that mirrors them sees a quiet line. The mixer
core keeps its own filters in series.

The constant-gm current moves 0.59 times at ss_cold and 1.86 times at ff_hot
against tt (bias_op), wider than the plan's 0.7 and 1.5, because the
temperature coefficient of res_high_po adds to the mobility.

## Bias

- The beta multiplier has an nfet_01v8 pair of W=2 and W=8 (L=2), a res_high_po
  of 9 kohm and a pfet_01v8_lvt mirror of W=32 L=2, wide enough to stay
  saturated hot at 1.62 V. Iref then moves 6% from 1.62 to 1.98 V at tt and
  8% at ff_hot (bias_op), against 22 to 32% hot at 1.62 V with the first
  mirror of W=8. Its diode node (NCORE) stays inside
  the cell, and a mirror leg feeds the wide VBN unit.
- VBP is made by an NMOS sink pulling Iref out of the lvt VBP unit.
- The start-up device (nfet_01v8_lvt, W=0.42 L=1) injects from VDD into NCORE
  while VBP sits near VDD and is cut off once VBP falls.
- The V/R leg uses a feedback amplifier. An OTA (lvt NMOS pair, PMOS mirror
  load, tail at Iref/4) drives a PMOS pass device so that the voltage across
  a 37 kohm res_high_po equals the gate voltage of an NMOS diode run at
  Iref/4, and a second PMOS mirrors twice that current into the VBR unit. A
  1.8 pF Miller capacitor compensates it. A follower version of this leg did
  not fit in 1.62 V. The loop gets a stability bench (vbr_loop, double
  injection at the OTA feedback input) and a row of its own (phase margin
  45 degrees or more).
- I times R of VBR against res_high_po holds within -1.3% and +6.8% over the
  three corners, and reaches +9.1% at ss, low-R passives, 105 C, 1.62 V
  (bias_op).

## Signal path

- The follower pole is near 2 GHz, not above 5 GHz. At a 1.05 V shift and
  0.24 mA the follower gives gm plus gmb of about 1.1 mS against about 75 fF
  on RFP. The 1 GHz gain loss is budgeted as about 1 dB in the followers.
- The RF pair is nfet_01v8_lvt W=8 L=0.25 at a Vov of 0.18 V, on a tail of 20
  VBN units (W=400 L=1) that carries 0.37 mA at tt.
  The bleed is 2.5 VBP units a side (25%), the quad W=8 L=0.15 nf=4, the
  loads 3 kohm of res_high_po (0.42 V drop at tt), and the IF capacitors
  2.6 pF of MIM.
- The follower current sources are 12 VBP units each (W=96 L=1).
- The LO buffer draws 1.46 mA (first stage 0.48 mA, second 0.96 mA), and
  the termination is res_generic_po.
- The driver is an nfet_01v8_lvt follower on a 0.2 mA sink of 10 VBN units
  (W=200 L=1),
  with 300 ohm of res_high_po to IFOUT and an nfet_01v8_lvt dummy on OUTN.

The supply current at tt is 2.78 mA against a plan of 3.05 mA (chain, after
the corners work).

## Corners work

The corners work and the crossing runs moved the points below. The blocks,
their ports and the signal path are those of the plan.

- VBN and VBP are filtered at the bias outputs (200 kohm res_high_po and 5 pF
  of MIM each, 0.16 MHz), so the follower sources, the mixer bleeds and tail,
  and the driver sink all mirror a quiet line. The plan filtered them at the
  mixer core only, which left the bias core's noise on the follower sources
  and the driver sink, where the single-ended output takes it without mixing.
  The core keeps its own filters in series.
- The start-up injector takes its gate from the VBP unit's diode node
  (VBPD), ahead of the filter, so it still follows VDD while the core is off.
- The bias line units were widened (see Bias lines as units), and the core
  mirror of the beta multiplier is four times wider, so that the mirrors stay
  saturated hot at 1.62 V.
- The driver sink is 10 VBN units (0.2 mA at tt), half the plan's 0.4 mA. The
  constant-gm current nearly doubles hot with low-R passives, and with 20
  units the driver's Vgs left IFOUT 0.17 V above ground there, 0.03 V over the
  sink's Vdsat. With 10 units IFOUT sits 0.09 V over it, and the output pole
  with 10 pF stays between 24 and 35 MHz (out_driver_ac).
- The signoff configuration runs every row at a fourth corner of its own:
  ss transistors with low-R passives at 105 C and 1.62 V, where the
  constant-gm current is highest against the least room. A project row holds
  the chain gain at ff, 105 C, 1.62 V, where the mixer tail has least room.
- infollow and mixer_core are drawn in Magic (layout/). They carry no wire
  estimates of their own, and every chain bench simulates their extraction,
  with the estimates between blocks kept in the top level.

## Repairs of the built monitor

The review of the built monitor (design review, B1 to B5, E1, E2) moved the
points below. The first three follow revision 2 of the plan; the others are
our own.

- infollow takes PSEL and PREF in place of PROBE and its GNDL tie. Each
  follower gate is coupled through 2.07 pF of MIM (32 um square, bottom plate
  towards the tap) and held at GNDL through 120 kohm of res_high_po. The plan
  named about 100 kohm; 120 kohm keeps the time constant at 0.19 us or more
  at every corner (0.25 us at tt). The top level ties PSEL to PROBE and PREF
  to GNDL.
- out_driver carries a second follower, sink and series resistor on OUTN,
  identical to IFOUT's, with its own pin IFOUTN, in place of the capacitive
  dummy. This reverses R8 of the design review and adds 0.2 mA at tt.
- Both output followers are nfet_01v8_lvt W=120 L=0.15 (the plan's driver was
  W=40 L=0.25). Their lower Vgs lifts IFOUT at ss, low-R passives, 105 C,
  1.62 V from 0.23 to 0.32 V, above the sink's Vdsat plus the IF peak at
  P1dB.
- lo_buffer is a five-stage limiter on VBR tails, not two stages: three
  stages of gain 3.5 at 0.16 mA each, a fourth whose 0.34 V swing just
  switches the output pair, and the output stage as before. The input
  coupling is shorter (0.52 pF, 10 kohm, 0.89 pF on the common mode), so the
  input settles within a few LO periods. VBR now drives 43 units, and the
  buffer draws 0.26 mA more at tt.
- The DNW-to-substrate junction in the top level is its capacitance in the
  kit's ps2dn model at 1.8 V of reverse bias (1.99 pF at tt, scaled by the
  corner's sw_dnw_sub_cj, with no supply or temperature term), not the kit
  diode. The diode divides its rs of 900e-12 by an area in um2, so its
  series resistance is 2.25e-14 ohm, and in ngspice it drew 0.29 mA behind
  50 ohm at 0.1 V and slowed the probe benches two to four times. The p-well
  junction on GNDL stays the kit's diode.
- The bench fixture reaches VDD through 0.5 ohm and 0.5 nH, and every
  generator returns to the bench ground. No row needed on-die decoupling.
- The reference input of the LO buffer's first stage takes a copy of the
  signal input's network (RBN from VCM, CCN to LOGND) in place of VCM
  itself, so supply ripple on VCM reaches both inputs alike. Over 10
  mismatch samples at tt the differential reading then rejects a 5 MHz
  supply ripple 45.5 dB or more better than IFOUT alone, against 29.3 dB
  before.
- The beta multiplier has a ratio of 8 (M1 nfet_01v8 W=3.2 L=2, M2 eight
  such fingers), and its mirror and every leg on PG are L=4 at twice the
  width (M3, M4 and the VBN leg W=64). The start-up injector is a
  standard-Vt device of the same size. Iref is 19.6 uA at tt and moves 2.6
  to 3.5% from 1.62 to 1.98 V at every corner and crossing, and at ss_cold
  and ff_hot it is 0.64 and 1.69 times its value at tt (bias_op). The first
  core reached 40.96 uA at 1.98 V at ss, low-R passives, 105 C, over the
  40 uA band of the reference rows, and now reads 36.5 uA there.
- Until the control logic is part of the IP, the probe mux's series and
  shunt gate lines are pins of the top level, and every bench drives them
  from the kit's sky130_fd_sc_hd__buf_2 cells on a DVDD and DGND of their
  own. SUB, the substrate side of the DNW junction, is a pin that the
  benches tie to the substrate fixture.
- The mux's series pair is split W=24 on the tap side and W=11 on the PSEL
  side (about 118 ohm at ss_cold), because an equal pair loaded PSEL more.
  With a 50 ohm source the selected path's pole is 9.4 to 9.8 GHz, a little
  under the plan's 10 GHz, and it loses under 0.01 dB at 1 GHz.
