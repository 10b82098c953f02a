# Design notes

Design failures met while building leira-pump, each with its cause and its fix. Every figure
names the bench that made it and whether it comes from the schematic (transistors with
estimated wire loads) or from the extracted power stage.

## VCL regulated at -2.81 V in the first whole-converter run

- Seen: `typ` bench at tt ended with VCL at -2.807 V (DDVDH 5.685 V). VB sat at 0 V, so the
  flying capacitors charged to the full VCI.
- Cause: before the VCL release the tap sits near +0.8 V and the amplifier saturates at its high
  rail. Its input pair is degenerated for a low Gm, so with the tap 0.14 V below the reference it
  steers only about 0.25 uA into the 5 pF Miller capacitor and came back at 0.05 V/us, far too
  slow for the start-up budget. The bench made it worse: its 50 uA current-source load drove VCL
  to +2.3 V while the pump was still off.
- Fix: the calibration logic keeps the amplifier in its reset state (Miller capacitor open,
  output parked at the latch threshold, lowest demand) while DDVDH starts and releases it with
  the VCL phase, so VCL approaches -2.40 V from above. The benches load VCL with a resistor that
  draws the nominal current at -2.40 V. The next `typ` run at tt gave VCL -2.406 V and DDVDH
  5.684 V.

## Trim search one code off at tt

- Seen: `offset` bench at tt found code 15 where 16 was nearest, leaving 2.07 mV.
- Cause: two errors of the same sign. The reset switch released charge onto the first-stage
  node at the start of each trial and kicked the output by most of a volt, and a plain
  successive-approximation search truncates, so it can leave up to a whole code of offset.
- Fix: a half-size dummy switch on the opposite phase cancels the charge, and one extra trim
  unit (half a code) is steered to the mirror side during calibration only, so the search
  rounds to the nearest code. The same bench then found code 16 with 0.10 mV left.

## Trim currents wrong for a microsecond after each code change

- Seen: in a first amplifier, the trial after each code change decided on stale trim currents.
- Cause: the unit sinks were switched at their gates, and each switch-over shared the charge of
  tens of femtofarads with the 20 nA mirror gate, which needed over 1 us to recover.
- Fix: the sinks always conduct and only their drains are steered between the two first-stage
  nodes. The amplifier in cells/error_amp.spice is built that way.

## Open Miller capacitor closed the loop in calibration

- Seen: in calibration the output stopped at mid-rail instead of going to a rail.
- Cause: the open plate of the Miller capacitor floated and was pulled below ground by the
  output, which turned the open NMOS switch back on.
- Fix: the open end is tied to the output during calibration.

## Offset search wrong in 9 of 30 mismatch samples

- Seen: `offset` bench, tt, 30 samples: trimmed offsets from -7.2 to +9.5 mV, 9 outside 2 mV.
  The failing samples end at codes 7 or 24: the second trial (bit 3) decides wrongly although its
  residual is 5 to 10 mV.
- Cause, as far as it was run down: the decision follows the release transient of the second
  stage rather than the first-stage residual when the previous trial left the output at a rail.
  The same sample replayed with another stop time took a different first decision, so the
  result depends on the time steps at the release.
- Fix: each trial is decided by a preamplifier and latch across the first stage, reset to the
  diode point at the start of every trial (see the calibration entries below). The offset rows
  are met in the CI run.

## Co-simulated logic cannot run twice in one deck

- Seen: the `offset` bench hung in its second pass (`This VVP simulation has already run and
  can not be reused`).
- Fix: one transient per deck. The search from the high rail stays in the block bench
  benches/blocks/amp_cal.sp and is listed.

## Offset bench read the loop before it had settled

- Seen: 11.6 mV read 15 us after calibration at tt.
- Cause: the bench closed the amplifier in a unity-gain loop at 57 kHz, which needs over 20 us
  from the 0.8 V start.
- Fix: the stand-in of the stage has a gain of 10 (clamped between 0 and -3.3 V) and the trimmed
  offset is read 24 us after the search.

## Calibration logic outputs unknown after power-up

