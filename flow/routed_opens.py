import os

import odb

from leirapump.flow import open_nets


def box(layer, rect, dx=0, dy=0):
    return (layer.getName(), rect.xMin() + dx, rect.yMin() + dy, rect.xMax() + dx, rect.yMax() + dy)


def wire_pieces(wire):
    pieces = []
    paths = odb.dbWirePathItr()
    paths.begin(wire)
    path = odb.dbWirePath()
    step = odb.dbWirePathShape()
    while paths.getNextPath(path):
        while paths.getNextShape(step):
            shape = step.shape
            if not shape.isVia():
                pieces.append([box(step.layer, shape)])
                continue
            via = shape.getTechVia() or shape.getVia()
            x, y = step.point.x(), step.point.y()
            pieces.append([box(part.getTechLayer(), part, x, y) for part in via.getBoxes()
                           if part.getTechLayer().getType() == "ROUTING"])
    return pieces


def iterm_boxes(iterm):
    shapes = odb.dbITermShapeItr()
    shapes.begin(iterm)
    shape = odb.dbShape()
    boxes = []
    while shapes.next(shape):
        if shape.getTechLayer() is not None and shape.getTechLayer().getType() == "ROUTING":
            boxes.append(box(shape.getTechLayer(), shape))
    return boxes


def bterm_boxes(bterm):
    return [box(geometry.getTechLayer(), geometry) for pin in bterm.getBPins() for geometry in pin.getBoxes()]


database = odb.dbDatabase.create()
odb.read_db(database, os.environ["ROUTED_ODB"])
block = database.getChip().getBlock()

# NETS AS PIECES OF METAL
nets = {}
for net in block.getNets():
    if net.isSpecial() or net.getSigType() in ("POWER", "GROUND"):
        continue
    terms = [iterm_boxes(iterm) for iterm in net.getITerms()] + [bterm_boxes(bterm) for bterm in net.getBTerms()]
    if len(terms) < 2 or net.getWire() is None:
        continue
    nets[net.getName()] = {"terms": terms, "wires": wire_pieces(net.getWire())}

found = open_nets(nets)
with open(os.environ["OPENS_REPORT"], "w") as report:
    for name in found:
        report.write(f"open: {name}\n")
    report.write(f"checked_nets = {len(nets)}\n")
    report.write(f"open_nets = {len(found)}\n")
