# leira-pump datasheet

leira-pump makes the two bias rails of a display driver from one 2.8 to 3.3 V supply: DDVDH,
about twice VCI and unregulated, and VCL, regulated at -2.40 V. Two 100 pF flying capacitors
take turns feeding both rails at 2 MHz. Every transistor is a 5 V device of the SKY130 kit, and
every passive is the kit's MIM capacitor or high-resistance poly.

The power stage (the switch stacks of both capacitors and the DDVDH pre-charge device) and the
gate drivers' seven leaf cells are drawn and simulated extracted (capacitance only); everything
else is schematic with estimated wire loads. Every figure below names its bench and run. The
converter's, the amplifier's and the power stage's figures come from one CI run (`bash .ci/run`
in a clean clone of commit 805e20a, `signoff run` on both configurations in signoff/); the load
sweep comes from `make sweep-load` on the same cells, and the inner loops from `make blocks` on
the cells of commit fec85ee, before the drivers were drawn. Figures that miss their limit are
marked and stand in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VCI | supply | 2.8 to 3.3 V, feeds the pump and every analog block |
| VCORE | supply | 1.6 to 1.95 V, clock generator and calibration logic |
| VREF | input | 1.2 V reference for the amplifier, the VB driver and the divider |
| GND | supply | ground and substrate |
| clk | input | 8 MHz clock at VCORE level |
| en | input | enable at VCORE level; low resets the calibration logic |
| DDVDH | output | about 2 VCI, up to 100 uA |
| VCL | output | -2.40 V, 0 to 50 uA |
| ready | output | high once calibration is done and both rails have been released |

## Operating conditions

| corner | process | VCI | temperature | VCORE | passives |
|---|---|---|---|---|---|
| tt | tt | 3.0 V | 27 C | 1.8 V | typical |
| ss_cold | ss | 2.8 V | -40 C | 1.6 V | high |
| ss_hot | ss | 2.8 V | 125 C | 1.6 V | high |
| ff_hot | ff | 3.3 V | 125 C | 1.95 V | low |

Full load is 100 uA from DDVDH and 50 uA from VCL (a resistor that draws 50 uA at -2.40 V). The
bench supplies each input through a real source impedance (1 ohm on VCI and VCORE, 100 ohm on
VREF, clk and en).

## Regulation

VCL is set in the charge quarter before each VCL transfer, where the VB driver holds the
flying capacitor's bottom plate at VB = VCI - VX. The error amplifier sets the demand for VX
from the divider tap, and VX never falls below a floor VX_min (2.51 to 2.53 V) set on a replica
of the driver. A comparator on the tap skips a capacitor's VCL charge and transfer when VCL has
run below its target. While the demand sits at the floor (light load) it trips 4.4 mV below the
target at the tap, 13 mV on VCL; once the demand has left the floor it trips only 15.4 mV below,
46 mV on VCL, so at full load no packet is skipped and the amplifier alone holds VCL, while a
load step down still stops one packet past -2.445 V.

## Start-up sequence

The calibration logic counts 8 MHz clock cycles from the enable:

| step | cycles | what happens |
|---|---|---|
| settle | 16 | amplifier parked, trim reference settles |
| trim search | 5 x 16 | one bit a trial, MSB first; each trial resets the first stage for 4 cycles and strobes the latch at cycle 12 |
| DDVDH start | 24 | pump on, VCL held off, amplifier parked at its lowest demand |
| VCL release | 24 | VCL packets from the VX floor; skipping allowed after 8 cycles |
| run | | amplifier let go, ready high |

The load and line-step benches start from operating points stored by `make ops` at each corner,
supply and VCL load (the logic resumes in its run state with the stored trim code); the
start-up, typ and no-load benches run the whole sequence from all nodes at 0 V.

## Outputs under load (`load` deck, from stored operating points, stage and drivers extracted)