- Seen: with rst_n tied to VCORE the Icarus outputs stayed unknown for three clock edges and the
  output bridge drove VCORE/2 into the drivers and the amplifier.
- Fix: rst_n of the logic is the enable, so every output is reset while en is low.

## Kit well diodes stall the transient

- Seen: adding sky130_fd_pr__model__parasitic__diode_pw2dn on a floating inner node of a switch
  stack ended the transient with a time step too small, and in charge_control it added about
  10 uA of false VCI current.
- Cause: the kit's pw2dn and ps2dn models carry rs = 900e-12 (per unit area), a few picohms on a
  well.
- Fix: none yet. The diodes are drawn only where the well sits on a supply; the inner-node wells
  are left out and listed in `signoff/pending`.

## Whole-converter runs too slow for CI

- Seen: the first `typ` run at tt (50 us) had not finished after 29 minutes.
- Cause: ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the bridges
  and the d_cosim instance of the logic.
- Fix: `xtrtol=7` in the configuration's ngspice options restores the usual trtol, which halved
  a 20 us window of the `typ` deck (286 s to 155 s), and the maximum step is 20 ns. A `typ` run
  then took 13 minutes. The clock generator has since been rebuilt with 188 transistors instead
  of 432, and the load and line-step benches start from stored operating points (below).

## VCL limit cycle once skipping starts

- Seen: `load` bench, last whole run: VCL -2.548 V at ss_cold (2.8 V, no load) and -2.510 V at
  tt (3.3 V, 50 uA). The VCL waveform of those runs swings between about -1.3 V and -2.55 V after
  skipping is enabled (33 us), where the runs without a miss have settled by then.
- Cause, from the waveforms only: the skip comparator samples a demand that the 20 to 26 kHz
  loop moves slowly, so whole runs of packets are skipped and then delivered at once.
- Fix: the skip decision is taken from VCL itself, by a comparator on the tap, and the demand
  is clamped at a VX floor set on VX (see the skip comparator and VX floor entries below).

## Stress figure counted well junctions

- Seen: first whole run, `startup` bench: 6.27 V at ff_hot, on the n-well to substrate junction
  of S4's outer PMOS.
- Cause: the stress script counted the kit's well diodes as devices. S4's outer n-well sits at
  DDVDH by design, and a well-to-substrate junction is no transistor terminal.
- Fix: the script counts drain, gate, source, body and deep n-well of every transistor. Read
  again from the same run's raw files: 4.81, 4.44, 4.45 and 5.21 V at tt, ss_cold, ss_hot and
  ff_hot, the largest on P2v's gate against its VCORE n-well.

## S3 above its budget once extracted

- Seen: `stage_ron` bench on the extracted stage at ss_hot: the S3 stack (two 64 um PMOS)
  measured 362.4 ohm against the 350 ohm that the DDVDH path is sized for.
- Cause: the schematic estimate of 166 ohm a device left no room for the drawn source and drain
  wiring.
- Fix: both S3 devices widened to 80 um. The same bench then gave 281.0 ohm for S3, and S4
  (305.7 ohm) became the worst switch of the path at ss_hot.

## Well diodes in the way of LVS

- Seen: LVS of the drawn stage matched every transistor and port but failed on the 13 well
  diodes of the schematic.
- Cause: Magic's extraction has no device for a well junction, so a schematic that holds them
  can never match.
- Fix: the diodes moved to a schematic cell of their own, dsdo_wells, instantiated beside the
  stage at the top level and sized from the drawn wells. LVS then matched.

## Stored operating points refused by KLU

- Seen: the first `load` run from a stored operating point stopped with "The needed element
  doesn't exist in the matrix, but KLU mode cannot create a new element" and no transient.
- Cause: the stored file set initial conditions on the bench's own source nodes (vci_src and
  its twins), which only a voltage source drives, so they have no diagonal entry for KLU.
- Fix: `make ops` stores only the converter's own nodes; each bench source starts at its stored
  value anyway.

## VCL held short of its target after the release

- Seen: `typ` bench at tt (schematic, extracted stage, full load): VCL sat at -2.28 V for about
  14 us after the VCL release and was still at -2.29 V 26 us after it (worst cycle -2.279 V).
