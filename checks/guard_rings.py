#!/usr/bin/env python3
import os
import sys

import klayout.db as db

RING_PREFIX = "guard_ring"
RING_LAYERS = (("tap", (65, 44)), ("li1", (67, 20)), ("met1", (68, 20)))
LABEL_LAYERS = {(68, 5): "met1", (68, 16): "met1", (67, 5): "li1", (67, 16): "li1"}
IMPLANTS = (("p-tap", (94, 20)), ("n-tap", (93, 44)))
POLY = (66, 20)
DIFF = (65, 20)
NWELL = (64, 20)
GDS_HEADER = b"\x00\x06\x00\x02"

# contact rows: the cut, the two layers it joins and the kit's cut pitch in um
# (licon 0.17 wide at 0.17 space, mcon 0.17 wide at 0.19 space)
CONTACTS = (("licon", (66, 44), ("tap", "li1"), 0.34), ("mcon", (67, 44), ("li1", "met1"), 0.36))
PITCHES_PER_GAP = 2
SIDES = ("bottom", "top", "left", "right")


class Unreadable(Exception):
    pass


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def listing(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def load(path):
    if not os.path.isfile(path):
        raise Unreadable("no such file")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Unreadable(error.strerror or str(error))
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


def region_below(layout, cell, layer, skip=()):
    return db.Region(shapes_below(layout, cell, layer, skip))


def texts_below(layout, cell, layer):
    iterator = shapes_below(layout, cell, layer)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and shape.text_string.strip():
            yield shape.text_string.strip(), iterator.trans() * shape.text_trans.disp
        iterator.next()


def loop_hole(region):
    # Minimum coherence keeps strips that only meet at a corner apart, so a
    # corner touch does not count as a closed loop.
    polygons = list(region.merged(True, 0).each())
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


def on_region(region, point):
    return any(polygon.inside(point) for polygon in region.each())


def side_boxes(outer, inner):
    # each side whole, corners included, and without its corners
    whole = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }
    proper = {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    return whole, proper


def largest_gap(cuts, strip, side, horizontal):
    # Clear space between neighbouring cuts of the strip along the side, and
    # from each inner corner to the nearest cut. The row is measured between
    # the inner corners, since the centred row of a wide ring ends well inside
    # its outer corners; cuts in the corner squares still count.
    start, end = (side.left, side.right) if horizontal else (side.bottom, side.top)
    spans = sorted(
        (box.left, box.right) if horizontal else (box.bottom, box.top)
        for box in (polygon.bbox() for polygon in (cuts & db.Region(strip)).merged().each())
    )
    largest, cursor = 0, start
    for low, high in spans:
        low, high = min(low, end), min(high, end)
        largest = max(largest, low - cursor)
        cursor = max(cursor, high)
    return max(largest, end - cursor)


class RingCell:
    def __init__(self, layout, cell):
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = {name: region_below(layout, cell, layer) for name, layer in RING_LAYERS}
        self.holes = {}
        self.open = {}
        for layer_name, region in self.regions.items():
            hole, reason = loop_hole(region)
            if hole is None:
                self.open[layer_name] = reason
            else:
                self.holes[layer_name] = hole
        self.kind = self.find_kind(layout, cell)
        self.find_labels(layout, cell)
        self.tied, self.untied = self.find_ties(layout, cell)

    def find_kind(self, layout, cell):
        tap = self.regions["tap"]
        if tap.is_empty():
            return None
        for kind, layer in IMPLANTS:
            if (tap - region_below(layout, cell, layer)).is_empty():
                return kind
        return None

    def find_labels(self, layout, cell):
        # a label counts only where it sits on the ring's own metal of its layer
        names, stray = set(), []
        for layer, metal in LABEL_LAYERS.items():
            for text, point in texts_below(layout, cell, layer):
                if on_region(self.regions[metal], point):
                    names.add(text)
                else:
                    stray.append(f"'{text}' at ({point.x * self.dbu:g}, {point.y * self.dbu:g})")
        self.nets = sorted(names)
        self.stray = sorted(stray)

    def find_ties(self, layout, cell):
        tap_hole = self.holes.get("tap")
        if tap_hole is None:
            return [], ["contact rows not judged, since the tap loop is open"]
        outer = self.regions["tap"].bbox()
        inner = tap_hole.bbox()
        frame = db.Region(outer) - db.Region(inner)
        if tap_hole.count() != 1 or not (frame ^ self.regions["tap"]).is_empty():
            return [], ["contact rows not judged, since the tap loop is no rectangular ring"]
        whole, proper = side_boxes(outer, inner)

        tied, untied = [], []
        for name, layer, (first, second), pitch in CONTACTS:
            cuts = region_below(layout, cell, layer) & self.regions[first] & self.regions[second]
            limit = round(PITCHES_PER_GAP * pitch / self.dbu)
            bare = [side for side in SIDES if (cuts & db.Region(proper[side])).is_empty()]
            if bare:
                noun = "side" if len(bare) == 1 else "sides"
                untied.append(f"ring untied: no {name} on the {listing(bare)} {noun}")
            wide = []
            for side in SIDES:
                if side in bare:
                    continue
                gap = largest_gap(cuts, whole[side], proper[side], side in ("bottom", "top"))
                if gap > limit:
                    wide.append(
                        f"ring untied: a gap of {gap * self.dbu:g} um in the {name} row on the "
                        f"{side} side (at most {limit * self.dbu:g} um, two {name} pitches)"
                    )
            untied.extend(wide)
            if not bare and not wide:
                tied.append(name)
        return tied, untied

    @property
    def net(self):
        return "/".join(self.nets) if self.nets else "(none)"


def gates_below(layout, cell, skip):
    poly = region_below(layout, cell, POLY, skip)
    diff = region_below(layout, cell, DIFF, skip)
    return (poly & diff).merged()


def enclosed(gates, holes):
    inside = gates
    outside = db.Region()
    layers = []
    for layer_name, hole in holes.items():
        missed = gates.not_inside(hole)
        if not missed.is_empty():
            layers.append(layer_name)
            outside += missed
        inside = inside.inside(hole)
    return inside, outside.merged(), layers


class Owner:
    # the gates and n-well of a cell that places rings; the gates of cells
    # below it that place rings of their own are theirs for the PMOS rule
    def __init__(self, layout, index, ring_cells, owners):
        cell = layout.cell(index)
        self.name = cell.name
        self.gates = gates_below(layout, cell, ring_cells)
        called = set(cell.called_cells())
        below = [other for other in owners if other in called]
        own = gates_below(layout, cell, set(ring_cells) | set(below))
        self.well = region_below(layout, cell, NWELL).merged()
        self.pmos = own.interacting(self.well)


def check_ring(ring, holes, where, owner, placement, report):
    failures = []
    if not ring.nets:
        failure = "no net label on the ring's own met1 or li1"
        if ring.stray:
            failure += f" (text {listing(ring.stray)} lies off the ring's metal)"
        failures.append(failure)
    for layer_name, reason in ring.open.items():
        failures.append(f"ring open {layer_name} ({reason})")
    failures.extend(ring.untied)
    if ring.kind is None:
        failures.append("ring kind unknown (its tap lies wholly under neither psdm nor nsdm)")

    if owner is None:
        inside_text = "no owner"
    elif not holes:
        inside_text = "gates not judged"
    elif ring.kind == "n-tap":
        tap = ring.regions["tap"].transformed(placement)
        well = owner.well.interacting(tap)
        guarded = owner.pmos.interacting(well)
        inside, outside, layers = enclosed(guarded, holes)
        inside_text = f"{plural(inside.count(), 'PMOS gate')} of its n-well inside"
        if well.is_empty():
            failures.append("n-tap ring in no n-well of its owner")
        elif layers:
            failures.append(
                f"PMOS gate outside ring {' '.join(layers)} "
                f"({outside.count()} of {plural(guarded.count(), 'PMOS gate')} in its n-well)"
            )
    else:
        inside, outside, layers = enclosed(owner.gates, holes)
        inside_text = f"{plural(inside.count(), 'gate')} inside"
        if layers:
            failures.append(
                f"gate outside ring {' '.join(layers)} "
                f"({outside.count()} of {plural(owner.gates.count(), 'gate')})"
            )

    closed = " ".join(name for name, _ in RING_LAYERS if name in holes) or "no layer"
    tied = " ".join(ring.tied) or "nothing"
    state = "fail" if failures else "pass"
    report(
        f"{where} net {ring.net}: {ring.kind or 'kind unknown'}, closed in {closed}, "
        f"tied by {tied}, {inside_text}, {state}"
    )
    for failure in failures:
        report(f"FAIL {where}: {failure}")
    return not failures


def ring_instances(owner, ring_cells):
    for instance in owner.each_inst():
        if instance.cell_index not in ring_cells:
            continue
        for transformation in instance.cell_inst.each_cplx_trans():
            yield instance.cell_index, transformation


def placements(layout, top, index):
    # every transformation of a cell into the top cell
    if index == top.cell_index():
        yield db.ICplxTrans()
        return
    for parent in layout.cell(index).each_parent_inst():
        instance = parent.child_inst()
        for above in placements(layout, top, parent.parent_cell_index()):
            for transformation in instance.cell_inst.each_cplx_trans():
                yield above * transformation


def check_pmos(owner, ntap_holes, report):
    if owner.pmos.is_empty():
        return True
    guarded = db.Region()
    for holes in ntap_holes:
        guarded += enclosed(owner.pmos, holes)[0]
    loose = (owner.pmos - guarded).merged()
    if loose.is_empty():
        return True
    rings = "it has no n-tap ring" if not ntap_holes else "none of its n-tap rings encloses them"
    report(
        f"FAIL cell {owner.name}: {plural(loose.count(), 'PMOS gate')} of "
        f"{owner.pmos.count()} outside every n-tap ring ({rings})"
    )
    return False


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


def wrapped_rings(layout, top, loose, wrappers, rings, ring_cells):
    # rings around loose gates that sit in a cell holding no gates of its own
    found = []
    for wrapper in wrappers:
        cell = layout.cell(wrapper)
        for ring_index, transformation in ring_instances(cell, ring_cells):
            ring = rings[ring_index]
            for above in placements(layout, top, wrapper):
                placed = above * transformation
                holes = {name: hole.transformed(placed) for name, hole in ring.holes.items()}
                if holes and not enclosed(loose, holes)[0].is_empty():
                    parents = sorted(
                        {layout.cell(index).name for index in cell.each_parent_cell()}
                    )
                    found.append((ring.name, cell.name, listing(parents)))
                    break
    return sorted(set(found))


def check_coverage(layout, top, owners, wrappers, rings, ring_cells, report):
    # A block's outer ring (a ring owned by the top cell while cells below
    # own rings too) does not stand in for the ring of a primitive inside it.
    below = [owner for owner in owners if owner != top.cell_index()]
    if top.cell_index() in owners and not below:
        return True
    skip = set(below) | set(ring_cells)
    poly_out = region_below(layout, top, POLY, skip)
    diff_out = region_below(layout, top, DIFF, skip)
    poly_all = region_below(layout, top, POLY, ring_cells)
    diff_all = region_below(layout, top, DIFF, ring_cells)
    loose = ((poly_out & diff_all) + (poly_all & diff_out)).merged()
    if loose.is_empty():
        return True

    holders = {}
    for layer in (DIFF, POLY):
        for name, region in shapes_by_cell(layout, top, layer, skip).items():
            count = loose.interacting(region).count()
            if count:
                holders[name] = max(holders.get(name, 0), count)
    why = ""
    for ring, wrapper, parents in wrapped_rings(layout, top, loose, wrappers, rings, ring_cells):
        why += (
            f"; {ring} around them is placed in {wrapper}, which holds no gates, and a ring"
            f" belongs to the cell that places it, so {wrapper} counts as its owner:"
            f" place {ring} in {parents} beside the devices instead"
        )
    for name in sorted(holders) or [top.name]:
        count = holders.get(name, loose.count())
        report(f"FAIL cell {name}: no ring ({plural(count, 'gate')} below no guard_ring cell){why}")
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

    # each ring of each owner, then the owner's PMOS gates
    passed = True
    if top.cell_index() in ring_cells:
        ring = rings[top.cell_index()]
        passed &= check_ring(ring, ring.holes, f"ring {ring.name}", None, None, report)
    wrappers = []
    for owner_index in owners:
        owner = Owner(layout, owner_index, ring_cells, owners)
        if owner.gates.is_empty() and owner_index != top.cell_index():
            wrappers.append(owner_index)
        placed = sorted(
            ring_instances(layout.cell(owner_index), ring_cells),
            key=lambda item: (rings[item[0]].name, item[1].disp.x, item[1].disp.y),
        )
        names = [rings[index].name for index, _ in placed]
        ntap_holes = []
        for index, transformation in placed:
            ring = rings[index]
            where = f"ring {ring.name} in {owner.name}"
            if names.count(ring.name) > 1:
                shift = transformation.disp
                where += f" at ({shift.x * layout.dbu:g}, {shift.y * layout.dbu:g})"
            holes = {name: hole.transformed(transformation) for name, hole in ring.holes.items()}
            passed &= check_ring(ring, holes, where, owner, transformation, report)
            if ring.kind == "n-tap" and holes:
                ntap_holes.append(holes)
        passed &= check_pmos(owner, ntap_holes, report)

    passed &= check_coverage(layout, top, owners, wrappers, rings, ring_cells, report)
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
