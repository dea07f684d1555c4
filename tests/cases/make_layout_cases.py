import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (50, 0), (67, 0), (134, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def pair(layer, width, space, length, other_width=None, other_length=None):
    """a line of WIDTH and LENGTH with another SPACE above it, both starting at x = 0"""
    other_width = width if other_width is None else other_width
    other_length = length if other_length is None else other_length
    return [(layer, 0, 0, length, width),
            (layer, 0, width + space, other_length, width + space + other_width)]


def lines(layer, width, length, spaces_up, spaces_down):
    """a line of WIDTH with narrow neighbours at the given spaces above and below it"""
    shapes = [(layer, 0, 0, length, width)]
    if spaces_up:
        shapes.append((layer, 0, width + spaces_up, length, width + spaces_up + 0.2))
    if spaces_down:
        shapes.append((layer, 0, -spaces_down - 0.2, length, -spaces_down))
    return shapes


CASES = {
    # an N+ strip whose far end lies 20.5 or 19.5 um from the tie, its near end well inside
    "lu_far": tie(0, 0, 1, 1) + n_plus(11, 0, 21.5, 1),
    "lu_near": tie(0, 0, 1, 1) + n_plus(11, 0, 20.5, 1),
    # a far corner at 12.3, 16.4 (20.5 um) or 11.7, 15.6 (19.5 um) from the tie's corner
    "lu_diagonal_far": tie(-1, -1, 0, 0) + n_plus(11.3, 15.4, 12.3, 16.4),
    "lu_diagonal_near": tie(-1, -1, 0, 0) + n_plus(10.7, 14.6, 11.7, 15.6),
    "lu_untied": n_plus(0, 0, 1, 1),
    "lu_tie_in_well": tie(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2)] + n_plus(4, 0, 5, 1),
    # an N+ area in a well 30 um away does not count
    "lu_n_in_well": tie(0, 0, 1, 1) + n_plus(11, 0, 16, 1) + n_plus(30, 0, 31, 1) + [(NWELL, 29, -1, 32, 2)],
    # 15 um on one side and 18 um on the other, then the other way round
    "lu_order_a": tie(0, 0, 1, 1) + n_plus(-15, 0, -14, 1) + n_plus(18, 0, 19, 1),
    "lu_order_b": tie(0, 0, 1, 1) + n_plus(-18, 0, -17, 1) + n_plus(15, 0, 16, 1),

    "m1_close": pair(METAL1, 0.35, 0.21, 2.0, other_width=0.2),
    "m1_limit": pair(METAL1, 0.35, 0.22, 2.0, other_width=0.2),
    "m1_both_wide": pair(METAL1, 0.35, 0.21, 2.0),
    "m1_not_wide": pair(METAL1, 0.30, 0.20, 2.0),
    "m1_run_limit": pair(METAL1, 0.35, 0.21, 2.0, other_width=0.2, other_length=1.0),
    "m1_run_over": pair(METAL1, 0.35, 0.21, 2.0, other_width=0.2, other_length=1.1),
    "m2_close": pair(METAL2, 0.40, 0.23, 2.0, other_width=0.21),
    "m2_limit": pair(METAL2, 0.40, 0.24, 2.0, other_width=0.21),
    "m5_close": pair(METAL5, 0.40, 0.23, 2.0, other_width=0.21),
    "m1_wide_close": pair(METAL1, 10.5, 0.55, 12.0),
    "m1_wide_limit": pair(METAL1, 10.5, 0.60, 12.0),
    "m4_wide_close": pair(METAL4, 10.5, 0.55, 12.0),
    "tm2_close": pair(TOPMETAL2, 6.0, 4.9, 60.0),
    "tm2_limit": pair(TOPMETAL2, 6.0, 5.0, 60.0),
    # 0.25 um below and 0.30 um above, then the other way round
    "m1_order_a": lines(METAL1, 0.5, 3.0, 0.30, 0.25),
    "m1_order_b": lines(METAL1, 0.5, 3.0, 0.25, 0.30),

    "clean": tie(0, 0, 1, 1) + n_plus(3, 0, 6, 1)
    + [(METAL1, 0, 3, 5, 3.5), (METAL1, 0, 3.8, 5, 4.0)]
    + [(METAL2, 0, 3, 5, 3.5), (METAL2, 0, 3.9, 5, 4.1)]
    + [(TOPMETAL2, 0, 10, 60, 16), (TOPMETAL2, 0, 22, 60, 28)],
    "empty": [],
}


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(f"{folder}/{name}.gds")


if __name__ == "__main__":
    for name, shapes in CASES.items():
        write(sys.argv[1], name, shapes)
