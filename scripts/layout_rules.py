import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)

# the disk is a polygon inside the circle, so a distance reads at most 0.008% high
SIDES = 256


def top_cell(layout, path):
    stem = path.rsplit("/", 1)[-1].rsplit(".", 1)[0]
    cell = layout.cell(stem)
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: no cell {stem} and {len(tops)} top cells")
        cell = tops[0]
    return cell


def shapes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def latch_up(cell):
    """Farthest distance from any point of an N+ area outside a well to the nearest substrate tie.

    As in the kit's deck, an N+ area is Activ that neither pSD nor nSD:block covers, and a
    substrate tie is Activ under pSD, both outside NWell and PWell:block. The deck passes a whole
    N+ polygon once any part of it lies near a tie, so every point is measured here instead.
    """
    activ = shapes(cell, ACTIV)
    psd = shapes(cell, PSD)
    outside = db.Region(cell.bbox().enlarged(1, 1)) - shapes(cell, NWELL) - shapes(cell, PWELL_BLOCK)
    n_plus = (activ - psd - shapes(cell, NSD_BLOCK)) & outside
    ties = activ & psd & outside
    if n_plus.is_empty():
        return "none"
    if ties.is_empty():
        return "untied " + where(n_plus, cell.layout().dbu)

    # bisection to 1 dbu on the smallest disk that carries the ties over every N+ area
    low, high = 0, 2 * (n_plus.bbox() + ties.bbox()).perimeter()
    far = n_plus
    while high - low > 1:
        middle = (low + high) // 2
        left = n_plus - ties.minkowski_sum(disk(middle))
        if left.is_empty():
            high = middle
        else:
            low, far = middle, left
    return "%.4f %s" % (high * cell.layout().dbu, where(far, cell.layout().dbu))


def where(region, dbu):
    centre = region.bbox().center()
    return "%.3f %.3f" % (centre.x * dbu, centre.y * dbu)


def spacing(cell, layer, width, run, search):
    """Smallest space beside a line wider than WIDTH over a parallel run above RUN, within SEARCH."""
    dbu = cell.layout().dbu
    metal = shapes(cell, layer)
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return "none"
    # Shielding is off: with it, as in the kit's deck, the edges that a wide line shares with its
    # own wide part hide a second wide line beside it (two 0.35 um Metal1 lines at 0.21 um pass).
    pairs = metal.separation_check(wide, round(search / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return "none"
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    centre = closest.bbox().center()
    return "%.4f %.3f %.3f" % (closest.distance() * dbu, centre.x * dbu, centre.y * dbu)


def main(argv):
    if len(argv) < 2:
        raise ValueError("usage: layout_rules.py GDS LU.b [NAME LAYER DATATYPE WIDTH RUN SEARCH ...]")
    path, rules = argv[0], argv[1:]
    layout = db.Layout()
    layout.read(path)
    cell = top_cell(layout, path)
    if cell.bbox().empty():
        raise ValueError(f"{path}: cell {cell.name} has no shapes")

    print("cell", cell.name)
    while rules:
        name = rules.pop(0)
        if name == "LU.b":
            print(name, latch_up(cell))
            continue
        if len(rules) < 5:
            raise ValueError(f"rule {name}: needs LAYER DATATYPE WIDTH RUN SEARCH")
        layer, datatype, width, run, search = rules[:5]
        del rules[:5]
        print(name, spacing(cell, (int(layer), int(datatype)), float(width), float(run), float(search)))
    print("end", cell.name)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print("layout_rules.py:", error, file=sys.stderr)
        sys.exit(1)
