#!/usr/bin/env python3
"""Write small GDS cases for the guard ring check into the folder given as argument."""

import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)

GRID = 0.005


class Case:
    def __init__(self, top="betaref"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.devices = self.layout.create_cell("devices")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DText(text, x, y))

    def gate(self, x, y, cell=None):
        """One transistor: 1 um of poly across 4 um of diff, lower left of the diff at (x, y)."""
        self.box(DIFF, x, y, x + 4, y + 2, cell)
        self.box(POLY, x + 1.5, y - 0.5, x + 2.5, y + 2.5, cell)

    def resistor(self, x, y, cell=None):
        self.box(POLY, x, y, x + 0.69, y + 8, cell)
        self.box(POLY_RESISTOR, x, y + 1, x + 0.69, y + 7, cell)

    def ring(self, left, bottom, right, top, gap=None, psdm_gap=None):
        """A 1 um wide p+ tap ring with li1 on it; gap cuts the tap of the lower side at x = gap."""
        width = 1.0
        sides = [
            (left, bottom, right, bottom + width),
            (left, top - width, right, top),
            (left, bottom, left + width, top),
            (right - width, bottom, right, top),
        ]
        for index, side in enumerate(sides):
            if index == 0 and gap is not None:
                self.box(TAP, side[0], side[1], gap, side[3])
                self.box(TAP, gap + GRID, side[1], side[2], side[3])
            else:
                self.box(TAP, *side)
            self.box(LI1, *side)

        margin = 0.125
        outer = db.DBox(left - margin, bottom - margin, right + margin, top + margin)
        inner = db.DBox(left + width + margin, bottom + width + margin, right - width - margin, top - width - margin)
        implant = db.Region(db.DPolygon(outer).to_itype(0.001)) - db.Region(db.DPolygon(inner).to_itype(0.001))
        if psdm_gap is not None:
            implant -= db.Region(db.DBox(psdm_gap, bottom - 1, psdm_gap + GRID, bottom + 2).to_itype(0.001))
        self.top.shapes(self.layout.layer(*PSDM)).insert(implant)

        middle = (left + right) / 2
        for x in (middle - 1, middle, middle + 1):
            self.box(LICON, x, bottom + 0.415, x + 0.17, bottom + 0.585)

    def strap(self, left, bottom, right, top, mcon=True):
        """Metal1 over the ring's li1, joined by one mcon when asked."""
        self.box(MET1, left, bottom, right, top)
        if mcon:
            self.box(MCON, left + 0.5, bottom + 0.415, left + 0.67, bottom + 0.585)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name))


def standard(top="betaref", ring=True, vss=True, **ring_options):
    """Two gates and a resistor in a subcell, a ring from (0, 0) to (20, 14) and VSS on its lower metal1."""
    case = Case(top)
    case.gate(3, 3, case.devices)
    case.gate(3, 8, case.devices)
    case.resistor(12, 3, case.devices)
    case.top.insert(db.CellInstArray(case.devices.cell_index(), db.Trans()))
    if ring:
        case.ring(0, 0, 20, 14, **ring_options)
        case.strap(0, 0, 20, 1)
        if vss:
            case.label(MET1_LABEL, "VSS", 10, 0.5)
    return case