The figures below come from the `load` bench of the CI run of commit 805e20a, on the drawn stage
and driver cells extracted and from the points remade with their digests. The runs of
`make sweep-load` at commit bcd14ca that start from a point stored at their own load are the
same simulations and gave the same figures; the full-load figures at 3.0 V and the block
currents are read from them. Each regulated figure is the worst 500 ns cycle average over the last
10 us of the run (DDVDH its lowest, VCL the one farthest from -2.40 V); ripple is the peak to
peak over the same window. Efficiency is the output power over the power drawn from VCI and
VCORE together, with the VCI-only figure beside it.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DDVDH at VCI 2.8 V, full load | at least 4.80 V | 5.283 V | 5.314 V | 5.287 V | 5.243 V |
| VCL, VCI 2.8 V, no load | -2.472 to -2.328 V | -2.433 V | -2.438 V | -2.434 V | -2.433 V |
| VCL, VCI 2.8 V, 50 uA | -2.472 to -2.328 V | -2.402 V | -2.402 V | -2.401 V | -2.398 V |
| VCL, VCI 3.3 V, no load | -2.472 to -2.328 V | -2.432 V | -2.434 V | -2.433 V | -2.428 V |
| VCL, VCI 3.3 V, 50 uA | -2.472 to -2.328 V | -2.403 V | -2.407 V | -2.401 V | -2.402 V |
| VCL drift over the window, full load at the corner's VCI | printed | 0.0 mV | 0.9 mV | -1.0 mV | -0.7 mV |
| DDVDH ripple, full load, worst of 2.8, 3.0 and 3.3 V | at most 150 mV | 61.8 mV | 54.7 mV | 49.4 mV | 67.0 mV |
| VCL ripple, full load, worst of 2.8, 3.0 and 3.3 V | at most 150 mV | 29.5 mV | 34.3 mV | 22.9 mV | 30.3 mV |
| efficiency, full load at the corner's VCI (stretch, tt) | at least 60 % | 49.6 % (missed) | 56.5 % | 55.7 % | 39.5 % |
| the same counting VCI only | printed | 50.5 % | 57.3 % | 56.6 % | 40.1 % |
| VX at the end of each VCL charge quarter, full load at the corner's VCI | printed | 2.601 to 2.604 V | 2.577 to 2.581 V | 2.607 to 2.609 V | 2.637 to 2.639 V |
| largest charge sunk by the VB pull-down in a quarter, VCI 2.8 V, full load | printed | 11.2 pC | 6.8 pC | 10.0 pC | 17.0 pC |
| highest peak of S2's inner node above VCORE, any supply and load | printed | 0.17 V | 0.39 V | 0.29 V | -0.06 V |
| largest cycle average of current fed into VCORE | printed | -11.0 uA | -9.6 uA | -10.2 uA | -12.9 uA |

At no load VCL rests 28 to 38 mV beyond -2.40 V, where floor packets and skipping balance. At
full load every VCL packet is delivered (40 in each 10 us window) and the amplifier alone holds
VCL. The current into VCORE is negative in every run, so S2's inner node, which rises up to
0.39 V above VCORE at ss_cold, feeds nothing into it. The efficiency row is read at tt and
3.0 V; at 2.8 V the same corner gives 55.3 % and at 3.3 V 37.8 % (56.4 and 38.2 % counting VCI
only), because the VB driver's follower sources each VCL charge quarter's charge from VCI
(charge_control draws 29.5, 63.2 and 185.0 uA at the three supplies).

### Supply current by block, full load

At each corner's own supply and full load, from the same runs:

