Design review
=============

The plan of leira-pump was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. Each finding below has its failing case, its
severity, the fix that went into the plan, and the bench or test that covers it now. "Schematic"
means the transistor netlist with estimated wire loads; in the converter's benches the power
stage is extracted. Where a CI bench is named, its figures are the ones that the clean-clone CI
run of commit fec85ee printed; the review runs (``make review``), the block benches (``make
blocks``), the load step (``make loadstep``) and the pump lag (``make pumplag``) run outside CI, on the same cells unless a row
names another commit. What is unmet stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A Miller amplifier with a 600 kHz unity-gain frequency used as the trim comparator
       integrates a half-LSB residual too slowly, and from an output that starts at a rail
       the search ends at all ones or all zeros.
     - serious
     - In calibration the Miller capacitor is out and the inputs are shorted; the first
       stage is reset before each trial and a preamplifier and latch read its residual (V2);
       the bit passes a two-flop synchroniser; 2 us a bit.
     - ``offset`` bench at every corner with the real search, the amplifier's real load and
       no behavioural source: -0.12 to 0.40 mV, code 16 at every corner (CI at fec85ee).
       ``offset`` now starts the output near ground and ``offset_high`` near VCI, and
       ``trim_sweep`` reads the offset at all 32 codes (runs on the schematic at commit
       705649f): from the high rail 0.31, 0.30, -0.12 and 0.40 mV, code 16 at the four
       corners; sweep code 16 at tt and ss_cold (0.33 and 0.29 mV). Over 30 samples at tt both
       rails find the same code in every sample. ``make calibration`` runs ``offset`` and
       ``trim_sweep`` on the same 30 samples and sets the codes side by side
       (doc/calibration.md): the search ends on the sweep's best code in 25 and one code away
       in 5 (up to 1.22 mV, listed as ``cal_decision``), and the trimmed offset runs from
       -1.23 to +1.12 mV.
   * - R2
     - A source-only VB driver cannot sink the 14 to 19 pC that each VCL charge quarter
       must sink at slow corners, 2.8 V and full load; VCL ends near -2.29 V and VX follows
       VCI.
     - serious
     - Push-pull VB driver: NMOS follower plus an NMOS pull-down in the A domain, class AB.
     - ``load`` bench at ss_cold and ss_hot, 2.8 V and full load: VCL -2.401 V and
       -2.402 V; the same runs print VX at the end of each VCL charge quarter (2.576 to 2.579 V
       and 2.608 to 2.611 V at each corner's own supply) and the largest charge sunk by the
       pull-down in a quarter (6.8 and 9.9 pC). The block bench ``vbdrv_step`` sinks 32.6 pC at
       ss_hot with the plate 0.3 V high.
   * - R3
     - The coupling capacitors of S4 and S6 are empty at their first off edge, so their
       gates swing 6.6 V and 5.9 V against the plates at ff_hot.
     - serious
     - S4 and S6 are parked on while the pump or VCL is disabled, so their coupling
       capacitors hold VCI before the first off edge.
     - ``startup`` bench at every corner from all nodes at 0 V, ``stress_v`` over every
       device of the IP for the whole run including the first transfers: 4.46 V at tt, 4.26 V
       at ss_cold, 4.24 V at ss_hot, 4.70 V at ff_hot.
   * - R4
     - Either supply can feed the other through a well when one comes up first.
     - moderate
     - N1's p-well on VCI; a VCORE-present detector holds the VB follower and the shifters.
     - ``powerup`` review run (``make review``, cells of commit 261a8f4) at ff_hot and ss_cold,
       each supply 10 us ahead of the other, en high: the supply that is down takes at most
       0.02 uA on average and 0.11 uA over any clock period; the one that is up draws no more
       than its bias (VCI 26.9 and 34.3 uA, VCORE 0.39 and 0.58 uA); stress 5.15 V. Peaks of
       up to 14.8 uA last a few ns at the bench clock's edges, which the bench drives at the
       VCORE level before VCORE is up. Repeated on commit fec85ee: into the supply that is
       down 0.006 and -0.020 uA on average at ff_hot, 0.021 and -0.007 uA at ss_cold; VCI alone
       34.0 and 26.7 uA; stress 4.91 and 4.36 V.
   * - R5
     - A shorted DDVDH puts 2 VCI across S4's outer gate.
     - moderate
     - DDVDH undervoltage detector stops the pump and parks S4.
     - ``park_sequence`` block bench (gate drivers and stage, schematic): a 10 ohm short
       stops the pump and parks S4 in 16 to 23 ns at every corner; at ff_hot S4's outer gate
       sees 5.78 V for about 7 ns. A 100 ohm short stops the pump only at ss_cold (DDVDH rests
       at 1.3 to 1.6 V, above the trip). ``short`` review run at ff_hot (100 ohm from 2 to
       12 us, cells of commit 261a8f4): stress 5.01 V, but the pump is not stopped, because
       the pre-charge device holds DDVDH at 1.78 to 1.87 V, above the trip near 1.49 V; DDVDH
       is back within 2 % 3.3 us after the release. Repeated on commit fec85ee with the same
       result (DDVDH 1.78 V at its lowest, stress 5.01 V). Both misses are listed.
   * - O1
     - Same case as B1: a PMOS follower cannot sink at VB near 0.2 V.
     - serious
     - NMOS pull-down, class AB with the follower.
     - as B1
   * - O2
     - The VCL charge path (S1, S2, VB driver) does not settle in 115 ns, so VX keeps part
       of a start voltage that follows VCI.
     - moderate
     - Whole VCL charge path at most 350 ohm at ss_hot.
     - ``stage_ron`` bench on the extracted stage (S2 118 ohm at ss_hot) and the ``vbdrv_step``
       block bench (the plate within 4 to 16 mV of VB at the end of the quarter); the
       ``linestep`` bench at every corner from stored operating points (figures in the
       datasheet).
   * - O3
     - N2 closing before P2v lifts S2's inner node to VCI and forward-biases P2v into VCORE.
     - moderate
     - P2 closes before N2 and opens after it.
     - Phase order in ``clock_phases`` at every corner (P2 to N2 1.4 ns and N2 off to P2 off
       1.9 ns at ff_hot); the ``load`` bench prints the node's highest peak above VCORE (0.39 V
       at ss_cold, 3.3 V and no load, at most 0.29 V elsewhere) and the largest cycle average of
       current fed into VCORE, which is negative (VCORE draws 8.4 to 13.3 uA) in every run.
   * - O4
     - With a coupling ratio of 0.9, S4's outer gate stops 0.3 V short of DDVDH at ff_hot
       and the switch leaks.
     - moderate
     - k at least 0.95, or the off level clamped.
     - ``stage_drive`` block bench: S4 off at 0.23 to 0.28 V and S6 at -0.57 to -0.59 V of
       gate-source voltage; the ``noload`` bench at every corner, at the end of each off
       interval: S4 0.014 to 0.024 V of source-gate voltage, S6 -0.32 to -0.81 V.
   * - B1
     - The VB sink planned as a PMOS follower has no gate drive at VB near 0.2 V.
     - serious
     - NMOS pull-down from VB to GND.
     - as R2
   * - B2
     - With 115 ns of conduction and S4 driven by DDVDH - VCI, 500 ohm switches leave DDVDH
       about 4.92 V at ss_hot.
     - moderate
     - DDVDH path sized for 350 ohm a switch at ss_hot at each device's real drive.
     - ``load`` bench (``ddvdh_full_load``, extracted stage): 5.241 to 5.313 V over the four
       corners at 2.8 V; ``stage_ron`` holds each DDVDH-path switch to 350 ohm at every corner
       (305.7 ohm worst, S4 at ss_hot).
   * - B3
     - The doubler draws its DDVDH load twice from VCI; efficiency is about 45 %.
     - moderate
     - Budget corrected; the model's input current counts the DDVDH load twice; the stretch row
       stays unmet.
     - ``load`` bench efficiency figure at tt and 3.0 V: 53.6 % (stretch row, missed); 60.1 % at
       tt and 2.8 V. With the drivers drawn (CI at 805e20a) 49.6 %. The ``model`` bench prints
       the model's VCI current beside the transistors' at full load: 469.5 against 454.9 uA at
       tt, 406.2 against 406.2 uA at ss_cold (CI at 8382e60).
   * - B4
     - An undervoltage detector at VCI - 1 V never releases at ss_cold with load.
     - serious
     - Trip near VCI/2 with hysteresis.
     - ``startup`` bench at ss_cold, 2.8 V, both loads from t = 0: DDVDH 5.315 V at the end,
       both rails within 2 % after 22.2 us.
   * - B5
     - Whole-converter transients at four corners and 30 samples exceed CI's 30 minutes.
     - moderate
     - Short benches, mismatch only on the small offset bench, sweeps as make targets.
     - CI wall time printed by ``.ci/run``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A PMOS follower cannot sink at VB = 0.22 V (2.8 V, full load, slow corner) with only
       VCI, VCORE and GND available, so VCL ends near -2.27 V.
     - serious
     - Already in the plan as O1/B1: an NMOS pull-down to GND with its gate in the A domain,
       driven by a local loop that holds VB.
     - as B1
   * - S2
     - Unloaded start-up at 3.3 V overshoots VCL towards -2.8 V; skipping then leaves only
       the divider's 1 uA to recover, about 105 us.
     - serious
     - The amplifier stays parked at its lowest demand until VCL has come in, and skipping
       is decided from the tap, so an unloaded VCL stops about 30 mV beyond -2.40 V (see V1).
     - ``noload`` bench from zero at every corner (rows unloaded_startup_time and
       unloaded_vcl).
   * - S3
     - Disabling a running converter parks S4 and S6 on while DDVDH and VCL are still up,
       which connects both flying capacitors between the rails and overstresses them on
       re-enable.
     - serious
     - S4 and S6 are held off on disable and each is parked only once its own rail is down,
       as two comparators in gate_drivers tell.
     - ``park_sequence`` block bench at every corner: on disable with the rails up both
       switches stay off, each flying capacitor holds at most 3.29 V, S4 parks 3.1 to 3.6 us
       and S6 17 to 24 us into the rails' decay; a re-enable with the rails up does not park.
       ``disable`` review run at ff_hot without load (en low for 5 us): on the cells of commit
       261a8f4 VCL went to -2.642 V at the re-enable because the VB driver was held at ground
       until the release; with the driver running once VCORE is up (design notes) the same run
       on commit fec85ee gives stress 4.98 V, no parking with the rails up, VCL no further than
       -2.463 V, and both rails back within 2 % 16.1 us after en returns.
   * - S4
     - A 200 kHz crossover ignores the pump's own output pole near 140 kHz and its 250 ns of
       delay; an AC bench with frozen switches cannot see them.
     - serious
     - Crossover near 25 kHz; the ``amp_ac`` bench represents the stage by its average
       (pole and delay) at full load.
     - ``amp_ac`` bench: 16.0 to 24.9 kHz, 78.3 to 82.9 deg at the four corners.
       ``pumplag`` (make pumplag, outside CI, schematic with the extracted stage, from each
       corner's full-load stored point): the amplifier's output is held and stepped by 20 mV,
       and the pump's transfer from VB to VCL at 25 kHz is read from the difference of a run
       with the step and one without. Lag 8.5 deg at tt, 9.0 at ss_cold, 10.8 at ss_hot and
       8.3 at ff_hot against the 12.6 deg that amp_ac's averaged stage has there (row
       ``pump_lag``, 1.7 deg of margin at worst); gain 0.93 to 1.01 against the model's 0.90.
   * - S5
     - Nothing limits VB: with the load removed the amplifier drives VB up to about 2.2 V,
       P2v conducts with its gate at GND and forward-biases its n-well.
     - serious
     - The off level of P2g and P2v is restored to VB, so both stay off with VB at 1.0 V, and
       the VB clamp moved above the regulation range (1.00 to 1.04 V).
     - ``vb_p2_off`` block bench at ff_hot: 0.013 V of off source-gate voltage with VB at
       1.0 V; ``vbdrv_step``: VB 0.87 V at VCI 3.4 V and the lowest demand, clamp 1.00 to
       1.04 V. ``unload`` review run at ff_hot, 3.3 V (VCL load removed at t = 0, commit
       fec85ee): the highest level that VB holds for 10 ns is 0.842 V, VCL's worst cycle
       average -2.447 V while it recovers from the load's removal (drift 25.6 mV over the
       window), stress 4.70 V; VB spikes to 1.87 V for under 2 ns at switching edges. Repeated
       on commit 23f48ae: VB 1.85 V at its highest (at an edge while the first capacitor's P2v
       is on), above 1.0 V for at most 2.2 ns, and 0.10 V below VCORE (1.95 V), P2v's
       n-well, so no longer listed; not run at the 1.6 V corners.