- Cause: the amplifier parks its output at the diode point of its second stage (0.841 V at tt)
  until the release, but the VB driver's demand only lifted VX off its floor from 1.564 V. The
  degenerated first stage moves the output by 10 to 15 mV/us for a tap error of 30 to 40 mV,
  so crossing 0.72 V of dead demand took most of the start-up.
- Fix: the demand of charge_control now starts from a replica of the amplifier's gain device,
  so the floor edge lies 15 to 19 mV below the park level at every corner (`vb_park` bench),
  and dVX/dout near 2.55 V is 1.0 to 1.3.

## No-load current of 309 uA

- Seen: `noload` bench at tt: 308.9 uA. Per-block ammeters in a development copy put 198 uA in
  charge_control, and the skip request was high only 9 % of the time, with VCL resting at the
  skip threshold (-2.413 V).
- Cause: the bottom plate of each flying capacitor carries a few pF of its own (MIM bottom
  plate, route, the junctions of S2, S3 and S6). A VCL packet then delivers
  C (VX + VCL) + C_bp (VCL - VB), which is about zero with VX at the 2.46 V floor and VCL at
  -2.41 V. Every cycle fired a packet that moved no charge and cost 2 C (VCI - VX) f, about
  200 uA.
- Fix: VX_min raised to 2.51 to 2.53 V (`vbdrv_step`), so that a floor packet pushes VCL past
  the skip threshold and skipping takes over at light load.

## Skip comparator tripping at -7.5 mV

- Seen: `skip_threshold` block bench: the skip comparator on the tap tripped near -7.5 mV
  against the -4 mV set by its source resistor.
- Cause: the input pair had only 0.1 V of drain voltage, because its cascodes needed as much
  gate drive as the pair, and the tap-side device's lower source cost it drain voltage too.
- Fix: cascodes in their own well at their source, pair at w=4 l=8 in a VCI well. The trip is
  now -4.25 to -4.65 mV over the corners.

## VX floor off by 24 mV at ff_hot

- Seen: `vbdrv_step` at ff_hot: the floor servo's replica sat 12 mV off (24 mV of VX).
- Cause: the servo's l=2 PMOS mirror loads saw about 1 V of drain difference.
- Fix: l=8 loads, which bring the replica within about 2 mV. A later version read 7 mV high at
  ff_hot from gate-induced drain leakage of the replica's feed, mended by a 1 Mohm resistor that
  holds that drain near 1.7 V.

## Calibration decision read from the wrong place

- Seen: first cut, `offset` bench: -14.1 mV at ss_cold and 9 of 30 mismatch samples outside
  2 mV at tt, all from trials decided wrongly after a trial that left the output at a rail.
- Fix: in calibration the second stage's gain device is closed as a diode on the output, so the
  output rests at the lowest demand, and the first stage's output is shorted to that diode
  point at the start of every trial. A preamplifier and a StrongARM latch read the first stage
  against the diode point. `amp_cal` now decides +0.75 and -0.75 mV right from the reset point
  and from both rails at every corner.
- On the way: the latch's kick flipped decisions through the 400 kohm preamplifier loads (mended
  with 200 fF on each output), a NOR hold latch loaded the latch unequally (mended with equal
  inverters and a NAND latch), and with `xtrtol=7` a sub-nanosecond latch was resolved wrongly
  by the solver with 25 mV at its inputs (mended with a weaker tail and 32 fF on each node).

## Trim search still ending at codes 7 and 24

- Seen: `offset` bench with the new decision: -14.39 mV at ss_cold (code 24) and 10 of 30
  samples outside 2 mV at tt, all ending at code 7 or 24.
- Cause: the trim reference charged 0.3 pF of unit gates from 23 nA and was still rising 7 us
  after enable at ss_cold, so the second trial saw almost no bit-3 current and repeated the
  first decision. The DAC's binary-width devices also made the 15 to 16 step 2.0 to 3.3 mV.
