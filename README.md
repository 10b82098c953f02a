# leira-pump

leira-pump is the bias-rail charge pump of an automotive cluster-display driver in SKY130. It is a
time-multiplexed dual-side dual-output (DSDO) switched-capacitor converter: two 100 pF flying
capacitors take turns feeding DDVDH (about twice VCI, unregulated) and a regulated VCL of -2.40 V
from a VCI of 2.8 to 3.3 V. The bench supplies an 8 MHz clock, a 1.2 V reference and a 1.8 V core
supply. Every transistor is a thick-oxide nfet_g5v0d10v5 or pfet_g5v0d10v5, and every passive is
the kit's (cap_mim_m3_1, res_high_po).

VCL is regulated in the charge quarter before each VCL transfer: the flying capacitor's bottom
plate is held at VB = VCI - VX by a push-pull VB driver, so the capacitor leaves the quarter
charged to VX, which the error amplifier sets from the divider tap. VX never falls below a floor
VX_min set on a replica of itself, and at light load a comparator on the tap skips VCL packets.
Its trip sits 4.4 mV below the target at the tap while the demand is at the floor and 15.4 mV
below it otherwise, so at full load no packet is skipped and the amplifier alone holds VCL.
The amplifier's offset is trimmed at every start by a successive-approximation search in the
calibration logic, which decides each trial with a preamplifier and latch on the amplifier's
first stage.

## Block diagram

```
  clk 8 MHz -> clock_gen (VCORE) -> 16 ordered phases -> gate_drivers -> dsdo_stage -> DDVDH, VCL
                  ^                                          ^   ^            ^   |
  en -> cal_logic (SV, VCORE) -- pump_en, vcl_en, cal, trim  |   |            |   v vcl_divider
                  ^                                          |   |            |   |
                  +---- cmp (latched, core level) ------ error_amp <----------+-- tap
                                                             |
                                                      charge_control -> VB -> dsdo_stage
```

| block | file | what it holds |
|---|---|---|
| clock_gen | cells/clock_gen.spice | divide-by-four, break-before-make gaps, in-quarter order, skip flop (188 transistors) |
| gate_drivers | cells/gate_drivers.spice, cells/gate_drivers_*.spice, layout/gate_drivers.py | one core-to-VCI shifter and one final driver for each switch as leaf cells: inverter-chain drivers, U and D bootstrapped domains (P2 restored to VB), parking inputs of S4 and S6; the seven leaf cells are drawn |
| gate_enables | cells/gate_enables.spice | the drivers' enables and detectors: parking of S4 and S6 each on its own rail, DDVDH undervoltage and VCORE-present detectors |
| dsdo_stage | cells/dsdo_stage.spice, layout/power_stage.py | S1 to S6 for both capacitors as two-device stacks, DDVDH pre-charge PMOS; drawn and extracted |
| dsdo_wells | cells/dsdo_wells.spice | the stage's well junctions, which extraction does not give |
| error_amp | cells/error_amp.spice | two-stage Miller amplifier, 5-bit unit-cell trim DAC, calibration preamplifier and StrongARM latch |
| charge_control | cells/charge_control.spice | push-pull VB driver (follower and pull-down, class AB), demand from a replica of the amplifier's park level, VX floor servo, VB clamp, skip comparator on the tap with its trip set by a floor flag on the demand |
| vcl_divider | cells/vcl_divider.spice | 1.2 Mohm and 2.4 Mohm of res_high_po |
| cal_logic | rtl/cal_logic.sv, cells/cal_logic.spice, flow/ | start-up calibration, run through ngspice's d_cosim with Icarus and real 1.8 V buffers; flow/ holds its OpenROAD configuration and SDC |
| model | rtl/model/leira_pump_model.sv, rtl/model/error_amp_model.sv | real-number model of the converter per quarter of the pump cycle, with the amplifier's offset, trim and latch, around the real cal_logic |
| leira_pump | cells/leira_pump.spice | top level with the 100 pF and 300 pF MIM capacitors (the DDVDH one returned to VCI) and wire-load estimates |

## Results

The power stage and the gate drivers' leaf cells are drawn and simulated extracted; every other
block is schematic with estimated wire loads. Each figure names the bench that made it, from
one CI run of `signoff run` on every configuration (a clean clone of commit 8382e60). Rows not
met are listed in `signoff/pending` with their best figure.