| block | tt, 3.0 V | ss_cold, 2.8 V | ss_hot, 2.8 V | ff_hot, 3.3 V |
|---|---|---|---|---|
| power stage with its wells, VCI | 316.5 uA | 311.2 uA | 311.8 uA | 324.4 uA |
| gate drivers and enables, VCI | 66.4 uA | 60.6 uA | 62.9 uA | 79.4 uA |
| error amplifier, VCI | 8.8 uA | 7.9 uA | 7.6 uA | 10.0 uA |
| charge_control, VCI | 63.2 uA | 26.4 uA | 27.5 uA | 149.5 uA |
| VCI total | 454.9 uA | 406.2 uA | 409.8 uA | 563.3 uA |
| VCORE total | 12.5 uA | 10.8 uA | 11.5 uA | 14.6 uA |

## Load sweep (`make sweep-load`, stage and drivers extracted)

VCL is loaded at 0, 5, 10, 20, 35 and 50 uA with DDVDH at 100 uA, at every corner and at 2.8,
3.0 and 3.3 V, each run from the stored point nearest in load (12 us from a point at its own
load, 20 us from a lighter one, 32 us from a heavier one). The full table, with drift, the
spread of the cycle averages, the packets delivered and the VCI current by block, is in
doc/load_sweep.md, made with the plot below by `python3 -m leirapump.sweep` from the runs of
commit bcd14ca (60 points) and the 35 uA points rerun with 32 us at commit 033a809.

![load sweep](load_sweep.png)

- VCL stays inside the 3 % band at every point, from -2.458 V (ss_cold, 3.3 V, 5 uA) to
  -2.391 V, and no ripple exceeds 62.5 mV on VCL or 67.6 mV on DDVDH.
- At 0, 5 and 10 uA at every corner, and at 20 uA at ss_cold, VCL runs in a skip cycle: the
  floor packet carries more charge than the load takes, VCL crosses the skip trip, packets are
  skipped until it comes back, and 2 to 37 of the 40 packets in the window are delivered. The
  cycle averages spread over 16 to 31 mV (55 mV at ss_cold, 3.3 V and 5 uA), with a period of
  about 4.5 us at tt, 3.0 V and 10 uA. This is a limit cycle of the skip regulation, inside the
  band, and it stands in `signoff/pending` (skip_cycle).
- At 20 uA elsewhere the demand sits at its floor (VX 2.517 to 2.530 V at tt) and every packet
  is delivered, so VCL rests about 11 mV beyond -2.40 V with no cycle.
- Efficiency is lowest between 20 and 35 uA, where VX sits at or near its floor and the follower sources the most
  (charge_control 220.1 uA at tt and 3.3 V).

## Whole converter (from zero, extracted stage)

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| enable to both rails within 2 % | at most 40 us | 19.9 us | 22.2 us | 21.2 us | 20.9 us | `startup` |
| DDVDH at the end of start-up | at least 4.80 V | 5.687 V | 5.317 V | 5.290 V | 6.246 V | `startup` |
| VCL at the end of start-up | -2.472 to -2.328 V | -2.399 V | -2.399 V | -2.400 V | -2.399 V | `startup` |
| largest voltage between two terminals of any device | at most 5.5 V | 4.42 V | 4.23 V | 4.20 V | 4.86 V | `startup` |
| VCL excursion, 100 mV VCI step in 1 us | at most 30 mV | 24.1 mV | 20.9 mV | 25.0 mV | 21.0 mV | `linestep` |
| VCI current, no load, 3.0 V | at most 200 uA | 141.1 uA | 119.5 uA | 125.1 uA | 188.1 uA | `noload` |
| unloaded start-up, enable to both rails within 2 % | at most 40 us | 25.6 us | 30.9 us | 25.7 us | 21.5 us | `noload` |
| VCL after an unloaded start-up | -2.472 to -2.328 V | -2.431 V | -2.440 V | -2.432 V | -2.428 V | `noload` |
| S4 off source-gate voltage, no load | printed | 0.050 V | 0.043 V | 0.040 V | 0.055 V | `noload` |
| S6 off gate-source voltage, no load | printed | -0.465 V | -0.274 V | -0.283 V | -0.731 V | `noload` |
| DDVDH, start-up and full load | at least 4.80 V | 5.686 V | | | | `typ` |
| VCL, start-up and full load | -2.472 to -2.328 V | -2.399 V | | | | `typ` |

