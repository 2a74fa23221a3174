#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# guard_ring.py    outer p-tap guard ring around a whole block
# ----------------------------------------------------------------------------
#
# usage: $PYTHON_EXE checks/guard_ring.py BLOCK.gds [TOP] [--net VSS]
#
# LVS cannot see the outer ring, because every tile ties the substrate on its
# own and a tap is a wire to netgen. This check reads the GDS instead: exactly
# one closed p-tap ring must hold every shape of the block, carry li1 and met1
# with contacts, and reach the named supply pin through metal and no other pin.

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# SKY130 layers
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
PSDM = (94, 20)

# conductors bottom to top, each joined to the next by the cut between them
STACK = [TAP, LICON, LI1, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4]

# text and pin purposes of each conductor that can carry a pin
LABELS = {LI1: [(67, 5), (67, 16)], MET1: [(68, 5), (68, 16)], MET2: [(69, 5), (69, 16)],
          MET3: [(70, 5), (70, 16)], MET4: [(71, 5), (71, 16)]}

# layers whose every shape must sit inside the ring's opening
INSIDE = [NWELL, DIFF, POLY, CAPM, MET2, VIA2, MET3, VIA3, MET4, VIA, LICON, MCON, LI1, MET1, TAP]

GRID_UM = 0.005

# how far an implant, well or marker layer may reach past the ring
MARKER_REACH_UM = 2.0


class Failed(Exception):
    pass


def um(value):
    return f"{value:.3f}"