- Fix: the trim DAC is built from one w=1 l=4 unit repeated, and a follower loop with a start-up
  kick drives the unit gates. The reference settles within 0.1 mV 3.6 us after the supply ramp
  at ss_cold (`amp_trim_settle`), the 15 to 16 step is 1.45 to 1.61 mV at the four corners
  (`amp_dac`), and the `offset` bench ends at code 16 within 0.40 mV at every corner and within
  1.11 mV in all 30 samples at tt.

## Amplifier wound up at the VCL release

- Seen: development `typ` run at tt: at the VCL release the amplifier's output rose by 0.39 V
  within 1 us, VX went to VCI, VCL overshot to -2.60 V and a limit cycle of about 3 us with the
  skip comparator followed (VCL between -2.30 and -2.60 V).
- Cause: released together with vcl_en, the amplifier saw the tap of a VCL still near 0 V
  (+0.8 V) and integrated it before VCL had come in. A skip comparator that needed 1 to 1.5 us
  to release after deep overdrive kept the cycle going.
- Fix: the calibration logic keeps the amplifier parked for AMP_HOLD (24 cycles) after the
  release, so VCL comes in from the floor first, and the skip comparator was rebuilt to decide
  within 82 to 139 ns for overdrives from 1 to 60 mV (`skip_threshold`).

## Skipping at full load held VCL off its target

- Seen: CI run, `startup` bench: both rails within 2 % only after 44.4 to 45.4 us at tt,
  ss_cold and ss_hot; `load` runs at full load still drifted by up to 59 mV over their 10 us
  window; `linestep`: 63 to 75 mV at the same three corners.
- First reading, which was wrong: the degenerated first stage (Gm 1.8 uS into 5 pF) moves the
  demand too slowly. Two attempts rested on it, the demand aligned with the park level and the
  amplifier held until VCL has come in. Neither moved the three rows.
- Cause, from a `linestep` run at tt with the demand, VB, the tap and skip_req saved: the skip
  comparator fired at full load. Its trip (tap at -4.5 mV, VCL 13.5 mV below target) lies inside
  the rail's excursion at 50 uA, and a skipped cycle lifts VCL by about 80 mV (50 uA into
  300 pF for 500 ns). VCL then ran a relaxation cycle of about 2 us, with cycle averages from
  -2.356 to -2.429 V, in which the tap averaged about +3 mV. The amplifier saw VCL above target
  and raised VX (2.65 V, about 50 mV more than the load needs), so it never took the rail back.
  The line step's 63 mV and the start-up's late entry into the 2 % band were this cycle.
- Fix (third attempt): a floor flag in charge_control compares a copy of the demand current
  with 45 nA. While the demand sits at the floor the skip trip stays at -4.4 mV; above it a
  switch in the comparator's tap-side source moves the trip to -15.4 mV (`skip_threshold` at
  tt), so at full load no packet is skipped and the amplifier alone holds VCL, while a demand
  left high by a load step down or an early release still stops one packet past -2.445 V.
  The flag turns at out 9 mV above the park level (VX 33 mV above the floor against 22 mV at
  park, DC sweep of the same block at tt).
- Result on the schematic with the extracted stage, from the CI run after the fix: `startup`
  19.9 to 22.2 us over the four corners (was 44.4 to 45.4 us at three of them); `linestep` 17.9
  to 24.8 mV (was 63 to 75 mV), of which the cycle average moves by about 6 mV and the rest is
  ripple; `load` at full load VCL -2.394 to -2.402 V with at most 6 mV of drift over the window
  (was up to 59 mV), VCL ripple 24 to 31 mV (was up to 138 mV), and every VCL packet delivered.

## VCL load step outside the 3 % band

- Seen: `loadstep` (make loadstep, from the light-load stored points) after the floor flag:
  cycle-averaged excursions of +78.3 and -73.8 mV at tt, +59.7 and -71.1 mV at ss_cold and
  +106.6 and -84.0 mV at ff_hot against 72 mV; at ff_hot VCL took 9 us to come back after the
  step down, and at ss_hot it was still outside 2 % 10 us after an edge, so that run gave no
  figure.
- Cause, from the figures only: at 5 uA the demand winds below the floor while skipping holds
  VCL, and after the step up it must come back from there at the amplifier's slow rate (the
  windup listed since the first build); after the step down the deep trip lets VCL run 46 mV
  past its target before a packet is skipped, and the packets in flight add to that.