The no-load current is limited at tt only; the other corners are printed at their own supply.

### Supply current by block, no load

Zero-volt sense sources in the top level split each supply by block, and the `noload` bench
prints them beside the total, which their sum must match within 1 %. The DDVDH output capacitor
returns to VCI through the stage's sense source, so its current is counted with the stage.

| block | VCI, tt | VCI, ss_cold | VCI, ss_hot | VCI, ff_hot |
|---|---|---|---|---|
| power stage with its wells | 35.1 uA | 30.5 uA | 31.9 uA | 42.0 uA |
| gate drivers and enables | 59.0 uA | 54.2 uA | 55.6 uA | 70.4 uA |
| error amplifier | 8.8 uA | 7.9 uA | 7.6 uA | 10.0 uA |
| charge_control (VB driver, floor, skip) | 38.2 uA | 26.8 uA | 30.0 uA | 65.6 uA |
| total | 141.1 uA | 119.5 uA | 125.1 uA | 188.1 uA |
| VCORE total (clock generator) | 11.1 (9.8) uA | 9.6 (8.4) uA | 10.3 (9.0) uA | 13.2 (11.6) uA |

Each column is at its corner's own supply. On VCORE the rest is the drivers' shifters (1.2 to
1.5 uA); the stage, the amplifier, charge_control and the logic's output buffers draw under
0.01 uA. With the schematic drivers the drivers drew 36.9 uA at tt (commit 705649f). The rise
to 59.0 uA is the wiring capacitance that extraction adds in the seven leaf cells, switched from
VCI: at one stored point (tt, 3.0 V, 5 uA) the drivers draw 35.9 uA with schematic leaf cells
and 61.4 uA extracted, of which 6.1 uA is in the shifters and the and and or drivers, 3.9 uA on
the bootstrapped drivers' drive nodes to the substrate (mostly the met3 bottom plates of the
coupling capacitors), and 13.3 uA in the rest of their wiring (design review, review of the
built converter, W3).

The `typ` run's VCL drifts by 0.8 mV over its last 10 us. The stress figure counts every
transistor, MIM capacitor and poly resistor of the IP over the whole start-up run, first
transfers included. The line-step excursion is read on the raw rail, ripple included. Released without load, VCL passes -2.472 V for about 2 us
(-2.48 V at tt) and comes back on the divider's current, which sets the unloaded start-up time
at ss_cold (listed).

## Error amplifier

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| offset after the trim search | within 2 mV | 0.31 mV | 0.29 mV | -0.12 mV | 0.40 mV | `offset` |
| offset before the trim (mid code) | printed | 0.31 mV | 0.29 mV | -0.12 mV | 0.41 mV | `offset` |
| code found | | 16 | 16 | 16 | 16 | `offset` |
| offset after trim, 30 mismatch samples at tt | within 2 mV each | -1.23 to +1.12 mV, none outside | | | | `offset` |
| offset after the search from the high rail | within 2 mV | 0.31 mV | 0.29 mV | -0.12 mV | 0.40 mV | `offset_high` |
| code found from the high rail | | 16 | 16 | 16 | 16 | `offset_high` |
| best code of a slow trim sweep, its offset | within 2 mV | 16, 0.33 mV | 16, 0.29 mV | 16, -0.09 mV | 16, 0.44 mV | `trim_sweep` |
| VCL loop phase margin | at least 45 deg | 78.3 deg | 80.0 deg | 82.9 deg | 78.7 deg | `amp_ac` |
| VCL loop crossover | | 24.6 kHz | 23.0 kHz | 16.0 kHz | 24.9 kHz | `amp_ac` |