def box_text(box, dbu):
    return f"({um(box.left * dbu)}, {um(box.bottom * dbu)}) to ({um(box.right * dbu)}, {um(box.top * dbu)}) um"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failed(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise Failed(f"{path}: no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Failed(f"{path}: {len(tops)} top cells, name the block")
        cell = tops[0]
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def texts(layout, cell, pairs):
    found = db.Texts()
    for pair in pairs:
        index = layout.find_layer(*pair)
        if index is not None:
            found += db.Texts(cell.begin_shapes_rec(index))
    return found


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def closing_gap(largest, dbu):
    # the least growth, in grid steps, that closes the largest p-tap shape
    step = int(round(GRID_UM / dbu))
    for grow in range(1, 201):
        closed = db.Region(largest).sized(grow * step)
        closed.merge()
        if any(polygon.holes() > 0 for polygon in closed.each()):
            return 2 * grow * step * dbu
    return None


def find_ring(ptap, dbu):
    rings = [p for p in ptap.each() if p.holes() > 0]
    if not rings:
        if ptap.is_empty():
            raise Failed("no p-tap on the block")
        largest = max(ptap.each(), key=lambda p: p.bbox().area())
        gap = closing_gap(largest, dbu)
        where = box_text(largest.bbox(), dbu)
        if gap is None:
            raise Failed(f"no closed p-tap ring: the largest p-tap shape at {where} has no opening")
        raise Failed(f"no closed p-tap ring: the largest p-tap shape at {where} has a gap of at most {um(gap)} um")

    # the outermost ring is the one with the largest hull
    return max(rings, key=lambda p: p.bbox().area())


def ring_width(ring, dbu):
    if ring.holes() != 1:
        raise Failed(f"the outer p-tap ring at {box_text(ring.bbox(), dbu)} has {ring.holes()} openings, not one")
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    sides = {
        "left": hole.left - outer.left,
        "right": outer.right - hole.right,
        "bottom": hole.bottom - outer.bottom,
        "top": outer.top - hole.top,
    }
    return {side: value * dbu for side, value in sides.items()}, outer, hole


# ----------------------------------------------------------------------------
# Net of the ring
# ----------------------------------------------------------------------------

def reached_labels(layout, cell, start):
    conductors = {pair: region(layout, cell, pair) for pair in STACK}
    net = {pair: db.Region() for pair in STACK}
    net[TAP] = start
    changed = True
    while changed:
        changed = False
        for lower, upper in zip(STACK, STACK[1:]):
            for this, other in ((lower, upper), (upper, lower)):
                grown = conductors[other].interacting(net[this])
                if not (grown - net[other]).is_empty():
                    net[other] = (net[other] + grown).merged()
                    changed = True
    names = set()
    for pair, purposes in LABELS.items():
        for text in texts(layout, cell, purposes).interacting(net[pair]).each():
            names.add(text.string)
    return names, net


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(path, top_name, supply):
    layout, cell = read(path, top_name)
    dbu = layout.dbu
    ptap = region(layout, cell, TAP) & region(layout, cell, PSDM)
    ptap = (ptap - region(layout, cell, NWELL)).merged()

    ring = find_ring(ptap, dbu)
    widths, outer, hole = ring_width(ring, dbu)
    ring_region = db.Region(ring)
    opening = db.Region(hole)
    print(f"ring      {box_text(outer, dbu)}")
    print(f"opening   {box_text(hole, dbu)}")
    print("width     " + ", ".join(f"{side} {um(value)} um" for side, value in widths.items()))
    print(f"area      {um(ring_region.area() * dbu * dbu)} um2, perimeter {um(ring_region.perimeter() * dbu)} um")

    faults = []
    for polygon in ptap.each():
        if polygon.holes() > 0 and polygon != ring and not (db.Region(polygon) - opening).is_empty():
            faults.append(f"a second p-tap ring at {box_text(polygon.bbox(), dbu)} is not inside the outer ring")

    # li1 and met1 on the whole ring, with contacts
    for pair, name in ((LI1, "li1"), (MET1, "met1")):
        bare = ring_region - region(layout, cell, pair)
        if not bare.is_empty():
            faults.append(f"the ring lacks {name} at {box_text(bare.bbox(), dbu)}")
    for pair, name in ((LICON, "licon"), (MCON, "mcon")):
        if (region(layout, cell, pair) & ring_region).is_empty():
            faults.append(f"the ring has no {name}")

    # every shape in the opening; the ring's own layers may also cover the ring
    hull = db.Region(outer)
    for pair in INSIDE:
        shapes = region(layout, cell, pair)
        loose = shapes - opening
        if pair in (TAP, LICON, LI1, MCON, MET1):
            loose = (loose - shapes.interacting(ring_region)) + (shapes.interacting(ring_region) - hull)
        loose.merge()
        if not loose.is_empty():
            first = next(iter(loose.each())).bbox()
            faults.append(f"{loose.count()} shapes on {pair[0]}/{pair[1]} lie outside the ring's opening, one at {box_text(first, dbu)}")

    # implants and markers may reach a little past the ring, nothing more
    every = db.Region()
    for index in layout.layer_indexes():
        every += db.Region(cell.begin_shapes_rec(index))
    beyond = (every - hull.sized(int(round(MARKER_REACH_UM / dbu)))).merged()
    if not beyond.is_empty():
        faults.append(f"{beyond.count()} shapes lie beyond the ring, one at {box_text(next(iter(beyond.each())).bbox(), dbu)}")

    # the ring's net
    names, _ = reached_labels(layout, cell, db.Region(ring))
    print("net       " + (", ".join(sorted(names)) if names else "no pin"))
    if supply not in names:
        faults.append(f"the ring reaches no {supply} pin")
    for name in sorted(names - {supply}):
        faults.append(f"the ring reaches pin {name}")
    return faults


def main(argv):
    args = [a for a in argv[1:]]
    supply = "VSS"
    if "--net" in args:
        at = args.index("--net")
        if at + 1 >= len(args):
            print("guard ring: --net needs a pin name", file=sys.stderr)
            return 2
        supply = args[at + 1]
        del args[at:at + 2]
    if len(args) not in (1, 2):
        print("usage: guard_ring.py BLOCK.gds [TOP] [--net VSS]", file=sys.stderr)
        return 2
    path, top_name = args[0], (args[1] if len(args) == 2 else None)
    try:
        faults = check(path, top_name, supply)
    except Failed as failure:
        print(f"GUARD RING FAIL: {failure}")
        return 1
    for fault in faults:
        print(f"GUARD RING FAIL: {fault}")
    if faults:
        return 1
    print("GUARD RING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