Third review: the revision after the first whole-converter run
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Released at full demand, an unloaded VCL at 3.0 V steps past -2.47 V and stops near
       -2.60 V, with only the divider's 1 uA to bring it back.
     - serious
     - The demand is parked at the floor until VCL has come in (the VCL release plus 24 clock
       cycles), and skipping is allowed 8 cycles after the release.
     - ``noload`` bench from zero at every corner (rows unloaded_startup_time and
       unloaded_vcl); ``vb_park`` block bench: the parked demand sits 21 to 28 mV of VX above
       the floor.
   * - V2
     - A latch across the first stage decides from the previous trial when a node was left at
       a rail.
     - serious
     - The first stage's output is shorted to the second stage's diode point at the start of
       every trial; a preamplifier and StrongARM latch read it against that point.
     - ``amp_cal`` block bench: +0.75 and -0.75 mV decided right from the reset point and from
       both rails at every corner and in 30 samples at ss_cold; ``offset`` rows at every
       corner and over 30 samples.
   * - V3
     - A pull-down driven only by the slow loop sinks a fixed current, so VX follows
       DDVDH - VCI.
     - serious
     - VB is held by local sink and source loops in every VCL charge quarter.
     - ``vbdrv_step`` block bench: 13 to 16 pC sunk with the plate 3.5 to 6.7 mV from VB at
       the end of the quarter; ``linestep`` row at every corner.
   * - V4
     - A joint parking rule holds S4's outer gate at 6.44 V over a shorted DDVDH for 570 us.
     - serious
     - Each switch parks on its own rail.
     - ``park_sequence`` block bench (see S3 and R5).
   * - V5
     - A 2 us window reads the no-load current as 150 or 208 uA by where it falls.
     - moderate
     - The no-load bench averages its last 25 us.
     - no_load_current row; the bottom-plate loss that this window exposed is in the design
       notes.
   * - V6
     - The port tables lacked the tap, the phase inputs and the VCL sense.
     - moderate
     - charge_control takes the tap and gate_drivers takes VCL and VB; no phase input was
       needed.
     - the top netlist
   * - V7
     - A floor on the demand moves 0.16 V with the follower threshold over temperature.
     - moderate
     - The floor is a servo on a replica follower's own VX, from a VREF-set current.
     - ``vbdrv_step`` block bench: VX_min 2.510 to 2.527 V over the four corners.
   * - V8
     - The start-up and typ runs cannot fit 5 CPU minutes.
     - moderate
     - Those two keep the whole search and run from zero; the load and line-step benches start
       from stored operating points; the clock generator has 188 transistors instead of 432.
     - CI wall time and each bench's CPU time printed by ``.ci/run``: 3206 s (53 min) in the
       clean-clone run of commit fec85ee, over the 30-minute aim; the load bench takes 143 CPU
       minutes of it.

