# leira-pump datasheet

leira-pump makes the two bias rails of a display driver from one 2.8 to 3.3 V supply: DDVDH,
about twice VCI and unregulated, and VCL, regulated at -2.40 V. Two 100 pF flying capacitors
take turns feeding both rails at 2 MHz. Every transistor is a 5 V device of the SKY130 kit, and
every passive is the kit's MIM capacitor or high-resistance poly.

The power stage (the switch stacks of both capacitors and the DDVDH pre-charge device) and the
gate drivers' seven leaf cells are drawn and simulated extracted (capacitance only); everything
else is schematic with estimated wire loads. Every figure below names its bench and run. The
converter's, the amplifier's, the model's, the logic's and the power stage's figures come from
one CI run (`bash .ci/run` in a clean clone of commit 8382e60, `signoff run` on both
configurations in signoff/); the load sweep comes from `make sweep-load` on the same cells, and
the inner loops from `make blocks` on the cells of commit fec85ee, before the drivers were
drawn. Figures that miss their limit are marked and stand in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| VCI | supply | 2.8 to 3.3 V, feeds the pump and every analog block |
| VCORE | supply | 1.6 to 1.95 V, clock generator and calibration logic |
| VREF | input | 1.2 V reference for the amplifier, the VB driver and the divider |
| GND | supply | ground and substrate |
| clk | input | 8 MHz clock at VCORE level |
| en | input | enable at VCORE level; low resets the calibration logic. Raise it only once VCI is within 2.8 to 3.3 V and VCORE, VREF and clk are present, and take it low whenever VCI leaves that range. |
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

## Specification summary

Every row of the specification, worst over the four corners (and over the row's supplies and
loads), from the CI run named in the introduction. "Extracted" means the power stage and the
gate drivers' leaf cells extracted with every other block schematic; "schematic" means blocks
that are not drawn; "model" means the real-number model. The tables further down give every
corner.

| row | limit | worst | where | margin | from | bench |
|---|---|---|---|---|---|---|
| DDVDH at 2.8 V, full load | at least 4.80 V | 5.243 V | ff_hot | 0.443 V | extracted | `load` |
| VCL, 2.8 and 3.3 V, 0 and 50 uA | -2.472 to -2.328 V | -2.438 V | ss_cold, 2.8 V, 0 uA | 34 mV | extracted | `load` |
| DDVDH ripple, full load | at most 150 mV | 67.0 mV | ff_hot | 83 mV | extracted | `load` |
| VCL ripple, full load | at most 150 mV | 30.2 mV | ff_hot | 120 mV | extracted | `load` |
| efficiency, full load, tt (stretch) | at least 60 % | 49.6 % | tt | missed by 10.4 points | extracted | `load` |
| trimmed offset | within 2 mV | 0.40 mV | ff_hot | 1.60 mV | schematic | `offset` |
| trimmed offset, 30 mismatch samples | within 2 mV | -1.23 mV | tt, sample 6 | 0.77 mV | schematic | `offset` |
| VCL loop phase margin | at least 45 deg | 78.3 deg | tt | 33.3 deg | schematic, averaged stage | `amp_ac` |
| VCL excursion, 100 mV line step | at most 30 mV | 25.0 mV | ss_hot | 5.0 mV | extracted | `linestep` |
| VCI current, no load, tt | at most 200 uA | 141.1 uA | tt | 58.9 uA | extracted | `noload` |
| enable to both rails within 2 % of final | at most 40 us | 22.2 us | ss_cold | 17.8 us | extracted | `startup` |
| DDVDH at the end of start-up | at least 4.80 V | 5.290 V | ss_hot | 0.490 V | extracted | `startup` |
| VCL at the end of start-up | -2.472 to -2.328 V | -2.399 V | ff_hot | 71 mV | extracted | `startup` |
| largest terminal voltage of any device | at most 5.5 V | 4.86 V | ff_hot | 0.64 V | extracted | `startup` |
| DDVDH, whole converter at typical | at least 4.80 V | 5.686 V | tt | 0.886 V | extracted | `typ` |
| VCL, whole converter at typical | -2.472 to -2.328 V | -2.399 V | tt | 71 mV | extracted | `typ` |
| model VCL less transistor VCL, full load | at most 20 mV | 1.49 mV | ss_cold | 18.5 mV | model against extracted | `model` |
| logic bench failures | 0 | 0 | | | RTL around the model | `logic` |
| unknown outputs after reset | 0 | 0 | | | RTL, Icarus | `logic` |
| routing and DRC violations of the logic | 0 | 0 | | | OpenROAD flow | `flow` |
| setup / hold slack, slow corner | at least 0 | 9.25 / 0.154 ns | | 0.154 ns | OpenROAD flow | `flow` |
| setup / hold slack, fast corner | at least 0 | 9.80 / 0.157 ns | | 0.157 ns | OpenROAD flow | `flow` |
| unloaded start-up (project row) | at most 40 us | 30.9 us | ss_cold | 9.1 us | extracted | `noload` |
| VCL after an unloaded start-up (project row) | -2.472 to -2.328 V | -2.440 V | ss_cold | 32 mV | extracted | `noload` |
| trimmed offset, search from the high rail (project row) | within 2 mV | 0.40 mV | ff_hot | 1.60 mV | schematic | `offset_high` |
| best offset of the 32-code sweep (project row) | within 2 mV | 0.44 mV | ff_hot | 1.56 mV | schematic | `trim_sweep` |
| worst DDVDH-path switch (power stage) | at most 350 ohm | 305.7 ohm | ss_hot | 44.3 ohm | extracted | `stage_ron` |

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

