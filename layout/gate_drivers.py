import re
import sys
from pathlib import Path

import gdstk

from power_stage import (magic_draw, BOUNDARY, BUILD, CLEARANCE, DIFF, GAPS, M1, M3, M4, ROOT, TRACK_PITCH, TRACK_WIDTH, VIA3,
                         Device, Drawing, label, snap, wire)

CELLS = ["gate_drivers_shifter", "gate_drivers_and", "gate_drivers_or", "gate_drivers_up", "gate_drivers_up_hold",
         "gate_drivers_down_vb", "gate_drivers_down_hold"]
MIM = "cap_mim_m3_1"
CAP_GAP = 2.5  # channel to the capacitors' bottom plates
CAP_SPACE = 3.0  # between two capacitors


def read_cell(name):
    """Ports, then {instance: (nets, model, width, length, fingers)} in the schematic's order."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / f"{name}.spice").read_text())
    ports, devices = [], {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].lower().startswith("x"):
            count = 2 if MIM in line else 4
            model = words[1 + count].split("__")[-1]
            values = dict(word.split("=") for word in words[2 + count:])
            fingers = int(values.get("nf", 1))
            nets = [net.lower() for net in words[1:1 + count]]
            devices[words[0].lower()] = (nets, model, float(values["w"]) / fingers, float(values["l"]), fingers)
    return ports, devices


def isolated(nets, model):
    return model.startswith("nfet") and nets[3] != "vss"


def device_name(nets, model, width, length, fingers):
    if model == MIM:
        return f"driver_mim_{width:g}x{length:g}".replace(".", "p")
    suffix = "_iso" if isolated(nets, model) else ""
    return f"driver_{model[0]}_{width:g}x{length:g}x{fingers}{suffix}".replace(".", "p")


def draw_devices(cell_name, devices):
    """Magic draws each distinct device of one cell. Returns {cell name: cell}."""
    folder = BUILD / "drivers" / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    kinds = {}
    for nets, model, width, length, fingers in devices.values():
        kinds[device_name(nets, model, width, length, fingers)] = (model, width, length, fingers,
                                                                  int(isolated(nets, model)))
    return magic_draw(folder, kinds, f"the devices of {cell_name}")


class Transistor(Device):
    """A drawn transistor whose stripes and gate pads are told apart by the diffusion's top edge, which also
    holds for fingers shorter than 1 um."""

    def __init__(self, cell):
        super().__init__(cell)
        boxes = [tuple(snap(v) for point in polygon.bounding_box() for v in point)
                 for polygon in cell.polygons if (polygon.layer, polygon.datatype) == M1]
        diff_top = max(snap(polygon.bounding_box()[1][1]) for polygon in cell.polygons
                       if (polygon.layer, polygon.datatype) == DIFF)
        self.pads = [box for box in boxes if box[1] > diff_top]
        self.stripes = sorted((box for box in boxes if box[1] <= diff_top), key=lambda box: box[0])


class Capacitor:
    """A drawn MIM capacitor: its top plate's metal 4 and the metal 4 strap of its bottom plate."""

    def __init__(self, cell):
        self.cell = cell
        cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY])
        plates = sorted((tuple(snap(v) for point in polygon.bounding_box() for v in point)
                         for polygon in cell.polygons if (polygon.layer, polygon.datatype) == M4),
                        key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.bottom, self.top = plates[0], plates[-1]
        (x1, y1), (x2, y2) = cell.bounding_box()
        self.extent = tuple(snap(v) for v in (x1, y1, x2, y2))


def row_order(devices):
    """PMOS first, then NMOS on the substrate, then isolated NMOS, each in the schematic's order."""
    transistors = [name for name, (_, model, *_) in devices.items() if model != MIM]

    def group(name):
        nets, model = devices[name][:2]
        return 0 if model.startswith("pfet") else 2 if isolated(nets, model) else 1

    return sorted(transistors, key=group)


def build(cell_name):
    ports, devices = read_cell(cell_name)
    cells = draw_devices(cell_name, devices)
    library = gdstk.Library(cell_name)
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell(cell_name)
    drawing = Drawing(top)

    # TRACKS
    nets = list(ports)
    for device_nets, *_ in devices.values():
        nets += [net for net in device_nets if net not in nets]
    tracks = {net: snap(TRACK_WIDTH / 2 + (len(nets) - 1 - index) * TRACK_PITCH) for index, net in enumerate(nets)}
    channel_top = snap(len(nets) * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH))
    reach = {net: [] for net in nets}

    # DEVICE ROW
    names = row_order(devices)
    drawn = {cell: Transistor(cells[cell]) for cell in {device_name(*devices[name]) for name in names}}
    geometry = {name: drawn[device_name(*devices[name])] for name in names}
    cursor, previous, places = 0.0, None, {}
    for name in names:
        device = geometry[name]
        if previous:
            cursor += GAPS[tuple(sorted((previous.well, device.well)))]
        places[name] = (snap(cursor - device.extent[0]), snap(channel_top + CLEARANCE - device.extent[1]))
        cursor = places[name][0] + device.extent[2]
        previous = device
    for index, name in enumerate(names):
        device, (x, y) = geometry[name], places[name]
        top.add(gdstk.Reference(device.cell, (x, y)))
        drawing.place(x, y, False)
        following = places[names[index + 1]][0] + geometry[names[index + 1]].extent[0] if index + 1 < len(names) \
            else x + device.extent[2] + 2.0
        side = snap((x + device.extent[2] + following) / 2 - x)
        device_nets = devices[name][0]
        wire(drawing, device, device_nets, tracks, side, device_nets[3] if device.outer else None)
        drain, gate, source, body = device_nets
        for stripe_index, (x1, _, x2, _) in enumerate(device.stripes):
            reach[source if stripe_index % 2 else drain].append(x + (x1 + x2) / 2)
        reach[gate].append(x + side)
        reach[body].append(x + device.ring[0])
        if device.outer:
            reach[body].append(x + device.outer[2])

    # CAPACITORS
    # They sit below the channel, so that no metal 3 plate meets a track, and each plate rises to its own
    # track on metal 4.
    drawing.place(0, 0, False)
    cursor = 0.0
    for name, (device_nets, model, *_) in devices.items():
        if model != MIM:
            continue
        capacitor = Capacitor(cells[device_name(*devices[name])])
        x = snap(cursor - capacitor.extent[0])
        y = snap(-CAP_GAP - capacitor.extent[3])
        top.add(gdstk.Reference(capacitor.cell, (x, y)))
        cursor = x + capacitor.extent[2] + CAP_SPACE
        for net, (x1, y1, x2, y2) in zip(device_nets, (capacitor.top, capacitor.bottom)):
            middle, track = snap(x + (x1 + x2) / 2), tracks[net]
            drawing.rect(M4, middle - 0.6, y + y2 - 1.0, middle + 0.6, track + 0.6)
            drawing.vias(VIA3, middle - 0.6, track - 0.6, middle + 0.6, track + 0.6, 0.2, 0.2)
            reach[net].append(middle)

    # CHANNEL
    for net, y in tracks.items():
        left, right = snap(min(reach[net]) - 1.0), snap(max(reach[net]) + 1.0)
        drawing.rect(M3, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if net in ports:
            label(top, M3, net, left + 0.6, y)

    library.write_gds(str(BUILD / f"{cell_name}.gds"))
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"wrote {BUILD / f'{cell_name}.gds'}: {x2 - x1:.1f} x {y2 - y1:.1f} um")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        build(name)