Fourth review: skipping gated by the demand's floor
---------------------------------------------------

At full load the skip comparator took VCL into a relaxation cycle that held it off its target
(see the design notes). The plan was changed so that skipping depends on the demand sitting at
its floor, and that change was reviewed in the same way, from the specification and the
changed plan only. The plan proposed to block skipping above the floor with a flag at about
13 nA of demand; the build differs where the findings below say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - Released without load (or re-enabled with VCL near its target) while the amplifier
       raises the demand, a blocked skip lets VCL run to about -2.49 V, and only the loop and
       the divider bring it back, past the 8 us that the plan allows.
     - serious
     - Skipping is never blocked. Above the floor the flag moves the skip trip from -4.4 mV to
       -15.4 mV at the tap (``skip_threshold`` at tt), so VCL stops one packet past -2.445 V.
       The parked demand was moved to the floor (0.2 to 6.7 mV of VX above it) and the flag
       set at about 27 nA (22 to 29 mV of VX above the floor, ``vb_park`` at the four
       corners), so the parked demand reads as the floor. VB is held only while VCORE is
       absent, so it is at its parked level before the release.
     - ``noload`` bench from zero at every corner, CI run of commit 23f48ae (rows
       unloaded_startup_time and unloaded_vcl: 21.5 to 30.9 us, -2.428 to -2.440 V);
       ``disable`` review run at ff_hot (``make review``, commit fec85ee): -2.463 V at the
       re-enable. Released from zero without load, VCL's cycle average still passes -2.472 V
       for up to 12.5 us (-2.506 V at ss_cold), from the tap's lag (listed).
   * - W2
     - A load step from 50 to 5 uA with skipping blocked takes VCL to about -2.53 V for
       several microseconds.
     - moderate
     - The deep trip of W1 bounds it at one packet past -2.445 V.
     - ``loadstep`` bench at every corner (``make loadstep``): after the step down the cycle
       average reaches -71.1 to -84.0 mV, past the project's 72 mV at tt and ff_hot (listed).
   * - W3
     - Near the hand-over load, or with the skip comparator's offset above the amplifier's
       set point, the two set points fight and VCL cycles by about 15 mV over several
       microseconds.
     - moderate
     - No change: the trimmed amplifier offset is within 1.16 mV in 30 samples and the
       shallow trip sits 4.4 mV below the target at the tap, so the trip stays below the
       amplifier's set point unless the comparator's own offset exceeds about 3 mV.
     - ``make sweep-load`` at every corner and supply: at 0, 5 and 10 uA, and at 20 uA at
       ss_cold, VCL runs in a skip cycle whose cycle averages spread over 16 to 31 mV (55 mV
       at ss_cold, 3.3 V and 5 uA), period about 4.5 us at tt; the floor packet exceeds these
       loads, so the cycle is the skip regulation's own. Inside the 3 % band, listed as
       ``skip_cycle``.
   * - W4
     - An asynchronous flag could remove a VCL transfer without its charge.
     - moderate
     - Not applicable as built: the flag only moves the comparator's trip, and clock_gen's skip
       flop samples skip_req once for each charge and transfer.
     - ``clock_phases`` block bench; ``startup`` and ``load`` rows.

