import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
SCHEMATIC = ROOT / "cells" / "dsdo_stage.spice"
TOP = "dsdo_stage"
GRID = 0.005

# LAYERS
MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
DIFF, DEEP_NWELL, BOUNDARY = (65, 20), (64, 18), (235, 4)
LABELS = {M2: (69, 5), M3: (70, 5)}

# FLOORPLAN
# The upper row holds the top-plate switches and S3, with their gates up, and the lower row the rest of
# the bottom-plate switches, upside down. Each row reaches only its own half of the channel, so m2 drops
# never cross.
ROW_A = ["s5o", "s5i", "n1", "p1", "s4i", "s4o", "s3i", "s3o"]
ROW_B = ["s6o", "s6i", "n2", "p2v", "p2g"]
TRACKS_A = ["s1", "cp", "s4", "s5", "ddvdh", "vci", "s3", "cn", "vss", "vcore"]
TRACKS_B = ["vcore", "vss", "cn", "vcl", "s6", "vb", "s2"]
RAILS = {"vci", "vss", "vcore", "ddvdh", "vcl", "vb"}
JOINED = ["vss", "vcore", "cn"]  # tracks in both halves of the channel, tied by m4

# Isolated p-wells sit in their own deep n-well, on this net.
DEEP_WELLS = {"n1": "vci", "n2": "vcore", "s5i": "vci", "s6o": "vss", "s6i": "vss"}

# Gaps between device extents: 2.0 um between HV n-wells, and 4.5 um from n-well to deep n-well and 6.3 um
# between deep n-wells, less the 0.55 um of ring n-well outside each deep n-well.
GAPS = {("deep", "deep"): 5.2, ("deep", "nwell"): 3.95, ("deep", "substrate"): 1.5,
        ("nwell", "nwell"): 2.0, ("nwell", "substrate"): 1.0, ("substrate", "substrate"): 1.0}

TRACK_WIDTH, TRACK_PITCH = 1.2, 1.7
CLEARANCE = 1.2  # device edge to the nearest track


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def read_devices():
    """{instance: (nets d g s b, model, finger width, length, fingers)}"""
    text = re.sub(r"\n\+", " ", SCHEMATIC.read_text())
    devices = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x") or "fet_" not in line:
            continue
        values = dict(word.split("=") for word in words[6:])
        fingers = int(values.get("nf", 1))
        devices[words[0].lower()] = (words[1:5], words[5].split("__")[-1], float(values["w"]) / fingers, float(values["l"]), fingers)
    return devices


def draw_devices(devices):
    """Magic draws each distinct device with the kit's procedures. Returns {instance: cell name}, {cell name: cell}."""
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    chosen, kinds = {}, {}
    for name, (_, model, width, length, fingers) in devices.items():
        isolated = int(model.startswith("nfet") and base(name) in DEEP_WELLS)
        cell = f"dsdo_{model[0]}_{width:g}x{length:g}x{fingers}{'_iso' if isolated else ''}".replace(".", "p")
        chosen[name], kinds[cell] = cell, (model, width, length, fingers, isolated)
    return chosen, magic_draw(folder, kinds)


def magic_draw(folder, kinds, what="the devices"):
    """Magic draws each cell of {cell name: (model, width, length, fingers, isolated)} in folder
    with the kit's procedures. Returns {cell name: cell}."""
    listing = folder / "devices.list"
    listing.write_text("".join(f"{cell} sky130_fd_pr__{model} {width:g} {length:g} {fingers} {isolated}\n"
                               for cell, (model, width, length, fingers, isolated) in sorted(kinds.items())))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "devices.tcl")],
                         cwd=folder, env=os.environ | {"DEVICE_LIST": str(listing), "DEVICE_FOLDER": str(folder)},
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if run.returncode:
        raise SystemExit(f"Magic could not draw {what}:\n{run.stderr}")
    return {cell: gdstk.read_gds(str(folder / f"{cell}.gds"))[cell] for cell in kinds}


def base(name):
    return re.sub(r"^x|_\d$", "", name)


class Device:
    """Stripes, gate pads, tap rings and extent of a drawn device, in its own frame."""

    def __init__(self, cell):
        self.cell = cell
        shapes = {}
        for polygon in cell.polygons:
            (x1, y1), (x2, y2) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(tuple(snap(v) for v in (x1, y1, x2, y2)))
        diff_top = max(box[3] for box in shapes[DIFF])
        self.stripes = sorted((box for box in shapes[M1] if box[3] - box[1] > 1), key=lambda box: box[0])
        self.pads = [box for box in shapes[M1] if box[1] > diff_top - 0.5 and box[3] - box[1] < 1]
        self.ring = shapes[BOUNDARY][0]  # centre line of the body tap ring
        self.outer = None
        if DEEP_NWELL in shapes:
            x1, y1, x2, y2 = shapes[DEEP_NWELL][0]
            self.outer = (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY])
        (x1, y1), (x2, y2) = cell.bounding_box()
        self.extent = tuple(snap(v) for v in (x1, y1, x2, y2))
        self.well = "deep" if self.outer else "nwell" if (64, 20) in shapes else "substrate"


