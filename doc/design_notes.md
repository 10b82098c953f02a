# Design notes

Design failures met while building leira-pump, each with its cause and its fix. Every figure
here is from the schematic (transistors with estimated wire loads) and names the bench that
made it; nothing is drawn yet.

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

## Offset search wrong in 9 of 30 mismatch samples (open)

- Seen: `offset` bench, tt, 30 samples: trimmed offsets from -7.2 to +9.5 mV, 9 outside 2 mV.
  The failing samples end at codes 7 or 24: the second trial (bit 3) decides wrongly although its
  residual is 5 to 10 mV.
- Cause, as far as it was run down: the decision follows the release transient of the second
  stage rather than the first-stage residual when the previous trial left the output at a rail.
  The same sample replayed with another stop time took a different first decision, so the
  result depends on the time steps at the release.
- First attempt recorded here; the row stays in `signoff/pending` with its figure. The next
  attempt is a preamplifier-and-latch comparator for calibration, or a longer reset of the
  second stage's cascode node.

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
  a 20 us window of the `typ` deck (286 s to 155 s), and the maximum step is 20 ns. A `typ` run now
  takes 13 minutes. The clock generator (432 transistors) is the next place to save time.

## VCL limit cycle once skipping starts (open)

- Seen: `load` bench, last whole run: VCL -2.548 V at ss_cold (2.8 V, no load) and -2.510 V at
  tt (3.3 V, 50 uA). The VCL waveform of those runs swings between about -1.3 V and -2.55 V after
  skipping is enabled (33 us), where the runs without a miss have settled by then.
- Cause, from the waveforms only: the skip comparator samples a demand that the 20 to 26 kHz
  loop moves slowly, so whole runs of packets are skipped and then delivered at once.
- Not fixed yet; the rows stand in `signoff/pending`. A skip floor with more hysteresis, or a
  skip decision taken from VCL itself, is the next attempt.

## Stress figure counted well junctions

- Seen: first whole run, `startup` bench: 6.27 V at ff_hot, on the n-well to substrate junction
  of S4's outer PMOS.
- Cause: the stress script counted the kit's well diodes as devices. S4's outer n-well sits at
  DDVDH by design, and a well-to-substrate junction is no transistor terminal.
- Fix: the script counts drain, gate, source, body and deep n-well of every transistor. Read
  again from the same run's raw files: 4.81, 4.44, 4.45 and 5.21 V at tt, ss_cold, ss_hot and
  ff_hot, the largest on P2v's gate against its VCORE n-well.