- First attempt recorded here. The next is an anti-windup clamp of the amplifier's output at
  the park level. The rows stand in `signoff/pending` for the runs outside CI.
- Second attempt, a demand clamp in charge_control, built and run on a development branch. A PMOS pair compares out with park_ref,
  with 10 mV of offset from a resistor on the out side, and its current balance drives a
  follower from VCI onto out. The follower's gate swings from GND to VCI, so the clamp is fully
  off at the park level, in calibration and above the floor (`vb_park` unchanged within
  0.01 mV at the four corners). With the tap at the
  skip trip it holds out 9.6 to 10.9 mV below park_ref with 3.2 to 8.3 uA in the follower,
  and its loop keeps 91 to 98 degrees of margin (`windup_clamp_loop`, new row). A 5 mV offset
  let the clamp take over within 2 mV of the park level at ss_cold.
- Result on the schematic with the extracted stage: `loadstep` gave +77.8 and -73.0 mV at tt,
  settling in 7.5 and 7.0 us (+77.3 and -72.9 mV with the 5 mV offset). At ff_hot, run with
  the 5 mV offset only, it gave +106.6 and -84.1 mV, settling in 8 and 9 us. The rows still
  miss at both corners, and ss_cold and ss_hot were not rerun.
- Cause of the small change: the amplifier is a two-stage Miller design, and holding out does
  not stop its integration. The first stage's current still charges the 5 pF Miller capacitor,
  and with out held it raises the first stage's output instead. In the stored light-load point
  at tt (opstore, 40 us from zero) out rose from 0.821 to 0.827 V, but the first stage's output
  rose from 0.846 to 0.849 V, so the capacitor's voltage moved only from 24.9 to 22.1 mV. After
  the step up the first stage must discharge it at the same slow rate. The clamp bounds the
  windup only where the first stage saturates (its output near 1.0 V with the tap at -4 mV,
  development DC run at tt). That is a gain after a long light-load dwell, where out would
  otherwise fall to about 0.06 V, but not in the 25 us of skipping before this bench's step.
- The stored points also show that windup does not set the excursion at every corner. Before
  this attempt out sat 15 mV below park_ref at tt but only 2.7 mV below at ff_hot and 4.6 mV
  above at ss_hot, the two corners that failed worst. There out must travel from the floor to
  the full-load demand, 107 mV at ff_hot and 83 mV at ss_hot against 76 mV at tt and 56 mV at
  ss_cold (stored 5 uA and 50 uA points), at a Miller slew of a few mV/us. The down excursion
  comes from the deep skip trip and is not touched by the clamp.
- The clamp was not taken into the design: it moved neither row, it adds 3 uA of bias and,
  while it holds out, up to 8.3 uA through the follower into the amplifier's gain device, and
  it adds one more loop to the demand. A third attempt must act on the integrator itself (a clamp of the first stage's
  output in error_amp) or shorten the demand's travel from the floor, for example with a
  faster large-signal path while VCL is well above target.

## Floating node in the bootstrapped drivers

- Seen: one development `startup` run at ss_cold gave a stress figure of 23.47 V, on the inner
  node of the series pair that drives the complement clamp of the S6 driver (xs6_1.back_x).
  The CI run of the same bench gave 4.39 V at ss_cold, so the figure depended on the time steps.
- Cause: in all four bootstrapped drivers that node floated while both devices of the pair
  were off, and their gate edges pumped it through the drain junction, which rectifies.
- Fix: the device on drive is placed at the rail and a minimum keeper on drive holds the inner
  node while that device is off, so the node follows drive and never floats. `stage_drive` and
  `park_sequence` still pass at every corner and print the peak of every back_x node.

## Trim reference loop with 31 degrees of margin

