import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0

# layer, wider than, run above, least space (um)
SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# how far beyond each limit the nearest space is still searched, so that it can be printed
SEARCH = 1.0


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def edge_point_distance(edge, point):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - x1) * dx + (point.y - y1) * dy) / length))
    px, py = x1 + t * dx, y1 + t * dy
    return ((point.x - px) ** 2 + (point.y - py) ** 2) ** 0.5


def latchup(layout, cell):
    """Worst distance (um) from any point of an N+ area outside NWell to a contacted substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd).merged() - nwell
    ties = ties.interacting(cont)
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")
    tie_polygons = list(ties.each())
    step = int(round(0.5 / dbu))
    worst = 0.0
    for polygon in nplus.each():
        box = polygon.bbox()
        points = [point for point in polygon.each_point_hull()]
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                point = db.Point(x, y)
                if polygon.inside(point):
                    points.append(point)
        for point in points:
            nearest = None
            for tie in tie_polygons:
                if tie.inside(point):
                    nearest = 0.0
                    break
                distance = min(edge_point_distance(edge, point) for edge in tie.each_edge())
                nearest = distance if nearest is None else min(nearest, distance)
            worst = max(worst, nearest * dbu)
    return worst


def wide_spacing(layout, cell, layer, wider, run, space):
    """Least space (um) beside a line wider than 'wider' over a run above 'run', and violations."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    half = int(round(wider / dbu / 2))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    wide_edges = wide.edges()
    limit = int(round((space + SEARCH) / dbu))
    min_run = int(round(run / dbu)) + 1
    pairs = metal.space_check(limit, metrics=db.Metrics.Projection, min_projection=min_run)
    least = None
    violations = 0
    for pair in pairs.each():
        beside = [edge for edge in (pair.first, pair.second) if not (db.Edges([edge]) & wide_edges).is_empty()]
        if not beside:
            continue
        distance = pair.distance() * dbu
        least = distance if least is None else min(least, distance)
        if distance < space - 1e-9:
            violations += 1
    return least, violations


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: rules.py FILE.gds [CELL]", file=sys.stderr)
        return 2
    path = arguments[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError on a missing or garbled file
        print(f"rules: cannot read {path}: {error}", file=sys.stderr)
        return 2
    if len(arguments) == 3:
        if not layout.has_cell(arguments[2]):
            print(f"rules: {path} has no cell {arguments[2]}", file=sys.stderr)
            return 2
        cell = layout.cell(arguments[2])
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"rules: {path} has {len(tops)} top cells, name one", file=sys.stderr)
            return 2
        cell = tops[0]
    if cell.bbox().empty():
        print(f"rules: cell {cell.name} in {path} is empty", file=sys.stderr)
        return 2

    failed = 0
    worst = latchup(layout, cell)
    print(f"lu_b_worst_um = {worst:.3f}")
    if worst > LATCHUP_REACH + 1e-9:
        print(f"LU.b: N+ outside NWell {worst:.3f} um from the nearest substrate tie (at most {LATCHUP_REACH})")
        failed += 1

    for layer, wider, run, space in SPACING:
        name = f"{layer.lower()}_wider_{wider:g}_run_{run:g}_space_um".replace(".", "p")
        least, violations = wide_spacing(layout, cell, layer, wider, run, space)
        if least is None:
            print(f"{name}: no such neighbour within {space + SEARCH:g} um")
            continue
        print(f"{name} = {least:.3f}")
        if violations:
            print(f"{layer}: {violations} spaces under {space} um beside lines wider than {wider} um over runs above {run} um")
            failed += 1

    print("rules: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
