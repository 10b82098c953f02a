"""Largest voltage between any two terminals of any device of the IP.

The device list comes from the SPICE cells themselves: every transistor, MIM capacitor and
poly resistor inside the named blocks (by default the whole converter), flattened to the node
names that ngspice saves. A transistor's terminals are drain, gate, source and body, plus the
deep n-well of an isolated p-well (the cathode of a pw2dn diode whose anode is its body). A MIM
capacitor has its two plates and a poly resistor its two ends and its body. Well-to-substrate
junctions are no device terminals and are not counted: S4's outer n-well sits at DDVDH by design.
"""
import argparse
import sys
from pathlib import Path

import numpy

from leirapump.measure import worst
from leirapump.raw import read_raw

FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
PASSIVES = {"sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"), "sky130_fd_pr__res_high_po": ("r1", "r2", "b")}
DEEP_WELL = "sky130_fd_pr__model__parasitic__diode_pw2dn"
TOP = "<deck>"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_cells(paths):
    """{subckt: (ports, [(instance, nodes, model)])} for every .subckt in the files."""
    cells = {}
    current = None
    for path in paths:
        for line in _logical_lines(Path(path).read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                cells[current] = (ports, [])
            elif words[0].startswith(".ends"):
                current = None
            elif words[0][0] == "x":
                fields = [w for w in words[1:] if "=" not in w]
                if not fields:
                    raise ValueError(f"{path}: instance without nodes: {line}")
                owner = current or TOP
                cells.setdefault(owner, ([], []))[1].append((words[0], fields[:-1], fields[-1]))
    if not cells:
        raise ValueError("no subcircuit found")
    return cells


def flatten(cells, top, prefix, nets, blocks, inside=False):
    """Devices of `top` instantiated as `prefix` with its ports on `nets`."""
    ports, elements = cells[top]
    if len(ports) != len(nets):
        raise ValueError(f"{prefix}: {top} has {len(ports)} ports, {len(nets)} given")
    mapping = dict(zip(ports, nets))
    inside = inside or top in blocks

    def net(node):
        if node in mapping or not prefix:
            return mapping.get(node, node)
        return f"{prefix}.{node}"

    devices = []
    diodes = []
    for instance, nodes, model in elements:
        path = f"{prefix}.{instance}" if prefix else instance
        if model in cells:
            devices += flatten(cells, model, path, [net(n) for n in nodes], blocks, inside)
        elif inside and model in FETS:
            if len(nodes) != 4:
                raise ValueError(f"{path}: a transistor needs four nodes")
            devices.append({"name": path, "terminals": dict(zip("dgsb", (net(n) for n in nodes)))})
        elif inside and model in PASSIVES:
            if len(nodes) != len(PASSIVES[model]):
                raise ValueError(f"{path}: {model} needs {len(PASSIVES[model])} nodes")
            devices.append({"name": path, "terminals": dict(zip(PASSIVES[model], (net(n) for n in nodes)))})
        elif inside and model == DEEP_WELL:
            diodes.append((net(nodes[0]), net(nodes[1])))
    for anode, cathode in diodes:
        for device in devices:
            if device["terminals"].get("b") == anode:
                device["terminals"].setdefault("dnw", cathode)
    return devices


def save_nets(devices):
    nets = sorted({n for d in devices for n in d["terminals"].values() if n not in ("0", "vss!")})
    return nets


def deck_devices(paths, blocks=("leira_pump",)):
    """Devices of the named blocks in a whole bench deck and the cells it uses."""
    cells = parse_cells(paths)
    if TOP not in cells:
        raise ValueError("the deck instantiates nothing")
    devices = flatten(cells, TOP, "", [], set(blocks))
    if not devices:
        raise ValueError("no device of the named blocks in the deck")
    return devices


def stress(columns, devices):
    """(volts, device, terminal pair) of the largest terminal-to-terminal voltage."""
    arrays = {}

    def wave(node):
        if node == "0":
            return None
        for key in (node, f"v({node})"):
            if key in columns:
                if key not in arrays:
                    arrays[key] = numpy.asarray(columns[key], dtype=float)
                return arrays[key]
        raise KeyError(f"node {node} was not saved")

    candidates = []
    for device in devices:
        labels = sorted(device["terminals"])
        waves = {label: wave(device["terminals"][label]) for label in labels}
        for i, first in enumerate(labels):
            for second in labels[i + 1:]:
                a, b = waves[first], waves[second]
                if a is None and b is None:
                    continue
                if a is None:
                    peak = float(numpy.max(numpy.abs(b)))
                elif b is None:
                    peak = float(numpy.max(numpy.abs(a)))
                else:
                    peak = float(numpy.max(numpy.abs(a - b)))
                candidates.append((peak, device["name"], f"{first}-{second}"))
    return worst(candidates, key=lambda item: item[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="the bench deck (or its fixture) and every cell file it uses")
    parser.add_argument("--blocks", default="leira_pump")
    parser.add_argument("--save", action="store_true", help="print the .save lines that the deck needs")
    parser.add_argument("--raw", help="ngspice raw file of the run")
    args = parser.parse_args(argv)

    devices = deck_devices(args.files, args.blocks.lower().split(","))
    if args.save:
        print("* generated by python3 -m leirapump.stress --save (make benches/stress_save.inc)")
        nets = save_nets(devices)
        for first in range(0, len(nets), 8):
            print(".save " + " ".join(f"v({n})" for n in nets[first:first + 8]))
        return 0
    if not args.raw:
        raise SystemExit("give --raw or --save")
    peak, name, pair = stress(read_raw(args.raw), devices)
    print(f"stress_v = {peak:.4f}")
    print(f"worst stress device {name} terminals {pair}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