- Seen: `trim_ref_loop` block bench (loop cut at the follower's gate, double injection):
  31.2 degrees at tt and 30.8 degrees at ss_cold, against the 45 degrees held for every loop.
- Cause: 32 fF on trim_drain put the loop's crossover near 1.5 MHz, too close to the pole of
  the follower on about 1 pF of unit gates. A 3 uA follower gave only 35 degrees.
- Fix: trim_comp of 72 fF. 59 degrees at tt and ss_cold; `amp_trim_settle` gives 4.41 us at
  ss_cold against its 4.5 us (0.1 pF gave 66 degrees but 4.9 us).

## VX floor late at the VCL release

- Seen: `bias_start` block bench: the floor unit's current reached 1 % of its final value 9 to
  19 us after the supplies, while VCL is released about 16 us after power-up.
- Cause: the servo's 1 uA tail slews its 10 pF compensation at 0.1 V/us, and floor_drive must
  rise by about 1.5 V.
- Fix: 3 pF. The floor starts within 7.7 us at ss_hot (`bias_start`) and the servo keeps
  63 degrees at tt (`floor_servo_loop`).

## VCL past -2.6 V on a re-enable

- Seen: `disable` review run at ff_hot without load (en low for 5 us with both rails up): at
  the VCL release after the new calibration VCL went from -2.33 V to -2.642 V within 1 us and
  came back on the divider's 1 uA only.
- Cause: the VB driver was held with VB at ground until vcl_en, and took about 1 us to bring VB
  up, so the first packets charged the capacitors to nearly VCI. From zero this is hidden
  because VCL is far from its target.
- Fix: the driver is held only while VCORE is absent, so VB sits at VCI - VX_min, with the
  amplifier parked, before the release. vcl_en no longer reaches charge_control, and its port
  was removed. The parked demand was also moved to the floor (0.2 to 6.7 mV of VX above it
  at the four corners, `vb_park`).


## make typ stopped on a fresh clone

- Seen: `git clone` then `make typ` stopped at once with "layout of dsdo_stage: there is no file
  build/layout/dsdo_stage.gds".
- Cause: the typ target built only the logic, while its configuration simulates the drawn
  stage and driver cells extracted from build/layout.
- Fix: typ depends on the layout as well as the logic, like every other target that runs a
  converter or stage bench.

## Stored operating points not tied to what made them

- Seen: nothing in a file of benches/op/ said which cells, layout scripts, converter.inc or
  logic it came from, so after a change to any of them the load and line-step benches resumed
  from a stale state without a word.
- Fix: `make ops` writes a sha256 digest of those sources into each stored point, and the
  resume refuses a point whose digest differs from the sources in the tree, naming `make ops`
  (tests/test_resume.py changes one character of a cell in a copy and sees the refusal, and
  checks every committed point against the tree). The 28 points were remade at commit
  bcd14ca with the digest, the 3.0 V points at every corner added for the load sweep.

## Load sweep at 35 uA read from a rail still moving

- Seen: `make sweep-load` at commit bcd14ca, the 35 uA points started from the 50 uA stored
  points and run for 20 us: VCL drifted by 8 to 13 mV across the 10 us window at every corner,
  with the cycle averages' spread equal to the drift, so the rail was still unwinding rather
  than cycling.
- Cause: from a heavier load the demand comes down at the loop's own pace, about 6 us of time
  constant at tt, and 10 us of settling was too short.
- Fix: a sweep run from a heavier stored point lasts 32 us. Rerun at commit 033a809, the twelve
  35 uA points drift by at most 3.4 mV (ss_hot, 3.3 V).

## Model DDVDH 36 mV low with the loads drawn between packets

- Seen: the first cut of the real-number model drew each rail's load only between packets and
  gave DDVDH 36 mV below the transistor converter at tt and full load.
- Cause: while a transfer switch is closed the flying capacitor hangs on the rail and carries
  its share of the load for the 115 ns on-time, which the transistor waveform shows as a flat
  top. Drawn from the output capacitor alone, the load took too much from it in those quarters.
- Fix: during a transfer the load is drawn from the output and the flying capacitor together.
  The model's DDVDH is then 6 mV above the transistors' at tt (`model` bench).

## Model efficiency high at light VCL load

- Seen: `make model-sweep` beside `make sweep-load`: below about 35 uA on VCL the model's
  efficiency stays near its full-load figure (46 % at tt) where the transistors' rises to 55 % at
  no load (50 against 39 % at ff_hot).
- Cause: the rail loss currents (9 to 17 uA on each rail) are fitted at the full-load levels and
  drawn at every load, while in the transistors those losses come with the packets and fall as
  the skip comparator drops them. The skip trips and the floor packet are nominal in the model.
- Fix: none yet. The model serves the full-load figures and the trends above 35 uA; the
  datasheet says so and gives the transistor sweep for light load.

## Calibration logic's flow: reset removal at the hot slow corner

- Seen: the first OpenROAD run of the calibration logic, with the slow corner at 100 C, gave
  -0.042 ns of removal slack on rst_n at 1.60 V when timed afterwards at -40 C, and ABC read the
  SDC's 125 ns period as 125 ps.
- Cause: at 1.60 V the kit's cells are slower cold than hot, so the flow repaired the wrong end
  of VCORE's range; the stock flow reads ABC's clock period in picoseconds.
- Fix: the slow corner is ss_n40C_1v60 and the fast ff_n40C_1v95, so the flow repairs the corner
  that binds, and ABC_CLOCK_PERIOD_IN_PS is set in flow/config.mk. The 100 C views pass as well.

## Logic bench blind to a bypassed synchroniser

- Seen: a copy of the calibration logic with cmp_synced fed straight from cmp passed every case
  of the `logic` bench.
- Cause: in RTL simulation a flop has no metastability, so two flops or none only move the
  decision by a cycle, and the near-edge cases accept either reading by design.
- Fix: none in simulation. The planted logic fault is a dropped decision instead, which the bench
  catches. No test checks that the synthesised netlist keeps both stages of each synchroniser.

## VCL past its band after an unloaded release

- Seen: `noload` runs of the CI run of commit 23f48ae (stage and drivers extracted), read from
  their raw files: after the VCL release VCL's 500 ns cycle average passes -2.472 V at every
  corner, to -2.489 V for 5.0 us at tt and -2.506 V for 12.5 us at ss_cold, and the unloaded
  start-up takes up to 30.9 us (ss_cold).
- Cause: the tap lags VCL by about 280 ns through the divider's 800 kohm, so two floor packets of
  about 30 mV land after VCL has crossed the skip trip, and without load only the divider's
  1 uA brings VCL back.
- Fix: none yet; `release_overshoot` stands in `signoff/pending`.

## DDVDH short that does not stop the pump

- Seen: `short` review run at ff_hot, 100 ohm on DDVDH from 2 to 12 us: on commit fec85ee and
  again on 23f48ae (stage and drivers extracted) DDVDH falls only to 1.78 V and the pump keeps
  running; stress 5.01 and 4.95 V. In the `park_sequence` block bench (schematic) a 10 ohm
  short stops the pump but puts 5.78 V on S4's outer gate for about 7 ns at ff_hot.
- Cause: the pre-charge device holds DDVDH a diode below VCI, above the undervoltage trip near
  VCI/2 (1.49 V at ff_hot).
- Fix: none yet; `ddvdh_short` stands in `signoff/pending`.

## VB driver slower than a quarter

- Seen: `make blocks` on commit fec85ee (schematic): a flying capacitor 0.15 V off its target
  comes within 2 % in 118 to 156 ns through the sink path and 94 to 602 ns through the source
  path, against the 125 ns quarter; `vb_sink_loop` repeated at tt on commit 23f48ae gave the
  same 155.8 ns.
- Cause: not run down; the runs show only that the last 2 % of a 0.15 V step takes longer than
  the quarter.
- Fix: none yet; `vb_settle` stands in `signoff/pending`.

## Efficiency below the stretch row

- Seen: `load` bench, CI run of commit 8382e60 (stage and drivers extracted): 49.6 % at tt,
  3.0 V and full load counting VCI and VCORE, against the 60 % stretch row.
- Cause: the VB driver's follower sources each VCL charge quarter from VCI (charge_control
  draws 29.5, 63.2 and 185.0 uA at tt at 2.8, 3.0 and 3.3 V, `make sweep-load` at bcd14ca).
- Fix: none yet; `efficiency` stands in `signoff/pending`.
