# leira-pump datasheet

All figures are from the schematic: transistors of the two 5 V devices, the kit's MIM capacitors
and poly resistors, and estimated wire loads. Nothing is drawn or extracted yet. Each figure
comes from one `signoff run signoff/leira_pump.toml` of the whole converter (every bench, every
corner), with the bench named in the table. Figures that miss their limit are marked and stand
in `signoff/pending`.

## Conditions

| corner | process | VCI | temperature | VCORE |
|---|---|---|---|---|
| tt | tt | 3.0 V | 27 C | 1.8 V |
| ss_cold | ss | 2.8 V | -40 C | 1.6 V |
| ss_hot | ss | 2.8 V | 125 C | 1.6 V |
| ff_hot | ff | 3.3 V | 125 C | 1.95 V |

Full load is 100 uA from DDVDH and 50 uA from VCL (a resistor that draws 50 uA at -2.40 V).
Every converter bench starts from all nodes at 0 V, enables at 2 us and runs the real
calibration in the co-simulated logic.

## Outputs under load (`load` bench, 48 us)

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DDVDH at VCI 2.8 V, full load | at least 4.80 V | 5.283 V | 5.314 V | 5.274 V | 5.242 V |
| VCL, VCI 2.8 V, no load | -2.472 to -2.328 V | -2.421 V | -2.548 V (missed) | -2.409 V | -2.395 V |
| VCL, VCI 2.8 V, 50 uA | -2.472 to -2.328 V | -2.398 V | -2.479 V (missed) | -2.387 V | -2.386 V |
| VCL, VCI 3.3 V, no load | -2.472 to -2.328 V | -2.410 V | -2.395 V | -2.367 V | -2.340 V |
| VCL, VCI 3.3 V, 50 uA | -2.472 to -2.328 V | -2.510 V (missed) | -2.548 V (missed) | -2.375 V | -2.445 V |
| DDVDH ripple, full load | at most 150 mV | 48.5 mV | 44.4 mV | 42.4 mV | 54.3 mV |
| VCL ripple, full load | at most 150 mV | 30.0 mV | 28.2 mV | 23.9 mV | 41.9 mV |
| efficiency, full load (stretch) | at least 60 % | 52.0 % (missed) | | | |

The VCL misses come from a limit cycle between the skip comparator and the slow VCL loop once
skipping is enabled (see doc/design_notes.md).

## Whole converter

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| DDVDH, start-up and full load | at least 4.80 V | 5.684 V | | | | `typ` |
| VCL, start-up and full load | -2.472 to -2.328 V | -2.406 V | | | | `typ` |
| enable to both rails within 2 % | at most 40 us | 37.4 us | 36.7 us | 39.9 us | 40.1 us (missed) | `startup` |
| DDVDH at the end of start-up | at least 4.80 V | 5.684 V | 5.314 V | 5.274 V | 6.244 V | `startup` |
| VCL at the end of start-up | -2.472 to -2.328 V | -2.412 V | -2.479 V (missed) | -2.387 V | -2.445 V | `startup` |
| largest terminal voltage of a stage or driver transistor | at most 5.5 V | 4.81 V | 4.44 V | 4.45 V | 5.21 V | `startup` |
| VCL excursion, 100 mV VCI step in 1 us | at most 30 mV | 32.2 mV (missed) | 37.8 mV (missed) | 29.2 mV | 64.1 mV (missed) | `linestep` |
| VCI current, no load, 3.0 V | at most 200 uA | 191 uA | | | | `noload` |

The typ figures are from the `typ` bench at tt (13 minutes of ngspice). The stress figure counts
drain, gate, source, body and deep n-well of every transistor in the power stage and the gate
drivers, over the whole start-up run, including the first transfers. Its figures here were read
by the current `leirapump.post` from the raw files of that run; the first reading had also
counted well-to-substrate junctions, which are no transistor terminals (S4's outer n-well sits at
DDVDH by design) and gave 5.70 V at tt for S4's n-well.

## Error amplifier

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| offset after the trim search | within 2 mV | 0.10 mV | -14.1 mV (missed) | 2.34 mV (missed) | -0.76 mV | `offset` |
| offset before the trim (mid code) | printed | 0.05 mV | -0.74 mV | -0.56 mV | 0.71 mV | `offset` |
| code found | | 16 | 24 | 15 | 17 | `offset` |
| offset after trim, 30 mismatch samples | within 2 mV each | 9.5 mV worst, 9 outside (missed) | | | | `offset` |
| VCL loop phase margin | at least 45 deg | 76.7 deg | 79.4 deg | 80.6 deg | no crossover (missed) | `amp_ac` |
| VCL loop crossover | | 25.5 kHz | 22.2 kHz | 19.1 kHz | | `amp_ac` |

The `amp_ac` bench represents the switched stage by its average (VX inverted onto VCL through
4.2 kohm into 300 pF after 250 ns), as its deck states.