| row | limit | figure | run |
|---|---|---|---|
| DDVDH at 2.8 V, full load | at least 4.80 V | 5.243 V worst | `load` bench, four corners, stage and drivers extracted |
| VCL, 2.8 and 3.3 V, 0 and 50 uA | -2.40 V within 3 % | -2.398 to -2.438 V | `load` bench, four corners, stage and drivers extracted |
| DDVDH / VCL ripple, full load | at most 150 mV | 67.0 / 30.2 mV worst | `load` bench, four corners, stage and drivers extracted |
| trimmed offset | within 2 mV | 0.40 mV worst; 1.23 mV worst of 30 samples | `offset` bench, schematic |
| VCL loop phase margin | at least 45 deg | 78.3 deg worst | `amp_ac` bench, averaged stage |
| enable to both rails within 2 % of final | at most 40 us | 22.2 us worst | `startup` bench, stage and drivers extracted |
| VCL excursion, 100 mV line step | at most 30 mV | 25.0 mV worst | `linestep` bench, stage and drivers extracted |
| largest terminal voltage of any device | at most 5.5 V | 4.86 V | `startup` bench, ff_hot, stage and drivers extracted |
| VCI current, no load | at most 200 uA | 141.1 uA | `noload` bench, tt, stage and drivers extracted |
| efficiency, full load (stretch), VCI and VCORE | at least 60 % | 49.6 % (missed; 50.5 % counting VCI only) | `load` bench, tt, 3.0 V, stage and drivers extracted |
| worst DDVDH-path switch | at most 350 ohm | 305.7 ohm | `stage_ron` bench, ss_hot, extracted |
| model VCL less transistor VCL, full load | at most 20 mV | 1.49 mV worst | `model` bench, four corners, model against the extracted converter |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 of 312 cases / 0 | `logic` bench, RTL in Icarus around the amplifier's model |
| logic after the OpenROAD flow: violations, setup / hold slack slow, fast | 0, at least 0 | 0; 9.25 / 0.154 ns, 9.80 / 0.157 ns | `flow` bench, sky130hd, 5 % derate |

Every row of the specification is met at every corner except the efficiency stretch row, which
stands in `signoff/pending` with the other open items of the project.

doc/datasheet.md has every row at every corner from the same run, misses included.

## Use

    make typ     # the whole converter at tt: start-up, calibration, full load; prints both rails and their ripple
    make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending

Every target that simulates the converter or the stage draws the layout first, because the
drawn cells are simulated extracted; `make typ` on a fresh clone builds the logic and the layout
before its run.

`make layout drc lvs pex` draws the power stage and the gate drivers' seven leaf cells
(build/layout/*.gds) and checks them in Magic, the kit's KLayout deck and netgen; `make layout-png` renders doc/layout.png. `make ops`
stores the converter's operating point at every corner, at 2.8, 3.0 and 3.3 V and at 0 and
50 uA on VCL, and at each corner's own supply at 5 uA, in benches/op/ (28 generated files,
committed with leirapump/ops.py). The load, line-step and load-sweep benches start from them.
Each file records a sha256 digest of what made it (the cells, the layout scripts of the drawn
cells, benches/converter.inc, the store deck and its configuration, the logic and the corners),
and a bench refuses a point whose digest no longer matches, naming `make ops`.

Four targets run outside CI and their figures are recorded in doc/design_review.rst and
doc/datasheet.md: `make review` (the whole converter in the design review's cases: disable and
re-enable, load removed, DDVDH shorted, each supply first), `make blocks` (every block's own
configuration in benches/blocks/, the inner loops' margins and the biases' start-up included),
`make loadstep` (the VCL load step from 5 to 50 uA and back at every corner) and
`make sweep-load` (VCL at 0, 5, 10, 20, 35 and 50 uA with DDVDH at full load, at every corner
and at 2.8, 3.0 and 3.3 V, each run from the nearest stored point; it writes the table
doc/load_sweep.md and the plot doc/load_sweep.png).

`make model` runs the model bench at every corner, and `make model-sweep` runs the fitted model
over both rails' loads (doc/model_efficiency.md, doc/loads.png). `make calibration` runs the
offset and trim-sweep benches for 30 mismatch samples and 1,000 drawn offsets through the logic
and the amplifier's model (doc/calibration.md, doc/calibration.png). `make noise` estimates the
noise of VCL from .noise of the amplifier, the VB driver and the divider. `make logic-flow`
takes the calibration logic through the stock OpenROAD flow in build/flow. `make startup-png`
plots both rails through start-up from the last `make signoff`. These run outside CI, and their
results are in doc/datasheet.md.

`make tables` sweeps ngspice into the on-resistance, gm/ID and inverter-delay tables under
tables/ (generated files, committed with scripts/make_tables.py), and
`python size.py --switch 500` sizes a two-device stack for 500 ohm at ss_cold and 2.8 V from them
and prints its resistance at every corner (`--device`, `--vgs`, `--corner`, `--stack` change the
device, gate drive and corner).

## Tools this project needs

- `signoff` is the project's sign-off. `make test` runs `signoff run` on every configuration
  in signoff/; only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that every
  failing item is on the pending list, which `make test` prints.
- ngspice 45 with its XSPICE d_cosim and Icarus (ivlng) libraries, Icarus Verilog, the SKY130
  PDK under `$PDK_ROOT`, OpenROAD, Yosys (with read_slang) and OpenROAD-flow-scripts under
  `$FLOW_HOME`, GNU make, patch, Python 3 with pytest, NumPy, gdstk and matplotlib. `.ci/run`
  installs what comes from Debian and PyPI.

## Documents

- doc/design_review.rst: the faults found in the plan, with the run that covers each.
- doc/design_notes.md: design failures met on the way, with cause and fix.
- doc/datasheet.md: pins, every row at every corner with its margin, the model, the logic and its flow, the calibration, noise and plots.
- doc/calibration.md, doc/load_sweep.md, doc/model_efficiency.md: generated tables of the sweeps outside CI.
