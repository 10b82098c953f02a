# leira-pump datasheet

leira-pump makes the two bias rails of a display driver from one 2.8 to 3.3 V supply: DDVDH,
about twice VCI and unregulated, and VCL, regulated at -2.40 V. Two 100 pF flying capacitors
take turns feeding both rails at 2 MHz. Every transistor is a 5 V device of the SKY130 kit, and
every passive is the kit's MIM capacitor or high-resistance poly.

The power stage (the switch stacks of both capacitors and the DDVDH pre-charge device) is drawn
and simulated extracted (capacitance only); everything else is schematic with estimated wire
loads. Every figure below names its bench and comes from one `signoff run` of the configurations
in signoff/ (the CI run recorded in the closing rows of this page). Figures that miss their limit
are marked and stand in `signoff/pending`.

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

## Outputs under load (`load` bench, from stored operating points, extracted stage)

Each regulated figure is the worst 500 ns cycle average over the last 10 us of the run (DDVDH its
lowest, VCL the one farthest from -2.40 V); ripple is the peak to peak over the same window.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DDVDH at VCI 2.8 V, full load | at least 4.80 V | 5.281 V | 5.313 V | 5.285 V | 5.241 V |
| VCL, VCI 2.8 V, no load | -2.472 to -2.328 V | -2.432 V | -2.434 V | -2.434 V | -2.433 V |
| VCL, VCI 2.8 V, 50 uA | -2.472 to -2.328 V | -2.427 V | -2.351 V | -2.358 V | -2.398 V |
| VCL, VCI 3.3 V, no load | -2.472 to -2.328 V | -2.434 V | -2.432 V | -2.433 V | -2.428 V |
| VCL, VCI 3.3 V, 50 uA | -2.472 to -2.328 V | -2.357 V | -2.363 V | -2.402 V | -2.401 V |
| VCL drift over the window, full load at the corner's VCI | printed | 17.3 mV | 4.1 mV | -59.3 mV | -1.0 mV |
| DDVDH ripple, full load | at most 150 mV | 60.4 mV | 52.5 mV | 51.4 mV | 68.4 mV |
| VCL ripple, full load | at most 150 mV | 110.2 mV | 137.7 mV | 99.9 mV | 30.9 mV |
| efficiency, full load (stretch) | at least 60 % | 58.1 % (missed) | | | |

At no load VCL rests 29 to 34 mV beyond -2.40 V, where floor packets and skipping balance. At
full load the loop has not fully settled in every run (the drift above): the VCL ripple of 100 to
140 mV at the slow corners is that slow swing of the loop, not the packet ripple (about 25 mV at
no load).

## Whole converter (from zero, extracted stage)

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| enable to both rails within 2 % | at most 40 us | 45.4 us (missed) | 44.4 us (missed) | 45.2 us (missed) | 20.1 us | `startup` |
| DDVDH at the end of start-up | at least 4.80 V | 5.685 V | 5.315 V | 5.289 V | 6.244 V | `startup` |
| VCL at the end of start-up | -2.472 to -2.328 V | -2.397 V | -2.398 V | -2.393 V | -2.399 V | `startup` |
| largest voltage between two terminals of any device | at most 5.5 V | 4.77 V | 4.39 V | 4.37 V | 5.15 V | `startup` |
| VCL excursion, 100 mV VCI step in 1 us | at most 30 mV | 63.0 mV (missed) | 70.8 mV (missed) | 74.9 mV (missed) | 17.3 mV | `linestep` |
| VCI current, no load, 3.0 V | at most 200 uA | 123.4 uA | 103.9 uA | 107.3 uA | 161.4 uA | `noload` |
| unloaded start-up, enable to both rails within 2 % | at most 40 us | 22.2 us | 22.6 us | 19.5 us | 20.1 us | `noload` |
| VCL after an unloaded start-up | -2.472 to -2.328 V | -2.429 V | -2.435 V | -2.433 V | -2.428 V | `noload` |
| DDVDH, start-up and full load | at least 4.80 V | 5.685 V | | | | `typ` |
| VCL, start-up and full load | -2.472 to -2.328 V | -2.361 V | | | | `typ` |

The no-load current is limited at tt only; the other corners are printed. The `typ` run's VCL
still drifts by 33 mV over its last 10 us. The stress figure counts every transistor, MIM capacitor and poly resistor of the IP over the
whole start-up run, first transfers included; the worst pair at every corner is a body against
a gate inside the drawn stage.

## Error amplifier

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| offset after the trim search | within 2 mV | 0.31 mV | 0.29 mV | -0.12 mV | 0.40 mV | `offset` |
| offset before the trim (mid code) | printed | 0.31 mV | 0.29 mV | -0.12 mV | 0.41 mV | `offset` |
| code found | | 16 | 16 | 16 | 16 | `offset` |
| offset after trim, 30 mismatch samples at tt | within 2 mV each | 1.11 mV worst, none outside | | | | `offset` |
| VCL loop phase margin | at least 45 deg | 78.9 deg | 80.4 deg | 83.3 deg | 79.5 deg | `amp_ac` |
| VCL loop crossover | | 23.5 kHz | 22.2 kHz | 15.2 kHz | 23.6 kHz | `amp_ac` |

The `amp_ac` bench represents the switched stage by its average (VX inverted onto VCL through
4.2 kohm into 300 pF after 250 ns) at full load, as its deck states. Untrimmed offsets in the 30
samples run from about -12 to +13 mV. The offset bench reads the trimmed offset as the tap
voltage at which the amplifier's output stops moving, from its slopes at +4 and -4 mV.

## Power stage (`signoff/power_stage.toml`, extracted)

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| worst DDVDH-path switch (S1, S3, S4) at its own gate drive | at most 350 ohm | 212.1 ohm | 199.2 ohm | 305.7 ohm | 227.0 ohm |

The stage is 219.0 x 64.8 um (14,199 um2), with zero DRC errors in Magic and the kit's KLayout
deck and an LVS match in netgen; its extracted wiring adds 1.81 pF. The flying and output
capacitors (800 pF of MIM, about 0.4 mm2) are not drawn yet.

![power stage layout](layout.png)

## Not met

- Start-up takes 44 to 45 us at tt, ss_cold and ss_hot against 40 us, and a 100 mV line step
  moves VCL by 63 to 75 mV at the same corners against 30 mV. Both come from the slow large-signal
  response of the VCL loop; they stand in `signoff/pending`.
- Efficiency at full load is 58.1 % at tt against the 60 % stretch goal.
- The real-number model, the logic's own bench, reset test and OpenROAD flow, and the drawn
  drivers and level shifters are not built yet.
