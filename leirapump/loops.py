"""Loop-gain benches: open one device terminal of a cell and run a deck on the copy."""

import argparse
import os
import re
import subprocess
import sys

PROBE = "loop_probe"
TERMINALS = {"drain": 1, "gate": 2, "source": 3, "body": 4}
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAULT = re.compile(r"\berror\b|\bfailed\b|singular|aborted|timestep too small", re.IGNORECASE)


class LoopError(Exception):
    pass


def logical_lines(text):
    """Join SPICE continuation lines, keeping each statement whole."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def open_loop(netlist, cell, device, terminal):
    """Copy CELL as CELL_open with DEVICE's TERMINAL cut from its net.

    The copy has two more ports at the end: the net that the terminal left (loop_node) and
    the terminal itself (loop_probe).
    """
    if terminal not in TERMINALS:
        raise LoopError(f"unknown terminal {terminal!r}")
    position = TERMINALS[terminal]
    lines = logical_lines(netlist)
    keys = [[word.lower() for word in line.split()[:2]] for line in lines]

    # FIND THE CELL
    starts = [i for i, key in enumerate(keys) if key == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise LoopError(f"{len(starts)} definitions of {cell}")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if keys[i][:1] == [".ends"]), None)
    if end is None:
        raise LoopError(f"{cell} has no .ends")

    # CUT THE TERMINAL
    body = lines[start:end + 1]
    hits = [i for i, key in enumerate(keys[start:end + 1]) if key[:1] == [device.lower()]]
    if len(hits) != 1:
        raise LoopError(f"{len(hits)} devices named {device} in {cell}")
    words = body[hits[0]].split()
    if len(words) <= position + 1 or "=" in words[position]:
        raise LoopError(f"{device} has no {terminal} terminal")
    net = words[position]
    header = body[0].split()
    if net.lower() in (word.lower() for word in header[2:]):
        raise LoopError(f"{device} {terminal} is on the port {net}")
    if PROBE in header or PROBE in " ".join(body).split():
        raise LoopError(f"{cell} already has a net {PROBE}")
    words[position] = PROBE
    body[hits[0]] = " ".join(words)
    header[1] = f"{cell}_open"
    body[0] = " ".join(header + [net, PROBE])
    body[-1] = f".ends {cell}_open"
    return "\n".join(body) + "\n"


def figures(log):
    """Figures printed as 'name = number', in order; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def faults(log):
    return [line.strip() for line in log.splitlines() if FAULT.search(line)]


def build_deck(deck_text, header_path, netlist_path):
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise LoopError("deck has no title line")
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}"] + lines[1:]) + "\n"


def run(deck, opening, ngspice="ngspice"):
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise LoopError(f"{missing} is not set; run through signoff") from None
    cell, device, terminal = opening.split(":")
    with open(netlist_path) as handle:
        netlist = handle.read()
    opened = os.path.join(folder, "opened.spice")
    with open(opened, "w") as handle:
        handle.write(netlist + "\n" + open_loop(netlist, cell, device, terminal))
    with open(deck) as handle:
        text = build_deck(handle.read(), header, opened)
    name = os.path.splitext(os.path.basename(deck))[0]
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write(text)

    # SIMULATE
    result = subprocess.run([ngspice, "-b", deck_path], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode}")
    problems = faults(log)
    if problems:
        raise LoopError("; ".join(problems[:5]))
    found = figures(log)
    if not found:
        raise LoopError("no figures printed")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--open", required=True, help="CELL:DEVICE:TERMINAL to put on the port loop_probe")
    arguments = parser.parse_args(argv)
    try:
        found = run(arguments.deck, arguments.open)
    except (LoopError, OSError, ValueError) as problem:
        print(f"loops: {problem}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