The calibration logic counts 8 MHz clock cycles from the enable. The counts assume that both
supplies, VREF and clk are present at the enable. Raised while VCI is still rising, or held high
through a loss of VCI, the enable leaves the amplifier wound up and VCL outside its 3 % band long
after VCI is back. Both cases fail.

| step | cycles | what happens |
|---|---|---|
| settle | 16 | amplifier parked, trim reference settles |
| trim search | 5 x 16 | one bit a trial, MSB first; each trial resets the first stage for 4 cycles and strobes the latch at cycle 12 |
| DDVDH start | 24 | pump on, VCL held off, amplifier parked at its lowest demand |
| VCL release | 24 | VCL packets from the VX floor; skipping allowed after 8 cycles |
| run | | amplifier let go, ready high |

With the 3-cycle synchroniser delay the search ends 12.4 us after the enable, DDVDH starts
then and VCL is released 3 us later; both rails are within 2 % of their final values 19.9 to
22.2 us after the enable (`startup` bench, below). The plot shows both rails from all nodes at
0 V with full load on both from the start, enable at 2 us, made by `make startup-png` from the
`startup` runs of the CI run.

![both rails through start-up](startup.png)

The load and line-step benches start from operating points stored by `make ops` at each corner,
supply and VCL load (the logic resumes in its run state with the stored trim code); the
start-up, typ and no-load benches run the whole sequence from all nodes at 0 V.

## Outputs under load (`load` deck, from stored operating points, stage and drivers extracted)

The figures below come from the `load` bench of the CI run of commit 8382e60 (the CI run of
805e20a, on the same cells, printed the same figures), on the drawn stage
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

## Model (`model` bench, `make model`)