Review of the built converter
-----------------------------

A clean clone of commit 23c6f0e, with the stage and the seven driver cells drawn and simulated
extracted, was run as a new user would and its waveforms read. Every specification row with a
bench passed at every corner. The findings below concern the project around the design and
the converter's power. The sweep figures come from ``make sweep-load`` (stage and drivers
extracted, each run from the nearest stored point): 60 runs at commit bcd14ca and the twelve
35 uA runs again at commit 033a809 with 32 us from the heavier point, because 20 us had left VCL
8 to 13 mV short of its final value. They are recorded in doc/load_sweep.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - ``git clone`` then ``make typ`` stopped at once: there was no
       build/layout/dsdo_stage.gds, because the typ target built only the logic while its
       configuration simulates the drawn cells.
     - serious
     - ``typ`` depends on the layout too, as every target that runs a converter or stage
       bench does.
     - ``make typ`` in a fresh clone of commit 805e20a with an empty HOME: logic and layout
       built, then DDVDH 5.686 V, VCL -2.399 V, ripple 53.6 and 24.8 mV, in 844 s of wall
       time while a CI run shared the machine.
   * - W2
     - Efficiency falls with VCI at tt and full load: 55.3, 49.6 and 37.8 % at 2.8, 3.0 and
       3.3 V counting VCI and VCORE (56.4, 50.5 and 38.2 % counting VCI alone). Each VCL
       charge quarter takes the flying capacitor from its post-DDVDH voltage, about VCI less
       the DDVDH drop, down to VX, and the VB driver's follower sources the charge from VCI:
       charge_control draws 29.5, 63.2 and 185.0 uA at the three supplies.
     - moderate (stretch row)
     - None yet; the efficiency row stands in ``signoff/pending`` with these figures.
     - ``make sweep-load``: efficiency and each block's VCI current at 0 to 50 uA, every
       corner and supply. At tt and 3.3 V charge_control peaks at 220.1 uA at 20 uA of VCL
       load, where the demand sits at its floor.
   * - W3
     - The drivers' VCI current at no load rose from 36.9 to 59.0 uA at tt when the drawn
       leaf cells replaced the schematic ones.
     - minor
     - None needed; nothing is drawn wrong. The rise is the wiring capacitance that Magic
       extracts in the seven leaf cells, switched from VCI. At one stored point (tt, 3.0 V,
       5 uA on VCL, commit 23c6f0e's points) the drivers draw 35.87 uA with schematic leaf
       cells and 61.41 uA extracted. Runs with one group of extracted capacitors added to the
       schematic cells at a time split the 25.5 uA rise: the shifters and the and and or
       drivers 6.1 uA (and 0.8 uA of VCORE), the drive node of the ten bootstrapped drivers to
       the substrate 3.9 uA (about 3.1 uA of it the met3 bottom plates of the coupling
       capacitors), the other wiring of the bootstrapped drivers 13.3 uA, and 2.2 uA only when
       all are present. The deep n-well diodes, identical in both netlists, draw under 1 nA,
       and the devices match their schematics. A C x V x f count from the extracted netlists
       finds 21 of the 25.5 uA.
     - ``load`` runs with ``--schematic`` and extracted at that point, and the variant runs
       described, made outside CI at commit 23c6f0e (their netlist variants were not kept);
       the sweep's ``ivci_drivers_ua`` at every point (53.6 to 75.3 uA at tt).
   * - W4
     - A stored operating point in benches/op/ named no source, so after a change to a cell,
       a layout script, converter.inc or the logic the load and line-step benches resumed
       from a stale state without a word.
     - serious
     - Each stored point records a sha256 digest of the cells, the drawing scripts, the
       store deck, converter.inc, the logic and the corners; the resume refuses a point whose
       digest differs and names ``make ops``. The 28 points were remade with it.
     - tests/test_resume.py: one character of a cell, a layout script, the logic or
       converter.inc changed in a copy is refused, a point made from the copy is accepted,
       and every committed point matches the tree.
   * - W5
     - Released without load, VCL passes -2.49 V at tt and ss_cold for about 3 us and drifts
       back on the divider's current alone.
     - moderate
     - None yet (``release_overshoot`` in ``signoff/pending``): the tap lags VCL by about
       280 ns through the divider, so two floor packets land after VCL has crossed the skip
       trip.
     - ``noload`` bench from zero at every corner (rows unloaded_startup_time and
       unloaded_vcl).