class Drawing:
    """Rectangles added to a cell in the frame of the device placed last."""

    def __init__(self, cell):
        self.cell = cell
        self.move = (0.0, 0.0, 1)

    def place(self, x, y, flip):
        self.move = (x, y, -1 if flip else 1)

    def rect(self, layer, x1, y1, x2, y2):
        dx, dy, sign = self.move
        ys = sorted((dy + sign * y1, dy + sign * y2))
        self.cell.add(gdstk.rectangle((snap(dx + x1), snap(ys[0])), (snap(dx + x2), snap(ys[1])), layer=layer[0], datatype=layer[1]))

    def local(self, y):
        dx, dy, sign = self.move
        return (y - dy) * sign

    def vias(self, layer, x1, y1, x2, y2, size, space):
        pitch = size + space
        columns, rows = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1), max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2) / 2 - (columns * pitch - space) / 2
        bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def drop(self, x, top, track, width=0.28):
        y = self.local(track)
        self.rect(M2, x - width / 2, y - 0.45, x + width / 2, top)
        self.rect(VIA2, x - 0.1, y - 0.3, x + 0.1, y - 0.1)
        self.rect(VIA2, x - 0.1, y + 0.1, x + 0.1, y + 0.3)

    def tap(self, x, y, track):
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(M2, x - 0.14, y - 0.16, x + 0.14, y + 0.16)
        self.drop(x, y + 0.16, track)


def wire(drawing, device, nets, tracks, side, deep_net=None):
    """Route a placed device to the channel. A gate on a rail goes round the device's right side at x = side;
    any other gate ends in a pad above the device, which is returned with its net."""
    drain, gate, source, body = nets

    # SOURCE AND DRAIN
    for index, (x1, y1, x2, y2) in enumerate(device.stripes):
        x = (x1 + x2) / 2
        drawing.rect(M1, x - 0.13, y1, x + 0.13, y2)
        drawing.vias(VIA1, x - 0.075, y1 + 0.1, x + 0.075, y2 - 0.1, 0.15, 0.17)
        drawing.drop(x, y2 - 0.015, tracks[source if index % 2 else drain], width=0.4)

    # BODY AND DEEP N-WELL
    x1, y1, x2, y2 = device.ring
    drawing.tap(x1, y1, tracks[body])
    if device.outer:
        drawing.tap(device.outer[2], device.outer[1], tracks[deep_net])

    # GATE
    left, right = min(box[0] for box in device.pads), max(box[2] for box in device.pads)
    bottom = min(box[1] for box in device.pads)
    drawing.rect(M1, left, bottom, right, bottom + 0.4)
    drawing.vias(VIA1, left + 0.09, bottom + 0.125, right - 0.09, bottom + 0.275, 0.15, 0.17)
    drawing.rect(M2, left, bottom + 0.04, right, bottom + 0.36)
    top, middle = device.extent[3] + 1.0, snap((left + right) / 2)
    drawing.rect(M2, middle - 0.5, bottom + 0.04, middle + 0.5, top)
    if gate not in tracks:
        drawing.rect(M2, left, top - 0.8, right, top)
        return gate, (left, top - 0.8, right, top)
    drawing.rect(M2, left, top - 0.5, side + 0.2, top)
    drawing.drop(side, top, tracks[gate], width=0.4)
    return None


def channel():
    """Track centres of the upper and lower halves of the channel, from y = 0, and the channel's top."""
    below = {net: snap(TRACK_WIDTH / 2 + (len(TRACKS_B) - 1 - n) * TRACK_PITCH) for n, net in enumerate(TRACKS_B)}
    start = len(TRACKS_B) * TRACK_PITCH
    above = {net: snap(start + TRACK_WIDTH / 2 + (len(TRACKS_A) - 1 - n) * TRACK_PITCH) for n, net in enumerate(TRACKS_A)}
    return above, below, snap(start + len(TRACKS_A) * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH))


def lay_row(names, geometry, flip, y_edge, start=0.0):
    """Origins of a row's devices, left to right, and the row's right end."""
    places, cursor, previous = {}, start, None
    for name in names:
        device = geometry[name]
        if previous:
            cursor += GAPS[tuple(sorted((previous.well, device.well)))]
        x = snap(cursor - device.extent[0])
        y = snap(y_edge + device.extent[1]) if flip else snap(y_edge - device.extent[1])
        places[name] = (x, y)
        cursor = x + device.extent[2]
        previous = device
    return places, cursor


def half_nets(nets, suffix):
    """One half's nets as the channel's tracks name them."""
    names = {f"s{n}_{suffix}": f"s{n}" for n in range(1, 7)} | {f"c{suffix}p": "cp", f"c{suffix}n": "cn"}
    return [names.get(net.lower(), net.lower()) for net in nets]