rtl/model/leira_pump_model.sv is a real-number SystemVerilog model of the converter. It steps
one 125 ns quarter at a time: in each quarter a flying capacitor relaxes toward its target
through its path's resistance for the 115 ns on-time, with the series capacitance in a transfer
onto an output capacitor, which gives the charge of each packet (the steady state of this is the
analysis of "Liquid Crystal Display (LCD) Supplied by Highly Integrated Dual-Side Dual-Output
Switched-Capacitor DC-DC Converter With Only Two Flying Capacitors", Section III-B). The
amplifier integrates the tap less its trimmed residual into VX, which stops at VX_min, the skip
comparator reads the tap before each VCL charge, and the real rtl/cal_logic.sv runs the start-up
around the amplifier's model, so the model finds its own trim code. VCI is counted as the
circuit draws it: the DDVDH charge quarter refills the capacitor through S1, the DDVDH transfer
draws its packet through S3, a VCL charge quarter draws only when it raises the capacitor, and
the drive, the stage's plates and wells and the biases add their currents.

The `model` bench fits the model at each corner from block runs through the corner's netlist:
the four switch paths at their real gate drive and the divider (DC), the stage with its clock,
drivers and flying capacitors running with DDVDH, VCL and VB held by sources at two levels each
(output conductance to each rail and the drivers' currents), and the amplifier with
charge_control (offset at code 16, trim step, integrator gain, VX floor, bias currents). It
then runs the model and the transistor converter at full load at the corner's own VCI, the
latter from its stored operating point, and compares the two over the same last 10 us. CI runs
it at every corner; the figures below are from the `model` bench of the CI run named in the
introduction, on the drawn stage and drivers, extracted.

| figure | tt, 3.0 V | ss_cold, 2.8 V | ss_hot, 2.8 V | ff_hot, 3.3 V |
|---|---|---|---|---|
| model VCL less transistor VCL (limit 20 mV) | 1.26 mV | 1.49 mV | 0.19 mV | 1.02 mV |
| VCL, model / transistor | -2.3991 / -2.4003 V | -2.3991 / -2.4006 V | -2.4004 / -2.4006 V | -2.3991 / -2.4002 V |
| DDVDH, model / transistor | 5.693 / 5.686 V | 5.325 / 5.317 V | 5.301 / 5.289 V | 6.251 / 6.246 V |
| VCI current, model / transistor | 469.5 / 454.9 uA | 406.2 / 406.2 uA | 408.2 / 409.8 uA | 572.7 / 563.3 uA |
| efficiency, model / transistor | 48.2 / 49.6 % | 56.5 / 56.5 % | 56.0 / 55.7 % | 38.8 / 39.5 % |
| VX at the end of the VCL charge, model / transistor | 2.591 / 2.601 V | 2.569 / 2.577 V | 2.596 / 2.607 V | 2.624 / 2.637 V |
| trim code, model / stored point | 16 / 16 | 16 / 16 | 16 / 16 | 16 / 16 |

Fitted parameters:

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DDVDH charge / transfer path | 160 / 370 ohm | 158 / 377 ohm | 246 / 574 ohm | 170 / 376 ohm |
| VCL charge / transfer path | 159 / 566 ohm | 153 / 519 ohm | 245 / 898 ohm | 178 / 687 ohm |
| offset at code 16, trim step | 0.31 mV, -1.564 mV | 0.30 mV, -1.507 mV | -0.12 mV, -1.593 mV | 0.29 mV, -1.642 mV |
| amplifier Gm over Miller capacitor | 0.347 /us | 0.297 /us | 0.258 /us | 0.396 /us |
| VX slope per volt at the tap | 0.471 /us | 0.399 /us | 0.293 /us | 0.541 /us |
| VX_min | 2.521 V | 2.507 V | 2.516 V | 2.527 V |
| drivers, VCI | 67.0 uA | 61.5 uA | 63.3 uA | 79.4 uA |
| amplifier and charge_control bias, VCI | 37.1 uA | 33.9 uA | 33.7 uA | 45.5 uA |
| stage plates and wells, VCI | 21.3 uA | 21.3 uA | 31.0 uA | 23.4 uA |
| rail current not explained by the paths, DDVDH / VCL | 14.0 / 15.6 uA | 12.1 / 14.5 uA | 9.5 / 10.4 uA | 16.2 / 16.9 uA |

The DC path resistances are scaled (by 0.89 to 1.08) so that the model's output conductance to
each rail matches the held-rail run, and what the paths still leave out of each rail's current
at the full-load levels is carried as a loss current on that rail. The model does not hold the
VB driver's own impedance (the VCL charge path is fitted with VB held by a source), and it takes
the skip trips (-4 and -15 mV at the tap) and the latch offset (zero) as fixed values. VCL at
full load is set by the loop, so it agrees within 1.5 mV; DDVDH agrees within 12 mV and the
VCI current within 3.2 %.

`make model-sweep` runs the fitted model over DDVDH loads of 0 to 100 uA and VCL loads of 0 to
100 uA at every corner (doc/model_efficiency.md). The plot sets its VCL and efficiency at
100 uA on DDVDH beside the transistor points of `make sweep-load` (commit bcd14ca, the 35 uA
points from 033a809). From 35 to 50 uA on VCL the two agree within about 1.5 points of
efficiency. Below that they part:

- At 20 uA and below, the model's VCL mean lies between -2.398 and -2.415 V and the transistors'
  between -2.392 and -2.427 V, in their skip cycle, because the model's skip trips and floor
  packet are nominal, not fitted.
- The model's efficiency stays near its full-load figure (46 % at tt) where the transistors'
  rises to 55 % at no load on VCL (50 against 39 % at ff_hot). Its rail loss currents are fitted at full load and drawn at
  every load, while the transistors' losses fall with the packets that they skip.

The model is therefore fit for the full-load figures and the trends above about 35 uA on VCL,
and not for the light-load efficiency, which the transistor sweep gives.

![VCL and efficiency against load, model and transistors](loads.png)

## Whole converter (from zero, extracted stage)

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| enable to both rails within 2 % of final | at most 40 us | 19.9 us | 22.2 us | 21.2 us | 20.9 us | `startup` |
| DDVDH at the end of start-up | at least 4.80 V | 5.687 V | 5.317 V | 5.290 V | 6.246 V | `startup` |
| VCL at the end of start-up | -2.472 to -2.328 V | -2.399 V | -2.399 V | -2.400 V | -2.399 V | `startup` |
| largest voltage between two terminals of any device | at most 5.5 V | 4.42 V | 4.23 V | 4.20 V | 4.86 V | `startup` |
| VCL excursion, 100 mV VCI step in 1 us | at most 30 mV | 24.1 mV | 20.9 mV | 25.0 mV | 21.0 mV | `linestep` |
| VCI current, no load, 3.0 V | at most 200 uA | 141.1 uA | 119.5 uA | 125.1 uA | 188.1 uA | `noload` |
| unloaded start-up, enable to both rails within 2 % of final | at most 40 us | 25.6 us | 30.9 us | 25.7 us | 21.5 us | `noload` |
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
normal operation and reads the offset at each the same way. Over the 30 mismatch samples at
tt of `make calibration`, which runs `offset` and `trim_sweep` on the same samples, the search
ends on the sweep's best code in 25 and one code away in 5, with residuals up to 1.22 mV where
the best code gives 0.34 to 0.76 mV (listed, cal_decision). Runs on the schematic at commit
705649f found the same codes from both rails in every sample.

## Calibration logic

rtl/cal_logic.sv is the only logic in the IP. It runs from the 8 MHz clock on VCORE, and en
drives both its asynchronous reset and its own two-flop synchroniser, so the release of en is
safe in any cycle.

| port | direction | function |
|---|---|---|
| clk | input | 8 MHz |
| rst_n | input | asynchronous reset, tied to en at the top level |
| en | input | enable, synchronised by two flops |
| cmp | input | the amplifier's latched decision (high: the code under trial is too high), synchronised by two flops |
| trim[4:0] | output | trim code, 16 (mid code) in reset |
| cal | output | amplifier in calibration (inputs shorted, Miller capacitor open) or parked |
| arst | output | first-stage reset at the start of each trial, and the park of the amplifier |
| strobe | output | fires the latch in cycle 12 of each trial |
| pump_en, vcl_en, skip_en | output | DDVDH pump, VCL phase and pulse skipping enabled |
| ready | output | both rails released and the amplifier in control |

Every output is a flop. The `logic` bench (`python3 -m leirapump.logic`, Icarus) runs the RTL
around the amplifier's real-number model (rtl/model/error_amp_model.sv: untrimmed offset, signed
trim step, latch offset and a 20 ns decision) through 312 cases from tests/cases/logic_cases.txt:

- 252 searches across the trim range and 4.5 codes beyond both ends, with either sign of step and
  a latch offset, checked for the found code, the residual and the code of every trial, 24 of
  them within 0.02 mV of a half-code boundary;
- the sequence timing of each output, cycle by cycle, against the counts of the start-up table;
- en dropped in every state (idle, settle, each trial, DDVDH, VCL before and after skipping is
  allowed, done), with every output back at reset within three edges and the whole sequence and
  code repeated;
- cmp changing 2 ns, 0.5 ns and 0 ns either side of the edge at which the synchroniser samples it,
  both ways, in bits 3 to 0, each ending on one of the two codes that the two readings give.

Its reset test runs 16 power-ups in Icarus with rst_n falling from 1, X or Z and the other inputs
at 0, 1, X, Z or stopped, and counts unknown outputs after reset.

| figure | limit | value | run |
|---|---|---|---|
| failed cases of the logic bench | 0 | 0 of 312 | `logic`, CI |
| unknown outputs after reset | 0 | 0 | `logic`, CI |

The bench reads each decision at the sampling edge in the RTL's own terms, so it cannot tell a
bypassed synchroniser from a working one; a run with cmp_synced fed straight from cmp passed
every case. The planted logic fault is therefore a dropped decision on the last trial (the
least significant bit keeps the 1 it was tried with), which fails 158 cases.

### Flow (`make logic-flow`, `flow` bench)

`python3 -m leirapump.flow` takes the RTL through the stock OpenROAD flow on sky130hd
(sky130_fd_sc_hd) with the configuration and SDC in flow/, at an 8 MHz clock with CORNERS =
slow fast (ss_n40C_1v60 and ff_n40C_1v95, both ends of VCORE taken cold, where the slow cells are
slowest) and a 5 % early and late derate. The final database is then timed with its extracted
parasitics one corner at a time. en and cmp enter their synchronisers under a 10 ns maximum
delay with no hold check; rst_n and the outputs get 75 ns outside the block.

| figure | limit | value |
|---|---|---|
| routing DRC, antenna and open-net violations | 0 | 0 |
| setup slack, slow corner | at least 0 | 9.25 ns |
| hold slack, slow corner | at least 0 | 0.154 ns |
| setup slack, fast corner | at least 0 | 9.80 ns |
| hold slack, fast corner | at least 0 | 0.157 ns |
| cells, area | | 180, 1,872 um2 |

The flow's results are never committed; the script rebuilds them in about two minutes on one
core. The kit has no 125 C Liberty; the 100 C views pass too (9.37 / 0.28 ns slow, 9.81 /
0.17 ns fast, setup / hold).

### Calibration over mismatch (`make calibration`, model)

The offset bench's 30 mismatch samples at tt give the untrimmed offset's spread (sigma 6.21 mV)
and the trim step (-1.586 mV a code, the median over the samples that left the mid code).
1,000 offsets drawn from that spread with a fixed seed run through the logic and the amplifier's
model in one Icarus run. doc/calibration.md has the table, the codes found and the samples side
by side.

| figure | model, 1,000 draws | transistor, 30 samples |
|---|---|---|
| untrimmed offset, sigma | 6.31 mV | 6.21 mV |
| trimmed offset, sigma | 0.45 mV | 0.56 mV |
| worst trimmed offset | 0.79 mV | -1.23 mV |
| codes found | 4 to 31 | |

Run through the model, the samples' own untrimmed offsets give the transistors' code in 25 of
30, and the `trim_sweep` bench, run for the same samples, puts its best code beside each. The model has a uniform step and a decision without offset, so it stays within half a step;
the transistors spread further because their steps differ from the median and their decision
sits up to about 0.9 mV from the balance of normal operation (listed, cal_decision).

![offsets before and after the trim](calibration.png)

## VCL noise (estimate, `make noise`, schematic)

ngspice has no periodic noise analysis, so the noise of VCL is an estimate. The `vcl_noise`
deck (benches/noise/) closes the loop of the `amp_ac` deck, with the switched stage replaced by
its noiseless average, and runs .noise of the error amplifier, the VB driver and the divider
onto VCL at full load. It leaves out the switches and the sampled kT/C of the flying capacitors
(about 6 uV rms a packet for 100 pF). The kit gives the fully-on tap switch a negative channel
noise; in series with the divider's 800 kohm it is under 1 % of the total.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VCL noise, 10 Hz to 10 MHz | 385 uV rms | 348 uV rms | 412 uV rms | 427 uV rms |
| density at 1 kHz | 1.70 uV/rtHz | 1.57 uV/rtHz | 1.93 uV/rtHz | 1.88 uV/rtHz |
| density at 100 kHz | 0.75 uV/rtHz | 0.69 uV/rtHz | 0.79 uV/rtHz | 0.82 uV/rtHz |

The estimate is two orders below the 30 mV of switching ripple on VCL.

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

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and
each made its row fail in the CI run of commit 8382e60 (the faults check, 3 of 3 in
signoff/leira_pump.toml and 1 of 1 in signoff/power_stage.toml).

| patch | slip | row that fails |
|---|---|---|
| trim_msb_lsb_swapped | the trim inputs of the largest and smallest DAC bits exchanged | offset_trimmed |
| miller_length_typed_short | the Miller capacitor drawn 50 x 5 um (0.5 pF) instead of 50 x 50 um | loop_stability (phase margin -6.5 deg at tt) |
| trim_lsb_decision_dropped | the last trial's decision never written, so the LSB stays 1 | logic_bench (158 of 312 cases fail) |
| body_tap_unrouted | the body tap ring of every switch in the drawn stage never wired to its track | lvs of the power stage |

The Miller fault moves the model's loop: the `model` bench's amplifier deck, run on the faulted
netlist at tt, fits Gm over the Miller capacitor at 3.37 /us and the VX slope at 5.10 /us
against 0.347 and 0.471 /us without it. The phase margins with that fault, from `signoff sim`
of `amp_ac` on a faulted copy, are -6.5, -3.4, 12.1 and 1.2 deg at tt, ss_cold, ss_hot and
ff_hot.

## Not met

- Efficiency at full load is 49.6 % at tt and 3.0 V, counting VCI and VCORE, against the 60 %
  stretch goal (50.5 % counting VCI only), with the stage and drivers extracted. The model gives
  48.2 % at the same point. The VB driver's follower moves each capacitor from its post-DDVDH
  voltage down to VX and the next charge quarter lifts it back, which costs more as VCI rises
  (37.8 % at 3.3 V).
- At 0 to 10 uA on VCL, and at 20 uA at ss_cold, VCL runs in a skip cycle of 16 to 31 mV of
  cycle average (55 mV at ss_cold, 3.3 V and 5 uA), inside the 3 % band (`make sweep-load`).
- The project's own load-step rows (make loadstep, outside CI) miss at tt, ss_hot and ff_hot:
  the cycle-averaged excursion reaches +106.6 mV at ff_hot against 72 mV, because the demand
  winds below its floor at light load.
- The VB driver's sink and source paths settle in up to 156 and 602 ns against the project's
  125 ns quarter (make blocks).
- The calibration decision sits up to about 0.9 mV from the balance of normal operation, so in 5
  of 30 mismatch samples the search ends one code from the best (residual up to 1.22 mV, inside
  the 2 mV limit).
- The model's light-load efficiency reads up to 11 points below the transistors' (see Model).

Each of these but the last stands in `signoff/pending` with its reason, beside the review's
open items (inner-well diodes, release overshoot, floating inner driver nodes, the
DDVDH short).