def write_cases(folder):
    os.makedirs(folder, exist_ok=True)

    standard().write(folder, "good.gds")
    standard(top="core").write(folder, "good_core.gds")

    # device right at the inner edge of the ring
    case = standard()
    case.gate(1, 11)
    case.write(folder, "device_at_inner_edge.gds")

    # closed outer ring and a closed inner ring around the resistor, drawn in both orders
    for order in ("outer_first", "inner_first"):
        case = standard(ring=False)
        rings = [lambda: (case.ring(0, 0, 20, 14), case.strap(0, 0, 20, 1)), lambda: case.ring(10.5, 1.5, 14.5, 12.5)]
        for draw in rings if order == "outer_first" else reversed(rings):
            draw()
        case.label(MET1_LABEL, "VSS", 10, 0.5)
        case.write(folder, f"two_rings_{order}.gds")

    # nested rings around every device, only the outer one on VSS, drawn in both orders
    for order in ("outer_first", "inner_first"):
        case = standard(ring=False)
        rings = [lambda: (case.ring(-3, -3, 23, 17), case.strap(-3, -3, 23, -2)), lambda: case.ring(0, 0, 20, 14)]
        for draw in rings if order == "outer_first" else reversed(rings):
            draw()
        case.label(MET1_LABEL, "VSS", 10, -2.5)
        case.write(folder, f"nested_rings_{order}.gds")

    # VSS reached through li1 only, and through metal2
    case = standard(vss=False)
    case.label(LI1_LABEL, "VSS", 0.5, 7)
    case.write(folder, "vss_on_li1.gds")
    case = standard(vss=False)
    case.box(VIA, 15, 0.4, 15.15, 0.55)
    case.box(MET2, 14.5, -2, 16, 1)
    case.label(MET2_LABEL, "VSS", 15.25, -1)
    case.write(folder, "vss_on_met2.gds")
    for name, via2 in (("vss_on_met3.gds", True), ("vss_on_met3_without_via2.gds", False)):
        case = standard(vss=False)
        case.box(VIA, 15, 0.4, 15.15, 0.55)
        case.box(MET2, 14.5, -2, 16, 1)
        if via2:
            case.box(VIA2, 15, -1.8, 15.2, -1.6)
        case.box(MET3, 14, -4, 17, -1.4)
        case.label(MET3_LABEL, "VSS", 15.5, -3)
        case.write(folder, name)

    # ring faults
    standard(ring=False).write(folder, "ring_deleted.gds")
    standard(gap=10).write(folder, "ring_gap.gds")
    standard(psdm_gap=10).write(folder, "ring_psdm_gap.gds")

    case = standard(ring=False)
    case.ring(0, 0, 20, 14, gap=10)
    case.ring(10.5, 1.5, 14.5, 12.5)
    case.strap(0, 0, 20, 1)
    case.label(MET1_LABEL, "VSS", 10, 0.5)
    case.write(folder, "ring_gap_inner_closed.gds")

    case = standard()
    case.gate(20 + GRID, 5)
    case.write(folder, "device_outside.gds")
    case = standard()
    case.gate(17.5 + GRID, 5)
    case.write(folder, "device_across_edge.gds")
    case = standard()
    case.gate(-4 - GRID, 5)
    case.resistor(25, 3)
    case.write(folder, "devices_outside_two.gds")

    # two closed rings, each around part of the devices; the larger one is the guard ring
    for order in ("large_first", "small_first"):
        case = standard(ring=False)
        case.gate(40, 3)
        rings = [lambda: case.ring(0, 0, 20, 14), lambda: case.ring(38, 1, 46, 7)]
        for draw in rings if order == "large_first" else reversed(rings):
            draw()
        case.strap(0, 0, 20, 1)
        case.label(MET1_LABEL, "VSS", 10, 0.5)
        case.write(folder, f"split_rings_{order}.gds")

    # a device in its own closed ring that touches the guard ring from outside: abutting, or sharing the side
    case = standard()
    case.ring(20, 1, 27, 13)
    case.resistor(23, 3)
    case.write(folder, "device_ring_abutting_outside.gds")
    case = standard()
    case.ring(19, 1, 27, 13)
    case.gate(21, 5)
    case.write(folder, "device_ring_overlapping_outside.gds")

    # the same joined from inside, which merges into the same kind of shape
    case = standard()
    case.ring(14.5, 1.5, 19, 12.5)
    case.resistor(16, 3)
    case.write(folder, "device_ring_touching_inside.gds")

    # ring faults on VSS
    case = standard(vss=False)
    case.box(MET1, 0, -1, 4, -GRID)
    case.label(MET1_LABEL, "VSS", 2, -0.5)
    case.write(folder, "vss_apart.gds")
    case = standard(vss=False)
    case.label(MET1_LABEL, "VDD", 10, 0.5)
    case.write(folder, "vss_other_name.gds")
    case = standard(vss=False)
    case.label(MET1_LABEL, "VSS", 10, 0.5, case.devices)
    case.write(folder, "vss_in_subcell.gds")
    case = standard()
    case.ring(-3, -3, 23, 17)
    case.write(folder, "vss_on_inner_ring_only.gds")
    case = standard(vss=False, ring=False)
    case.ring(0, 0, 20, 14)
    case.strap(0, 0, 20, 1, mcon=False)
    case.label(MET1_LABEL, "VSS", 10, 0.5)
    case.write(folder, "vss_without_mcon.gds")

    # inputs that are no layout to check
    case = Case()
    case.write(folder, "empty_layout.gds")
    standard(top="other").write(folder, "no_top.gds")
    case = standard()
    case.devices.clear()
    case.write(folder, "no_devices.gds")
    open(os.path.join(folder, "empty_file.gds"), "wb").close()
    with open(os.path.join(folder, "garbled.gds"), "w") as garbled:
        garbled.write("generated by tests/cases/ring_cases.py: text in place of a GDS stream\n")
    with open(os.path.join(folder, "good.gds"), "rb") as good:
        stream = good.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as truncated:
        truncated.write(stream[: len(stream) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py FOLDER")
    write_cases(sys.argv[1])
