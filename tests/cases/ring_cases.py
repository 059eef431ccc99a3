#!/usr/bin/env python3
# Coordinates are in nm (dbu 0.001 um), on the 5 nm grid, in the layers
# that Magic writes for sky130A.

import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
NSDM = (93, 44)
PSDM = (94, 20)

TAP_WIDTH = 410
METAL_INSET = 35
CUT = 170
CUT_PITCH = 340
GAP = 5
MARGIN = 400

GATE_LENGTH = 150
GATE_WIDTH = 1000
CONTACTED_DIFF = 290
ENDCAP = 130


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(left, bottom, right, top))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def cuts_along(cell, layer, left, bottom, right, top):
    horizontal = right - left >= top - bottom
    length = right - left if horizontal else top - bottom
    count = max(1, (length - CUT) // CUT_PITCH)
    start = (length - (count - 1) * CUT_PITCH - CUT) // 2 // 5 * 5
    for index in range(count):
        offset = start + index * CUT_PITCH
        if horizontal:
            x, y = left + offset, (bottom + top - CUT) // 2 // 5 * 5
        else:
            x, y = (left + right - CUT) // 2 // 5 * 5, bottom + offset
        box(cell, layer, x, y, x + CUT, y + CUT)


def strip(cell, layer, left, bottom, right, top, gap):
    # split at the middle by one grid step
    if gap:
        middle = (left + right) // 2 // 5 * 5
        box(cell, layer, left, bottom, middle, top)
        box(cell, layer, middle + GAP, bottom, right, top)
    else:
        box(cell, layer, left, bottom, right, top)


def loop(cell, layer, width, inner, inset, gap=False):
    left, bottom, right, top = inner
    left, bottom, right, top = left - inset, bottom - inset, right + inset, top + inset
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], outer[1], left, outer[3]),
        (right, outer[1], outer[2], outer[3]),
    ]
    for index, side in enumerate(sides):
        strip(cell, layer, *side, gap=gap and index == 0)
    return sides