The `amp_ac` bench represents the switched stage by its average (VX inverted onto VCL through
4.2 kohm into 300 pF after 250 ns) at full load, as its deck states. Untrimmed offsets in the 30
samples run from about -12 to +13 mV. The offset bench reads the trimmed offset as the tap
voltage at which the amplifier's output stops moving, from its slopes at +4 and -4 mV. The
search runs from both rails: `offset` holds the tap at -0.3 V for 12 us before the enable, so
the output starts near ground, and `offset_high` at +0.8 V, where the divider holds it while VCL
is still at 0 V, so it starts near VCI. `trim_sweep` drives all 32 codes into the amplifier in
normal operation and reads the offset at each the same way. The comparison of the
codes over 30 mismatch samples comes from runs on the schematic at commit 705649f, ahead of the
CI run: at tt the codes from both rails agree in every sample, and the search ends on the
sweep's best code in 25 and one code away in 5 (residual up to 1.22 mV, listed).

## Inner loops and biases (`benches/blocks/loops.toml`, `make blocks`, schematic)

Each loop is cut at a gate and its gain read by double injection with the loop's own load on
both sides. The VB driver's paths cannot be cut within a charge quarter, so they are given as
the time that a 100 pF flying capacitor arriving 0.15 V off its target takes to come within 2 %.
Start-up times run from the end of the supply ramps (VCI and VREF together over 1 us, over
10 us, and VREF 10 us after VCI) to within 1 % of the final current; the worst of the three is
shown. These benches run outside CI.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| error_amp bias loop, phase margin | at least 45 deg | 87.6 deg | 88.1 deg | 88.3 deg | 87.3 deg |
| trim reference loop, phase margin | at least 45 deg | 59.2 deg | 59.1 deg | 68.4 deg | 62.3 deg |
| charge_control bias loop, phase margin | at least 45 deg | 87.8 deg | 88.3 deg | 88.4 deg | 87.5 deg |
| VX floor servo, phase margin | at least 45 deg | 63.1 deg | 61.4 deg | 66.0 deg | 65.3 deg |
| VB sink path, settling | at most 125 ns | 155.8 ns (missed) | 143.4 ns (missed) | 117.9 ns | 131.9 ns (missed) |
| VB source path, settling | at most 125 ns | 118.4 ns | 602.4 ns (missed) | 94.2 ns | 245.2 ns (missed) |
| error_amp bias start | at most 5 us | 0.82 us | 1.56 us | 0.90 us | 0.36 us |
| charge_control bias start | at most 5 us | 0.84 us | 1.59 us | 0.92 us | 0.37 us |
| trim unit start | at most 5 us | 2.72 us | 4.38 us | 4.09 us | 2.58 us |
| VX floor start | at most 10 us | 5.66 us | 7.07 us | 7.70 us | 5.23 us |

Every bias starts from zero in each case. The VB paths' settling limit is the project's own
(the 125 ns quarter); the misses stand in `signoff/pending`.

## Crossings of the ranges (`benches/crossings.toml`, `make crossings`, schematic)

Each block's shortest bench at the crossings that the four corners leave out: slow and cold at
3.3 V (VCORE 1.95 V), fast and hot at 2.8 V (VCORE 1.6 V), and the passives against the
transistors at 27 C (ss with resistors and capacitors low, ff with them high). Every bench ran
and worked at every crossing; the clock generator's bench is not in this set, because its deck
has no VCI supply and the crossings configuration needs one.

