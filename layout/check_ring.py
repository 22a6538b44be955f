#!/usr/bin/env python3
"""Check that the p+ substrate guard ring of a sky130 GDS is closed, encloses every device and is tied to VSS."""

import argparse
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
}

# lower conductor, cut, upper conductor
CONNECTIONS = [
    ("ptap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
]
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]

# Magic writes label texts on datatype 5 and port boxes on 16; other writers use 16 or 20
LABEL_DATATYPES = (5, 16, 20)


class CheckError(Exception):
    pass


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if not layout.has_cell(top_name):
        raise CheckError(f"no cell {top_name} in {path}")
    top = layout.cell(top_name)
    if top.bbox().empty():
        raise CheckError(f"cell {top_name} in {path} is empty")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def top_labels(layout, top, metal, text):
    labels = db.Texts()
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(LAYERS[metal][0], datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.max_depth = 0
        labels += db.Texts(shapes)
    return labels.with_text(text, False)


def openings(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def find_ring(ptap, devices):
    """Return the p+ tap polygon with the largest hole that holds every device, or raise with what is wrong."""
    if ptap.is_empty():
        raise CheckError("guard ring missing: no p+ tap (65/44 under 94/20)")

    # Every device must lie in one hole of one tap polygon. A device ring that touches the guard ring merges
    # with it into a second hole, so its devices count as outside, even when it touches from inside.
    holes = [(polygon, hole) for polygon in ptap.each() for hole in openings(polygon)]
    enclosing = [(polygon, hole) for polygon, hole in holes if devices.not_inside(db.Region(hole)).is_empty()]
    if enclosing:
        polygon, hole = max(enclosing, key=lambda pair: pair[1].area())
        return db.Region(polygon)

    around = devices.bbox()
    for polygon in ptap.each():
        if polygon.holes() == 0 and around.inside(polygon.bbox()):
            raise CheckError(f"guard ring open: the p+ tap around the devices has a gap (tap bbox {polygon.bbox().to_dtype(0.001)} um)")

    if not holes:
        raise CheckError("guard ring missing: no closed p+ tap ring in the layout")

    polygon, hole = max(holes, key=lambda pair: pair[1].area())
    outside = devices.not_inside(db.Region(hole))
    first = next(outside.each()).bbox().center().to_dtype(0.001)
    raise CheckError(f"guard ring does not enclose every device: {outside.count()} of {devices.count()} outside, one at ({first.x:.3f}, {first.y:.3f}) um")


def connected(regions, seed):
    """Grow the net of the seed over the contacts and vias until it stops changing."""
    net = {name: db.Region() for name in ["ptap"] + METALS}
    net["ptap"] = seed
    grown = True
    while grown:
        grown = False
        for lower, cut, upper in CONNECTIONS:
            cuts = regions[cut].interacting(net[lower]) + regions[cut].interacting(net[upper])
            for side in (lower, upper):
                reached = regions[side].interacting(cuts) + net[side]
                reached.merge()
                if reached.area() > net[side].area():
                    net[side] = reached
                    grown = True
    return net


def check(path, top_name):
    layout, top = read_top(path, top_name)
    regions = {name: flat_region(layout, top, layer) for name, layer in LAYERS.items()}
    regions["ptap"] = regions["tap"] & regions["psdm"]

    gates = regions["poly"] & regions["diff"]
    resistors = regions["poly"] & regions["poly_resistor"]
    devices = (gates + resistors).merged()
    if devices.is_empty():
        raise CheckError(f"no devices in {top_name}: no poly over diff and no poly resistor (66/13)")

    ring = find_ring(regions["ptap"], devices)

    net = connected(regions, ring)
    for metal in METALS:
        if not top_labels(layout, top, metal, "VSS").interacting(net[metal]).is_empty():
            return f"ring check passed: p+ ring closed, encloses {devices.count()} devices, tied to VSS on {metal}"
    raise CheckError("guard ring does not touch VSS: no VSS label of the top cell on a metal connected to it")


def main():
    parser = argparse.ArgumentParser(description="Check the p+ guard ring of a sky130 GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="betaref")
    arguments = parser.parse_args()
    try:
        print(check(arguments.gds, arguments.top))
    except CheckError as error:
        print(f"check_ring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
