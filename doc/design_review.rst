Design review
=============

The plan of leira-pump was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. Each finding below has its failing case, its
severity, the fix that went into the plan, and the bench or test that covers it now. "Schematic"
means the transistor netlist with estimated wire loads; nothing is extracted yet. Where a run
is named, its figures are the ones that the last ``signoff run signoff/leira_pump.toml`` printed
and that stand in ``signoff/pending`` when unmet.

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
     - In calibration the Miller capacitor is out, the inputs are shorted, the output is
       reset to the latch threshold before each trial and a clocked latch reads it; the bit
       passes a two-flop synchroniser; 2 us a bit.
     - ``offset`` bench at every corner and over 30 mismatch samples, with the real search
       in the loop and the output driven to the low rail first: 0.10 mV at tt and -0.76 mV at
       ff_hot, but -14.1 mV at ss_cold, 2.34 mV at ss_hot and 9 of 30 samples outside 2 mV
       (listed). The start from the high rail (block bench only) and the comparison with a
       slow trim sweep are not built yet (listed).
   * - R2
     - A source-only VB driver cannot sink the 14 to 19 pC that each VCL charge quarter
       must sink at slow corners, 2.8 V and full load; VCL ends near -2.29 V and VX follows
       VCI.
     - serious
     - Push-pull VB driver: NMOS follower plus an NMOS pull-down in the A domain, class AB.
     - ``load`` bench at ss_cold and ss_hot, 2.8 V and full load: VCL -2.479 V (missed,
       listed) and -2.387 V. The per-quarter print of VX and sunk charge is not built yet
       (listed); the block bench ``vbdrv_step`` sinks 32.5 pC at ss_hot.
   * - R3
     - The coupling capacitors of S4 and S6 are empty at their first off edge, so their
       gates swing 6.6 V and 5.9 V against the plates at ff_hot.
     - serious
     - S4 and S6 are parked on while the pump or VCL is disabled, so their coupling
       capacitors hold VCI before the first off edge.
     - ``startup`` bench at every corner from all nodes at 0 V, ``stress_v`` over the whole
       run including the first transfers: 4.81 V at tt, 4.44 V at ss_cold, 4.45 V at
       ss_hot, 5.21 V at ff_hot.
   * - R4
     - Either supply can feed the other through a well when one comes up first.
     - moderate
     - N1's p-well on VCI; a VCORE-present detector holds the VB follower and the shifters.
     - Power-up sequencing bench not built yet (listed).
   * - R5
     - A shorted DDVDH puts 2 VCI across S4's outer gate.
     - moderate
     - DDVDH undervoltage detector stops the pump and parks S4.
     - Short-circuit bench not built yet (listed).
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
     - ``linestep`` bench at every corner, full load: 32, 38, 29 and 64 mV at tt, ss_cold,
       ss_hot and ff_hot; three corners missed (listed).
   * - O3
     - N2 closing before P2v lifts S2's inner node to VCI and forward-biases P2v into VCORE.
     - moderate
     - P2 closes before N2 and opens after it.
     - Phase order in ``benches/blocks/clock_phases.sp``; the print of the inner node in the
       load bench is not built yet (listed).
   * - O4
     - With a coupling ratio of 0.9, S4's outer gate stops 0.3 V short of DDVDH at ff_hot
       and the switch leaks.
     - moderate
     - k at least 0.95, or the off level clamped.
     - Gate-source print in the no-load bench not built yet (listed).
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
     - ``load`` bench (``ddvdh_full_load``): 5.24 to 5.31 V over the four corners at 2.8 V;
       ``size.py`` prints each size at every corner.
   * - B3
     - The doubler draws its DDVDH load twice from VCI; efficiency is about 45 %.
     - moderate
     - Budget corrected; the stretch row stays unmet.
     - ``load`` bench efficiency figure at tt: 52 % (stretch row, missed).
   * - B4
     - An undervoltage detector at VCI - 1 V never releases at ss_cold with load.
     - serious
     - Trip near VCI/2 with hysteresis.
     - ``startup`` bench at ss_cold, 2.8 V, both loads from t = 0: both rails within 2 %
       after 36.7 us, DDVDH 5.31 V.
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
     - Skipping is held off for 80 clock cycles (10 us) after the VCL release, and the
       amplifier stays parked at its lowest demand until the release, so VCL comes in from
       above instead of overshooting.
     - ``startup`` runs at full load only; the unloaded start-up run is not built yet
       (listed).
   * - S3
     - Disabling a running converter parks S4 and S6 on while DDVDH and VCL are still up,
       which connects both flying capacitors between the rails and overstresses them on
       re-enable.
     - serious
     - Not fixed yet: S4 and S6 must stay off on disable until the rails have discharged.
     - Disable and re-enable stress bench not built yet (listed).
   * - S4
     - A 200 kHz crossover ignores the pump's own output pole near 140 kHz and its 250 ns of
       delay; an AC bench with frozen switches cannot see them.
     - serious
     - Crossover aimed at 50 kHz; the ``amp_ac`` bench represents the stage by its average
       (pole and delay).
     - ``amp_ac`` bench. The pump lag measured from a transistor transient at each corner
       is not built yet (listed).
   * - S5
     - Nothing limits VB: with the load removed the amplifier drives VB up to about 2.2 V,
       P2v conducts with its gate at GND and forward-biases its n-well.
     - serious
     - The VB driver clamps its follower gate so that VB stays below about 0.9 V, and holds
       it at GND while VCL is disabled (calibration included).
     - Block bench ``benches/blocks/vbdrv_step.sp``; a converter run with the load removed is
       not built yet (listed).
