import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B = 20.0                     # um, N+ area to substrate tie
DISC_SIDES = 512
LISTED = 20                     # rows printed per rule, worst first

# Wide-line spacing as the kit's deck checks it: rule, layer, wider than, space, run above (um).
# TopMetal1 has no such rule in the deck.
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", (8, 0), 10.0, 0.6, 10.0),
    ("M2.e", "Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("M2.f", "Metal2", (10, 0), 10.0, 0.6, 10.0),
    ("M3.e", "Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("M3.f", "Metal3", (30, 0), 10.0, 0.6, 10.0),
    ("M4.e", "Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("M4.f", "Metal4", (50, 0), 10.0, 0.6, 10.0),
    ("M5.e", "Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("M5.f", "Metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


# READING

def load(path, name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            raise LayoutError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})")

    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one")
    return layout, tops[0]


def shapes(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


# LU.B

def disc(radius):
    # Inscribed polygon with its corners truncated towards the centre, so that every point
    # of it lies within radius. A reading is then never low, and on the 1 nm grid at most
    # 3 nm high up to 30 um (1 nm of search, 1.4 nm of truncation, 0.6 nm of chord).
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(area, ties, radius):
    reach = db.Region(area.bbox().enlarged(radius, radius))
    grown = ties.interacting(reach).minkowski_sum(disc(radius))
    return db.Region(area) - grown


def farthest(area, ties):
    low, high = 0, 1024
    while not uncovered(area, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    spot = uncovered(area, ties, low).bbox().center() if low else area.bbox().center()
    return high, spot


def check_latchup(layout, cell):
    dbu = layout.dbu
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK)
             - shapes(layout, cell, NWELL) - digisub_gap)
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    areas = ((activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    # Every point of an area is held to the limit, as the rule reads. The kit's deck flags
    # only an area of which no part comes near a tie, so this is the stricter check.

    print(f"LU.b: N+ areas outside N-well {areas.count()}, substrate ties {ties.count()}, "
          f"limit {LU_B:.3f} um")
    if areas.is_empty():
        print("LU.b: FAIL, no N+ area outside an N-well, so nothing was measured")
        return 1
    if ties.is_empty():
        print("LU.b: FAIL, no substrate tie for any N+ area")
        return areas.count()

    rows = sorted((farthest(area, ties) + (area,) for area in areas.each()),
                  key=lambda row: -row[0])
    limit = round(LU_B / dbu)
    for distance, spot, area in rows[:LISTED]:
        verdict = "FAIL" if distance > limit else "ok"
        print(f"  N+ {box_text(area.bbox(), dbu)}  farthest {um(distance, dbu)} um "
              f"near ({um(spot.x, dbu)}, {um(spot.y, dbu)})  {verdict}")
    if len(rows) > LISTED:
        print(f"  and {len(rows) - LISTED} more N+ areas, nearer")
    failures = sum(1 for row in rows if row[0] > limit)
    print(f"LU.b: worst {um(rows[0][0], dbu)} um, {failures} over the limit")
    return failures


# WIDE-LINE SPACING

def check_wide(layout, cell, rule, name, layer, wider, space, run):
    dbu = layout.dbu
    metal = shapes(layout, cell, layer)
    base = metal - shapes(layout, cell, IND) if name == "TopMetal2" else metal
    half = round(wider / 2 / dbu)
    wide = base.sized(-half).sized(half).merged()
    if wide.is_empty():
        print(f"{rule}: no {name} lines wider than {wider:.2f} um")
        return 0

    space_dbu, run_dbu = round(space / dbu), round(run / dbu)
    reach = 5 * space_dbu
    print(f"{rule}: {name} lines wider than {wider:.2f} um {wide.count()}, "
          f"space {space:.2f} um over a run above {run:.2f} um")
    rows = []
    for line in wide.each():
        near = metal.interacting(db.Region(line.bbox().enlarged(reach, reach)))
        pairs = near.separation_check(db.Region(line), reach, metrics=db.Region.Projection)
        found = [(pair.distance(), min(pair.first.length(), pair.second.length()))
                 for pair in pairs.each()]
        nearest = min(found, key=lambda item: (item[0], -item[1]), default=None)
        binding = min((item for item in found if item[1] > run_dbu),
                      key=lambda item: (item[0], -item[1]), default=None)
        rows.append((binding[0] if binding else math.inf, line, nearest, binding))

    rows.sort(key=lambda row: row[0])
    for worst, line, nearest, binding in rows[:LISTED]:
        text = f"  {box_text(line.bbox(), dbu)}  "
        if nearest is None:
            text += f"no neighbour within {um(reach, dbu)} um"
        else:
            text += f"nearest {um(nearest[0], dbu)} um over {um(nearest[1], dbu)} um  binding "
            text += f"{um(binding[0], dbu)} um over {um(binding[1], dbu)} um" if binding else "none"
        print(text + ("  FAIL" if worst < space_dbu else "  ok"))
    if len(rows) > LISTED:
        print(f"  and {len(rows) - LISTED} more lines, wider spaced")
    return sum(1 for row in rows if row[0] < space_dbu)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: own_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 2

    print(f"own rules on cell {cell.name} of {argv[1]}")
    failures = {"LU.b": check_latchup(layout, cell)}
    for rule, name, layer, wider, space, run in WIDE_RULES:
        failures[rule] = check_wide(layout, cell, rule, name, layer, wider, space, run)

    failed = [f"{rule} {count}" for rule, count in failures.items() if count]
    if failed:
        print(f"own rules: FAIL ({', '.join(failed)})")
        return 1
    print("own rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
