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
LICON_PITCH = 340
MCON_PITCH = 360
CUTBACK = 120
GAP = 5
MARGIN = 400

GATE_LENGTH = 150
GATE_WIDTH = 1000
CONTACTED_DIFF = 290
ENDCAP = 130

SIDES = ("bottom", "top", "left", "right")


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(left, bottom, right, top))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def cuts_along(cell, layer, left, bottom, right, top):
    horizontal = right - left >= top - bottom
    length = right - left if horizontal else top - bottom
    count = max(1, (length - CUT) // LICON_PITCH)
    start = (length - (count - 1) * LICON_PITCH - CUT) // 2 // 5 * 5
    for index in range(count):
        offset = start + index * LICON_PITCH
        if horizontal:
            x, y = left + offset, (bottom + top - CUT) // 2 // 5 * 5
        else:
            x, y = (left + right - CUT) // 2 // 5 * 5, bottom + offset
        box(cell, layer, x, y, x + CUT, y + CUT)


def cut_row(cell, layer, strip, horizontal, start, end, pitch, row):
    # Cuts centred across the strip from start to end at the pitch. The row
    # may be "none", or a dict with "lead" (the first cut starts there instead)
    # and "gaps" (clear space after the cut of that index instead of the usual).
    if row == "none":
        return
    row = row or {}
    gaps = row.get("gaps", {})
    position = row.get("lead", start)
    left, bottom, right, top = strip
    across = ((bottom + top - CUT) if horizontal else (left + right - CUT)) // 2 // 5 * 5
    index = 0
    while position + CUT <= end:
        if horizontal:
            box(cell, layer, position, across, position + CUT, across + CUT)
        else:
            box(cell, layer, across, position, across + CUT, position + CUT)
        position += CUT + gaps.get(index, pitch - CUT)
        index += 1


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


def rows(cell, layer, sides, width, height, pitch, spec):
    # Horizontal rows run between cut-backs at the outer corners, as
    # guard_ring draws them; vertical rows stay between the inner corners.
    for name, side in zip(SIDES, sides):
        horizontal = name in ("bottom", "top")
        if horizontal:
            start, end = side[0] + CUTBACK, side[2] - CUTBACK
        else:
            start, end = 100, height - 100
        cut_row(cell, layer, side, horizontal, start, end, pitch, spec.get(name))


def guard_ring(layout, name, width, height, kind="ptap", net="VSUB", gap=None,
               label_layer=MET1_LABEL, label_off_metal=False, licon=None, mcon=None,
               implant=True, well=True):
    # Inner box from (0, 0) to (width, height). licon and mcon map a side to
    # its row (see cut_row); "all" = "none" leaves the ring without that cut.
    cell = layout.create_cell(name)
    inner = (0, 0, width, height)
    metal_width = TAP_WIDTH - 2 * METAL_INSET

    tap_sides = loop(cell, TAP, TAP_WIDTH, inner, 0, gap == "tap")
    rows(cell, LICON, tap_sides, width, height, LICON_PITCH, expand(licon))
    implant_layer = PSDM if kind == "ptap" else NSDM
    if implant:
        box(cell, implant_layer, -TAP_WIDTH - 125, -TAP_WIDTH - 125,
            width + TAP_WIDTH + 125, height + TAP_WIDTH + 125)
    if kind == "ntap" and well:
        loop(cell, NWELL, TAP_WIDTH + 360, inner, -180)

    loop(cell, LI1, metal_width, inner, METAL_INSET, gap == "li1")
    metal_sides = loop(cell, MET1, metal_width, inner, METAL_INSET, gap == "met1")
    rows(cell, MCON, metal_sides, width, height, MCON_PITCH, expand(mcon))

    # port label on the bottom strip, pin box as Magic writes it
    bottom = metal_sides[0]
    x = (width // 2) // 5 * 5
    y = (bottom[1] + bottom[3]) // 2 // 5 * 5
    box(cell, MET1_PIN, x - CUT, bottom[1], x + CUT, bottom[3])
    if label_off_metal:
        y = (height // 2) // 5 * 5
    if label_layer:
        label(cell, label_layer, net, x, y)
    return cell


def expand(spec):
    if spec is None:
        return {}
    if spec.get("all") == "none":
        return {side: "none" for side in SIDES}
    return spec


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


def ntap_in_owner():
    # p-tap ring round NMOS fingers and an n-well whose n-tap loop is drawn
    # in the owner, not in a guard_ring cell
    layout = new_layout()
    owner = layout.create_cell("prim_ntap_in_owner")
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
    ring_around(layout, owner, extent, "guard_ring_ptap_ntap_in_owner", label_layer=LI1_LABEL)
    return layout


def cmos(name, stray=None):
    # NMOS fingers beside PMOS fingers in an n-tap ring, all in a p-tap ring;
    # stray adds one finger: a PMOS in the ring's well but outside the ring
    # ("pmos_in_well"), a PMOS in an n-well of its own ("pmos_apart"), or an
    # NMOS outside the p-tap ring ("nmos_outside")
    layout = new_layout()
    owner = layout.create_cell("prim_" + name)
    nmos = fingers(owner, 0, 0, 2, "n")
    pmos = fingers(owner, nmos.right + 2500, 0, 2, "p")
    ring = ring_around(layout, owner, pmos, "guard_ring_ntap_" + name, kind="ntap", net="VDD")
    well = ring.enlarged(TAP_WIDTH + 180)
    box(owner, NWELL, well.left, well.bottom, well.right, well.top)
    extent = nmos + well
    if stray == "pmos_in_well":
        extra = fingers(owner, ring.right + TAP_WIDTH + 800, 0, 1, "p")
        well = db.Box(ring.right, extra.bottom - 300, extra.right + 300, extra.top + 300)
        box(owner, NWELL, well.left, well.bottom, well.right, well.top)
        extent += well
    elif stray == "pmos_apart":
        extra = fingers(owner, ring.right + TAP_WIDTH + 1500, 0, 1, "p")
        well = extra.enlarged(300)
        box(owner, NWELL, well.left, well.bottom, well.right, well.top)
        extent += well
    outer = ring_around(layout, owner, extent, "guard_ring_ptap_" + name)
    if stray == "nmos_outside":
        fingers(owner, outer.right + TAP_WIDTH + 500, 0, 1, "n")
    return layout


def wrapped():
    # the ring sits in a cell of its own that the primitive places
    layout = new_layout()
    owner = layout.create_cell("prim_wrapped")
    extent = fingers(owner, 0, 0, 2)
    holder = layout.create_cell("ring_holder")
    ring_around(layout, holder, extent, "guard_ring_ptap_wrapped")
    owner.insert(db.CellInstArray(holder.cell_index(), db.Trans(0, 0)))
    return layout


def tap_tab():
    # a tab of tap on the outside of the bottom strip, so the ring is no rectangle
    layout = simple("prim_tap_tab", "guard_ring_ptap_tap_tab")
    ring = layout.cell("guard_ring_ptap_tap_tab")
    box(ring, TAP, 200, -TAP_WIDTH - 300, 600, -TAP_WIDTH)
    return layout


def rows_case(name, **options):
    # a wide cell, so that each side holds enough cuts for the gaps
    return simple("prim_" + name, "guard_ring_ptap_" + name, count=6, **options)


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
    "ntap_in_owner": ntap_in_owner,
    "cmos": lambda: cmos("cmos"),
    "cmos_pmos_in_well": lambda: cmos("cmos_pmos_in_well", "pmos_in_well"),
    "cmos_pmos_apart": lambda: cmos("cmos_pmos_apart", "pmos_apart"),
    "cmos_nmos_outside": lambda: cmos("cmos_nmos_outside", "nmos_outside"),
    "wrapped": wrapped,
    "tap_tab": tap_tab,
    "ntap_no_well": lambda: simple("prim_ntap_no_well", "guard_ring_ntap_no_well",
                                   kind="ntap", net="VDD", well=False),
    "no_implant": lambda: simple("prim_no_implant", "guard_ring_ptap_no_implant",
                                 implant=False),
    "label_off_metal": lambda: simple("prim_label_off_metal", "guard_ring_ptap_label_off_metal",
                                      label_off_metal=True),
    "li1_label": lambda: simple("prim_li1_label", "guard_ring_ptap_li1_label",
                                label_layer=LI1_LABEL),
    "licon_gap_at_limit": lambda: rows_case("licon_gap_at_limit",
                                            licon={"bottom": {"gaps": {2: 2 * LICON_PITCH}}}),
    "licon_gap_past_limit": lambda: rows_case("licon_gap_past_limit",
                                              licon={"bottom": {"gaps": {2: 2 * LICON_PITCH + GAP}}}),
    "mcon_gap_at_limit": lambda: rows_case("mcon_gap_at_limit",
                                           mcon={"top": {"gaps": {2: 2 * MCON_PITCH}}}),
    "mcon_gap_past_limit": lambda: rows_case("mcon_gap_past_limit",
                                             mcon={"top": {"gaps": {2: 2 * MCON_PITCH + GAP}}}),
    "licon_gaps_small_first": lambda: rows_case("licon_gaps_small_first",
                                                licon={"bottom": {"gaps": {2: 600, 5: 700}}}),
    "licon_gaps_large_first": lambda: rows_case("licon_gaps_large_first",
                                                licon={"bottom": {"gaps": {2: 700, 5: 600}}}),
    "licon_lead_at_limit": lambda: rows_case("licon_lead_at_limit",
                                             licon={"bottom": {"lead": 2 * LICON_PITCH}}),
    "licon_lead_past_limit": lambda: rows_case("licon_lead_past_limit",
                                               licon={"bottom": {"lead": 2 * LICON_PITCH + GAP}}),
    "no_licon_left": lambda: rows_case("no_licon_left", licon={"left": "none"}),
    "no_mcon_right": lambda: rows_case("no_mcon_right", mcon={"right": "none"}),
    "no_contacts": lambda: rows_case("no_contacts", licon={"all": "none"}, mcon={"all": "none"}),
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
