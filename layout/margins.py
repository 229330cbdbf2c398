import math
import os
import sys

import numpy as np
import klayout.db as db

ACTIV = (1, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_UM = 20.0
LU_B_TOLERANCE_UM = 0.001
SEARCH_UM = 2.0

# rule, layer, name, wider than, parallel run above, space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), "Metal1", 10.0, 10.0, 0.6),
]
for _number, _name in [(2, 10), (3, 30), (4, 50), (5, 67)]:
    WIDE_RULES += [(f"M{_number}.e", (_name, 0), f"Metal{_number}", 0.39, 1.0, 0.24),
                   (f"M{_number}.f", (_name, 0), f"Metal{_number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", (134, 0), "TopMetal2", 5.0, 50.0, 5.0))


class MarginError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise MarginError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarginError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarginError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def rectangles(reg):
    boxes = []
    for polygon in reg.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise MarginError("non-Manhattan N+ area")
            boxes.append(piece.bbox())
    return boxes


def segments(reg):
    return np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in reg.edges().each()], dtype=float)


def distances(points, edges):
    px = points[:, 0:1]
    py = points[:, 1:2]
    x1, y1, x2, y2 = (edges[:, k][None, :] for k in range(4))
    dx = x2 - x1
    dy = y2 - y1
    length2 = np.maximum(dx * dx + dy * dy, 1e-12)
    t = np.clip(((px - x1) * dx + (py - y1) * dy) / length2, 0.0, 1.0)
    return np.hypot(px - (x1 + t * dx), py - (y1 + t * dy)).min(axis=1)


def farthest_point(areas, edges, tolerance):
    """Largest distance from any point of the boxes to the edges, by branch and bound."""
    cells = []
    for box in areas:
        nx = max(1, math.ceil(box.width() / 2000))
        ny = max(1, math.ceil(box.height() / 2000))
        for i in range(nx):
            for j in range(ny):
                cells.append((box.left + box.width() * i / nx, box.bottom + box.height() * j / ny,
                              box.left + box.width() * (i + 1) / nx, box.bottom + box.height() * (j + 1) / ny))
    cells = np.array(cells, dtype=float)
    corners = np.concatenate([cells[:, [0, 1]], cells[:, [2, 3]], cells[:, [0, 3]], cells[:, [2, 1]]])
    found = distances(corners, edges)
    best = found.max()
    where = corners[found.argmax()]
    while len(cells):
        centres = np.column_stack([(cells[:, 0] + cells[:, 2]) / 2, (cells[:, 1] + cells[:, 3]) / 2])
        values = distances(centres, edges)
        if values.max() > best:
            best = values.max()
            where = centres[values.argmax()]
        reach = np.hypot(cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]) / 2
        open_cells = cells[values + reach > best + tolerance]
        if not len(open_cells):
            break
        x0, y0, x1, y1 = open_cells.T
        xm = (x0 + x1) / 2
        ym = (y0 + y1) / 2
        cells = np.concatenate([np.column_stack(c) for c in
                                [(x0, y0, xm, ym), (xm, y0, x1, ym), (x0, ym, xm, y1), (xm, ym, x1, y1)]])
    return best, where


def lu_b(layout, top, name):
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise MarginError(f"{name}: no Activ")
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    taps = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if taps.is_empty():
        raise MarginError(f"{name}: N+ area outside NWell and no substrate tie")
    dbu = layout.dbu
    worst, where = farthest_point(rectangles(nplus), segments(taps), LU_B_TOLERANCE_UM / dbu)
    return worst * dbu, (where[0] * dbu, where[1] * dbu)


def wide_spacing(layout, top, name):
    """Smallest margin of each wide-line rule in one cell, None where no line comes near."""
    if region(layout, top, METAL1).is_empty():
        raise MarginError(f"{name}: no Metal1")
    dbu = layout.dbu
    found = {}
    for rule, layer, _, width, run, space in WIDE_RULES:
        found[rule] = None
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        search = round((space + SEARCH_UM) / dbu)
        pairs = metal.separation_check(wide, search, False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if distance <= 0:
                continue
            centre = pair.bbox().center()
            margin = (distance - space, centre.x * dbu, centre.y * dbu)
            if found[rule] is None or margin < found[rule]:
                found[rule] = margin
    return found


def main(argv):
    if not argv:
        print("usage: margins.py CELL.gds ...", file=sys.stderr)
        return 2
    lu_worst = None
    rules = {rule: None for rule, *_ in WIDE_RULES}
    try:
        for path in argv:
            layout, top = read(path)
            name = top.name
            result = lu_b(layout, top, name)
            if result is not None:
                distance, (x, y) = result
                print(f"{name}: N+ at most {distance:.3f} um from a substrate tie, at ({x:.3f}, {y:.3f})")
                if lu_worst is None or distance > lu_worst[0]:
                    lu_worst = (distance, name, x, y)
            for rule, margin in wide_spacing(layout, top, name).items():
                if margin is not None and (rules[rule] is None or margin[0] < rules[rule][0]):
                    rules[rule] = (margin[0], name, margin[1], margin[2])
    except MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if lu_worst is None:
        print("error: no N+ area outside NWell in any cell", file=sys.stderr)
        return 1

    # smallest margin of each rule
    lu_margin = LU_B_UM - lu_worst[0]
    print(f"LU.b (N+ within {LU_B_UM} um of a substrate tie): margin {lu_margin:.3f} um "
          f"at {lu_worst[1]} ({lu_worst[2]:.3f}, {lu_worst[3]:.3f})")
    for rule, _, label, width, run, space in WIDE_RULES:
        text = f"{rule} ({label} {space} um beside lines wider than {width} um over a run above {run} um):"
        if rules[rule] is None:
            print(f"{text} no line within {SEARCH_UM} um of the space")
        else:
            margin, name, x, y = rules[rule]
            print(f"{text} margin {margin:.3f} um at {name} ({x:.3f}, {y:.3f})")

    print(f"lu_b_margin_um = {lu_margin:.3f} at {lu_worst[1]} ({lu_worst[2]:.3f}, {lu_worst[3]:.3f})")
    measured = [(value, rule) for rule, value in rules.items() if value is not None]
    if not measured:
        spacing_margin = SEARCH_UM
        print(f"wide_spacing_margin_um = {spacing_margin:.3f} (no line within {SEARCH_UM} um of the space)")
    else:
        (spacing_margin, name, x, y), rule = min(measured)
        print(f"wide_spacing_margin_um = {spacing_margin:.3f} by {rule} at {name} ({x:.3f}, {y:.3f})")
    return 1 if lu_margin < 0 or spacing_margin < 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