def guard_ring(layout, name, width, height, kind="ptap", net="VSUB", gap=None,
               label_layer=MET1_LABEL):
    # inner box from (0, 0) to (width, height)
    cell = layout.create_cell(name)
    inner = (0, 0, width, height)
    metal_width = TAP_WIDTH - 2 * METAL_INSET

    tap_sides = loop(cell, TAP, TAP_WIDTH, inner, 0, gap == "tap")
    for side in tap_sides:
        cuts_along(cell, LICON, *side)
    implant = PSDM if kind == "ptap" else NSDM
    box(cell, implant, -TAP_WIDTH - 125, -TAP_WIDTH - 125,
        width + TAP_WIDTH + 125, height + TAP_WIDTH + 125)
    if kind == "ntap":
        box(cell, NWELL, -TAP_WIDTH - 180, -TAP_WIDTH - 180,
            width + TAP_WIDTH + 180, height + TAP_WIDTH + 180)

    loop(cell, LI1, metal_width, inner, METAL_INSET, gap == "li1")
    metal_sides = loop(cell, MET1, metal_width, inner, METAL_INSET, gap == "met1")
    for side in metal_sides:
        cuts_along(cell, MCON, *side)

    # port label on the bottom strip, pin box as Magic writes it
    bottom = metal_sides[0]
    x = (width // 2) // 5 * 5
    y = (bottom[1] + bottom[3]) // 2 // 5 * 5
    box(cell, MET1_PIN, x - CUT, bottom[1], x + CUT, bottom[3])
    if label_layer:
        label(cell, label_layer, net, x, y)
    return cell


def fingers(cell, x, y, count, flavour="n"):
    # one diffusion from (x, y) shared by every finger
    pitch = GATE_LENGTH + CONTACTED_DIFF
    right = x + CONTACTED_DIFF + count * pitch
    box(cell, DIFF, x, y, right, y + GATE_WIDTH)
    box(cell, NSDM if flavour == "n" else PSDM, x - 125, y - 125, right + 125, y + GATE_WIDTH + 125)
    for index in range(count + 1):
        contact = x + index * pitch
        cuts_along(cell, LICON, contact, y, contact + CONTACTED_DIFF, y + GATE_WIDTH)
        box(cell, LI1, contact + 60, y + 80, contact + CONTACTED_DIFF - 60, y + GATE_WIDTH - 80)
    for index in range(count):
        gate = x + CONTACTED_DIFF + index * pitch
        box(cell, POLY, gate, y - ENDCAP, gate + GATE_LENGTH, y + GATE_WIDTH + ENDCAP)
    return db.Box(x, y - ENDCAP, right, y + GATE_WIDTH + ENDCAP)


def ring_around(layout, owner, extent, name, margin=MARGIN, **options):
    width = extent.width() + 2 * margin
    height = extent.height() + 2 * margin
    ring = guard_ring(layout, name, width, height, **options)
    left, bottom = extent.left - margin, extent.bottom - margin
    owner.insert(db.CellInstArray(ring.cell_index(), db.Trans(left, bottom)))
    return db.Box(left, bottom, left + width, bottom + height)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def simple(top_name, ring_name=None, count=2, **options):
    layout = new_layout()
    owner = layout.create_cell(top_name)
    extent = fingers(owner, 0, 0, count)
    if ring_name:
        ring_around(layout, owner, extent, ring_name, **options)
    return layout


def gate_at_edge(name, step):
    # inner edge of the ring moved into the first gate by the step
    layout = new_layout()
    owner = layout.create_cell("prim_" + name)
    extent = fingers(owner, 0, 0, 2)
    inner_left = CONTACTED_DIFF + step
    ring = guard_ring(layout, "guard_ring_ptap_" + name,
                      extent.right + MARGIN - inner_left, extent.height() + 2 * MARGIN)
    owner.insert(db.CellInstArray(ring.cell_index(), db.Trans(inner_left, extent.bottom - MARGIN)))
    return layout


def gate_outside():
    layout = new_layout()
    owner = layout.create_cell("prim_gate_outside")
    extent = fingers(owner, 0, 0, 2)
    inner = ring_around(layout, owner, extent, "guard_ring_ptap_gate_outside")
    fingers(owner, inner.right + TAP_WIDTH + 500, 0, 1)
    return layout


def no_gates():
    layout = new_layout()
    owner = layout.create_cell("prim_no_gates")
    guard = guard_ring(layout, "guard_ring_ptap_no_gates", 2000, 2000)
    owner.insert(db.CellInstArray(guard.cell_index(), db.Trans(0, 0)))
    return layout


def double(inner_gap=None):
    layout = new_layout()
    owner = layout.create_cell("prim_double")
    extent = fingers(owner, 0, 0, 2)
    inner = ring_around(layout, owner, extent, "guard_ring_ptap_inner", gap=inner_gap)
    ring_around(layout, owner, inner, "guard_ring_ntap_outer", margin=TAP_WIDTH + 600,
                kind="ntap", net="VDD", label_layer=MET1_PIN)
    return layout


def chopper():
    # p-tap ring round NMOS fingers and an n-well whose n-tap loop is drawn
    # in the owner, not in a guard_ring cell
    layout = new_layout()
    owner = layout.create_cell("prim_chopper")
    nmos = fingers(owner, 0, 0, 2, "n")
    well_inner = db.Box(nmos.right + 1500, nmos.bottom - 300, nmos.right + 1500 + nmos.width() + 600,
                        nmos.top + 300)
    pmos = fingers(owner, well_inner.left + 300, 0, 2, "p")
    loop(owner, TAP, TAP_WIDTH, (well_inner.left, well_inner.bottom, well_inner.right,
                                 well_inner.top), 0)
    loop(owner, LI1, TAP_WIDTH - 2 * METAL_INSET, (well_inner.left, well_inner.bottom,
                                                   well_inner.right, well_inner.top), METAL_INSET)
    box(owner, NSDM, well_inner.left - TAP_WIDTH - 125, well_inner.bottom - TAP_WIDTH - 125,
        well_inner.right + TAP_WIDTH + 125, well_inner.top + TAP_WIDTH + 125)
    box(owner, NWELL, well_inner.left - TAP_WIDTH - 180, well_inner.bottom - TAP_WIDTH - 180,
        well_inner.right + TAP_WIDTH + 180, well_inner.top + TAP_WIDTH + 180)
    label(owner, LI1_LABEL, "VDD", well_inner.left - TAP_WIDTH // 2, well_inner.bottom)
    extent = nmos + pmos
    extent += well_inner.enlarged(TAP_WIDTH + 180)
    ring_around(layout, owner, extent, "guard_ring_ptap_chopper", label_layer=LI1_LABEL)
    return layout


def two_level(right_ring=True, outer_ring=False):
    layout = new_layout()
    top = layout.create_cell("top_two_level")
    left = layout.create_cell("prim_left")
    ring_around(layout, left, fingers(left, 0, 0, 2), "guard_ring_ptap_left")
    right = layout.create_cell("prim_right")
    extent = fingers(right, 0, 0, 3)
    if right_ring:
        ring_around(layout, right, extent, "guard_ring_ptap_right")

    # the left primitive as a 1 x 2 array, the right one rotated and mirrored
    top.insert(db.CellInstArray(left.cell_index(), db.Trans(0, 0),
                                db.Vector(0, 5000), db.Vector(0, 0), 2, 1))
    top.insert(db.CellInstArray(right.cell_index(), db.Trans(db.Trans.M45, 12000, 0)))
    box(top, MET1, -500, -1500, 12000, -1200)
    label(top, MET1_LABEL, "VSUB", 0, -1350)

    # a block's outer ring, which must not stand in for a primitive's own
    if outer_ring:
        extent = top.bbox()
        ring_around(layout, top, extent, "guard_ring_ptap_block", margin=MARGIN + 500)
    return layout


def hundred():
    return simple("prim_hundred", "guard_ring_ptap_hundred", count=100)


def two_tops():
    layout = new_layout()
    for name in ("prim_first", "prim_second"):
        owner = layout.create_cell(name)
        ring_around(layout, owner, fingers(owner, 0, 0, 2), "guard_ring_ptap_" + name[5:])
    return layout


def empty():
    layout = new_layout()
    layout.create_cell("prim_empty")
    return layout


CASES = {
    "intact": lambda: simple("prim_intact", "guard_ring_ptap_intact"),
    "open_tap": lambda: simple("prim_open_tap", "guard_ring_ptap_open_tap", gap="tap"),
    "open_li1": lambda: simple("prim_open_li1", "guard_ring_ptap_open_li1", gap="li1"),
    "open_met1": lambda: simple("prim_open_met1", "guard_ring_ptap_open_met1", gap="met1"),
    "gate_on_edge": lambda: gate_at_edge("gate_on_edge", 0),
    "gate_over_edge": lambda: gate_at_edge("gate_over_edge", GAP),
    "gate_outside": gate_outside,
    "no_ring": lambda: simple("prim_no_ring"),
    "no_label": lambda: simple("prim_no_label", "guard_ring_ptap_no_label", label_layer=None),
    "no_gates": no_gates,
    "double": double,
    "double_inner_open": lambda: double(inner_gap="met1"),
    "chopper": chopper,
    "two_level": two_level,
    "two_level_no_ring": lambda: two_level(right_ring=False),
    "block": lambda: two_level(outer_ring=True),
    "block_no_ring": lambda: two_level(right_ring=False, outer_ring=True),
    "hundred": hundred,
    "two_tops": two_tops,
    "empty": empty,
}


def main(directory):
    os.makedirs(directory, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(os.path.join(directory, name + ".gds"))

    with open(os.path.join(directory, "garbled.gds"), "w") as handle:
        handle.write("this is a text file, not a GDS stream\n")
    with open(os.path.join(directory, "intact.gds"), "rb") as handle:
        stream = handle.read()
    with open(os.path.join(directory, "truncated.gds"), "wb") as handle:
        handle.write(stream[: len(stream) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py OUTDIR")
    main(sys.argv[1])