| figure | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | bench |
|---|---|---|---|---|---|
| calibration decisions right (of 6) | 6 | 6 | 6 | 6 | `amp_cal` |
| trim range, smallest and largest step | 23.2 mV, 1.48 to 1.63 mV over the four | | | | `amp_dac` |
| skip trip at the floor / above it | -4.34 / -15.48 mV | -4.47 / -15.76 mV | -4.71 / -15.65 mV | -4.29 / -15.40 mV | `skip_threshold` |
| VX_min; parked demand and flag above it | 2.519 V; 6.0, 29.9 mV | 2.523 V; 4.4, 21.3 mV | 2.512 V; 4.1, 24.1 mV | 2.531 V; 0.6, 26.4 mV | `vb_park` |
| flying capacitor off VB at the end of a sink / source quarter | -10.4 / 14.6 mV | 1.6 / -4.4 mV | -1.6 / 8.0 mV | -16.6 / 1.4 mV | `vbdrv_step` |
| largest stress of S4 in the drivers and stage | 4.48 V | 3.84 V | 3.69 V | 4.54 V | `stage_drive` |
| VX floor start, worst of the three ramps | 6.63 us | 5.53 us | 4.30 us | 7.43 us | `bias_start` |

At ff_passives_high the floor sits at 2.531 V, so the VX of 2.55 V at which `vbdrv_step` reads
the skip trip is below the flag's threshold and the trip read there is the shallow one.

## Power stage (`signoff/power_stage.toml`, extracted)

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| worst DDVDH-path switch (S1, S3, S4) at its own gate drive | at most 350 ohm | 212.1 ohm | 199.2 ohm | 305.7 ohm | 227.0 ohm |

The stage is 219.0 x 64.8 um (14,199 um2), with zero DRC errors in Magic and the kit's KLayout
deck and an LVS match in netgen; its extracted wiring adds 1.81 pF. The flying and output
capacitors (800 pF of MIM, about 0.4 mm2) are not drawn yet.

![power stage layout](layout.png)

The gate drivers' seven leaf cells are drawn too (layout/gate_drivers.py), each with zero DRC
errors in both decks and an LVS match, and the converter's benches simulate them extracted. Each
cell is one row of devices over a channel of metal-3 tracks, with its coupling capacitors below.
Areas and extracted wiring from `signoff run signoff/power_stage.toml`:

| cell | size | area | wiring |
|---|---|---|---|
| gate_drivers_shifter | 28.1 x 19.9 um | 559 um2 | 44 fF |
| gate_drivers_and | 27.1 x 24.2 um | 657 um2 | 52 fF |
| gate_drivers_or | 27.1 x 28.2 um | 766 um2 | 59 fF |
| gate_drivers_up | 79.0 x 98.6 um | 7,790 um2 | 564 fF |
| gate_drivers_up_hold | 87.2 x 102.0 um | 8,893 um2 | 603 fF |
| gate_drivers_down_vb | 83.0 x 108.3 um | 8,989 um2 | 613 fF |
| gate_drivers_down_hold | 77.9 x 67.0 um | 5,218 um2 | 327 fF |

The converter holds 18 shifters (two of them in gate_enables), four each of the and, or and
down_vb drivers, and two each of the up, up_hold and down_hold drivers. In the U cell below the 7 pF coupling capacitor fills the lower part.

![U driver layout](layout_driver.png)

## Not met

- Efficiency at full load is 49.6 % at tt and 3.0 V, counting VCI and VCORE, against the 60 %
  stretch goal (50.5 % counting VCI only), with the stage and drivers extracted
  (`make sweep-load` at commit bcd14ca).
- At 0 to 10 uA on VCL, and at 20 uA at ss_cold, VCL runs in a skip cycle of 16 to 31 mV of
  cycle average (55 mV at ss_cold, 3.3 V and 5 uA), inside the 3 % band (`make sweep-load`).
- The project's own load-step rows (make loadstep, outside CI) miss at tt, ss_hot and ff_hot:
  the cycle-averaged excursion reaches +106.6 mV at ff_hot against 72 mV, because the demand
  winds below its floor at light load.
- The VB driver's sink and source paths settle in up to 156 and 602 ns against the project's
  125 ns quarter (make blocks).
- The real-number model and the logic's own bench, reset test and OpenROAD flow are not built
  yet.

Each stands in `signoff/pending` with its reason.