def build():
    BUILD.mkdir(parents=True, exist_ok=True)
    devices = read_devices()
    chosen, cells = draw_devices(devices)
    library = gdstk.Library(TOP)
    drawn = {}
    for cell_name, cell in cells.items():
        library.add(cell)
        drawn[cell_name] = Device(cell)
    geometry = {name: drawn[cell_name] for name, cell_name in chosen.items()}

    # HALF FOR ONE CAPACITOR
    half = library.new_cell("dsdo_half")
    drawing = Drawing(half)
    above, below, channel_top = channel()
    row_a = {name: geometry[f"x{name}_1"] for name in ROW_A}
    row_b = {name: geometry[f"x{name}_1"] for name in ROW_B}
    places_a, end_a = lay_row(ROW_A, row_a, False, channel_top + CLEARANCE)
    places_b, end_b = lay_row(ROW_B, row_b, True, -CLEARANCE)
    ports = {}
    for names, row, places, tracks, flip in ((ROW_A, row_a, places_a, above, False), (ROW_B, row_b, places_b, below, True)):
        for index, name in enumerate(names):
            device, (x, y) = row[name], places[name]
            half.add(gdstk.Reference(device.cell, (x, y), x_reflection=flip))
            drawing.place(x, y, flip)
            following = places[names[index + 1]][0] + row[names[index + 1]].extent[0] if index + 1 < len(names) else x + device.extent[2] + 2.0
            side = snap((x + device.extent[2] + following) / 2 - x)
            pad = wire(drawing, device, half_nets(devices[f"x{name}_1"][0], 1), tracks, side, DEEP_WELLS.get(name))
            if pad:
                ports[pad[0]] = (M2, pad[1], drawing.move)

    # CHANNEL
    right = snap(max(end_a, end_b))
    left = -4.0 * len(JOINED)
    for tracks in (above, below):
        for net, y in tracks.items():
            end = right if net in RAILS else right - 1.5
            half.add(gdstk.rectangle((left, y - TRACK_WIDTH / 2), (end, y + TRACK_WIDTH / 2), layer=M3[0], datatype=M3[1]))
    drawing.place(0, 0, False)
    for index, net in enumerate(JOINED):
        x = left + 0.4 + 4.0 * index
        drawing.rect(M4, x, below[net] - 0.6, x + 1.2, above[net] + 0.6)
        for y in (above[net], below[net]):
            drawing.vias(VIA3, x, y - 0.6, x + 1.2, y + 0.6, 0.2, 0.2)

    # TOP CELL
    top = library.new_cell(TOP)
    pre = geometry["xpre"]
    gap = GAPS[("nwell", "nwell")]
    middle = snap((pre.extent[2] - pre.extent[0]) / 2 + gap)
    offset = snap(-middle - right)
    top.add(gdstk.Reference(half, (offset, 0)))
    top.add(gdstk.Reference(half, (-offset, 0), rotation=3.141592653589793, x_reflection=True))
    drawing = Drawing(top)
    labelled = set()
    for tracks in (above, below):
        for net, y in tracks.items():
            if net in RAILS:
                drawing.rect(M3, -middle - 0.5, y - TRACK_WIDTH / 2, middle + 0.5, y + TRACK_WIDTH / 2)
                if net not in labelled:
                    label(top, M3, net, 0.0, y)
                    labelled.add(net)
    x = snap(-(pre.extent[0] + pre.extent[2]) / 2)
    y = snap(channel_top + CLEARANCE - pre.extent[1])
    top.add(gdstk.Reference(pre.cell, (x, y)))
    drawing.place(x, y, False)
    side = snap(middle - (middle - pre.extent[2] - x) / 2 - x)
    wire(drawing, pre, [net.lower() for net in devices["xpre"][0]], above, side)

    # PORTS
    for suffix, mirror in ((1, 1), (2, -1)):
        for net, (layer, (x1, y1, x2, y2), (dx, dy, sign)) in ports.items():
            name = re.sub(r"_1$", f"_{suffix}", net)
            xs = sorted(snap(mirror * (offset + dx + v)) for v in (x1, x2))
            ys = sorted(snap(dy + sign * v) for v in (y1, y2))
            top.add(gdstk.rectangle((xs[0], ys[0]), (xs[1], ys[1]), layer=layer[0], datatype=layer[1]))
            label(top, layer, name, (xs[0] + xs[1]) / 2, (ys[0] + ys[1]) / 2)
        for net, y in (("p", above["cp"]), ("n", below["cn"])):
            x = mirror * (offset + right - 4.0)
            top.add(gdstk.rectangle((x - 1.0, y - 0.5), (x + 1.0, y + 0.5), layer=M3[0], datatype=M3[1]))
            label(top, M3, f"c{suffix}{net}", x, y)

    library.write_gds(str(BUILD / f"{TOP}.gds"))
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"wrote {BUILD / f'{TOP}.gds'}: {x2 - x1:.1f} x {y2 - y1:.1f} um")


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


if __name__ == "__main__":
    build()
