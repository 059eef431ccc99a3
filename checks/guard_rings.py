#!/usr/bin/env python3
import os
import sys

import klayout.db as db

RING_PREFIX = "guard_ring"
RING_LAYERS = (("tap", (65, 44)), ("li1", (67, 20)), ("met1", (68, 20)))
LABEL_LAYERS = ((68, 5), (68, 16), (67, 5))
POLY = (66, 20)
DIFF = (65, 20)
GDS_HEADER = b"\x00\x06\x00\x02"


class Unreadable(Exception):
    pass


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def load(path):
    if not os.path.isfile(path):
        raise Unreadable("no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    # KLayout guesses the format from the content, so a stray text file could
    # pass as some other format. Only a GDS stream is accepted.
    if head != GDS_HEADER:
        raise Unreadable("not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(str(error).splitlines()[0])
    tops = layout.top_cells()
    if not tops:
        raise Unreadable("the layout has no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unreadable(f"{len(tops)} top cells ({names})")
    top = tops[0]
    if top.bbox().empty():
        raise Unreadable(f"the top cell {top.name} is empty")
    return layout, top


def shapes_below(layout, cell, layer, skip=()):
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    if skip:
        iterator.unselect_cells(list(skip))
    return iterator


def net_labels(layout, cell):
    names = set()
    for layer in LABEL_LAYERS:
        iterator = shapes_below(layout, cell, layer)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and shape.text_string.strip():
                names.add(shape.text_string.strip())
            iterator.next()
    return sorted(names)


def loop_hole(layout, cell, layer):
    # Minimum coherence keeps strips that only meet at a corner apart, so a
    # corner touch does not count as a closed loop.
    merged = db.Region(shapes_below(layout, cell, layer)).merged(True, 0)
    polygons = list(merged.each())
    if not polygons:
        return None, "no shapes"
    if len(polygons) > 1:
        return None, f"{len(polygons)} separate pieces"
    polygon = polygons[0]
    if polygon.holes() == 0:
        return None, "one piece with no hole"
    hole = db.Region()
    for index in range(polygon.holes()):
        hole.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return hole, None


class RingCell:
    def __init__(self, layout, cell):
        self.name = cell.name
        self.nets = net_labels(layout, cell)
        self.holes = {}
        self.open = {}
        for layer_name, layer in RING_LAYERS:
            hole, reason = loop_hole(layout, cell, layer)
            if hole is None:
                self.open[layer_name] = reason
            else:
                self.holes[layer_name] = hole

    @property
    def net(self):
        return "/".join(self.nets) if self.nets else "(none)"


def gates_below(layout, cell, ring_cells):
    poly = db.Region(shapes_below(layout, cell, POLY, ring_cells))
    diff = db.Region(shapes_below(layout, cell, DIFF, ring_cells))
    return (poly & diff).merged()


def check_ring(ring, holes, where, gates, report):
    failures = []
    if not ring.nets:
        failures.append("no net label (no text on 68/5, 68/16 or 67/5)")
    for layer_name, reason in ring.open.items():
        failures.append(f"ring open {layer_name} ({reason})")

    if gates is None:
        enclosed = "no owner"
    elif not holes:
        enclosed = "gates not judged"
    else:
        inside = gates
        outside = db.Region()
        outside_layers = []
        for layer_name, hole in holes.items():
            missed = gates.not_inside(hole)
            if not missed.is_empty():
                outside_layers.append(layer_name)
                outside += missed
            inside = inside.inside(hole)
        enclosed = f"{plural(inside.count(), 'gate')} inside"
        if outside_layers:
            failures.append(
                f"gate outside ring {' '.join(outside_layers)} "
                f"({outside.merged().count()} of {plural(gates.count(), 'gate')})"
            )

    closed = " ".join(name for name, _ in RING_LAYERS if name in holes) or "no layer"
    state = "fail" if failures else "pass"
    report(f"{where} net {ring.net}: closed in {closed}, {enclosed}, {state}")
    for failure in failures:
        report(f"FAIL {where}: {failure}")
    return not failures


def ring_instances(owner, ring_cells):
    for instance in owner.each_inst():
        if instance.cell_index not in ring_cells:
            continue
        for transformation in instance.cell_inst.each_cplx_trans():
            yield instance.cell_index, transformation


def shapes_by_cell(layout, top, layer, skip):
    pieces = {}
    iterator = shapes_below(layout, top, layer, skip)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            region = pieces.setdefault(iterator.cell().name, db.Region())
            region.insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return pieces


def check_coverage(layout, top, owners, ring_cells, report):
    # A block's outer ring (a ring owned by the top cell while cells below
    # own rings too) does not stand in for the ring of a primitive inside it.
    below = [owner for owner in owners if owner != top.cell_index()]
    if top.cell_index() in owners and not below:
        return True
    skip = set(below) | set(ring_cells)
    poly_out = db.Region(shapes_below(layout, top, POLY, skip))
    diff_out = db.Region(shapes_below(layout, top, DIFF, skip))
    poly_all = db.Region(shapes_below(layout, top, POLY, ring_cells))
    diff_all = db.Region(shapes_below(layout, top, DIFF, ring_cells))
    loose = ((poly_out & diff_all) + (poly_all & diff_out)).merged()
    if loose.is_empty():
        return True

    holders = {}
    for layer in (DIFF, POLY):
        for name, region in shapes_by_cell(layout, top, layer, skip).items():
            count = loose.interacting(region).count()
            if count:
                holders[name] = max(holders.get(name, 0), count)
    for name in sorted(holders) or [top.name]:
        count = holders.get(name, loose.count())
        report(f"FAIL cell {name}: no ring ({plural(count, 'gate')} below no guard_ring cell)")
    return False


def check_file(path, report):
    try:
        layout, top = load(path)
    except Unreadable as error:
        report(f"FAIL {path}: cannot read ({error})")
        return 2

    # rings and their owners
    ring_cells = {
        cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(RING_PREFIX)
    }
    rings = {index: RingCell(layout, layout.cell(index)) for index in ring_cells}
    owners = sorted(
        {
            parent
            for index in ring_cells
            for parent in layout.cell(index).each_parent_cell()
            if parent not in ring_cells
        },
        key=lambda index: layout.cell(index).name,
    )

    top_gates = gates_below(layout, top, ring_cells)
    report(
        f"{path}: top cell {top.name}, {plural(top_gates.count(), 'gate')}, "
        f"{plural(len(owners), 'ring owner')}"
    )

    # each ring of each owner
    passed = True
    if top.cell_index() in ring_cells:
        ring = rings[top.cell_index()]
        passed &= check_ring(ring, ring.holes, f"ring {ring.name}", None, report)
    for owner_index in owners:
        owner = layout.cell(owner_index)
        gates = gates_below(layout, owner, ring_cells)
        placed = sorted(
            ring_instances(owner, ring_cells),
            key=lambda item: (rings[item[0]].name, item[1].disp.x, item[1].disp.y),
        )
        names = [rings[index].name for index, _ in placed]
        for index, transformation in placed:
            ring = rings[index]
            where = f"ring {ring.name} in {owner.name}"
            if names.count(ring.name) > 1:
                shift = transformation.disp
                where += f" at ({shift.x * layout.dbu:g}, {shift.y * layout.dbu:g})"
            holes = {name: hole.transformed(transformation) for name, hole in ring.holes.items()}
            passed &= check_ring(ring, holes, where, gates, report)

    passed &= check_coverage(layout, top, owners, ring_cells, report)
    if not owners and top_gates.is_empty() and top.cell_index() not in ring_cells:
        report(f"{path}: no gates and no guard rings")
    return 0 if passed else 1


def main(arguments):
    if not arguments:
        print("usage: guard_rings.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        print("guard rings: FAIL")
        return 2
    worst = 0
    for path in arguments:
        # A crash on one file is reported as a file that cannot be judged, so
        # the remaining files are still checked and the run still fails.
        try:
            status = check_file(path, print)
        except Exception as error:
            print(f"FAIL {path}: the check stopped ({type(error).__name__}: {error})")
            status = 2
        worst = max(worst, status)
    print(f"guard rings: {'PASS' if worst == 0 else 'FAIL'}")
    return worst


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
