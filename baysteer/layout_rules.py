import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.spatial import cKDTree

# layers of the kit's KLayout deck
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_LIMIT_UM = 20.0

# name, layer, least space, width above which it applies, parallel run above which it applies
WIDE_RULES = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.60, 10.0, 10.0),
    *[(f"M{n}.e", layer, 0.24, 0.39, 1.0) for n, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]],
    *[(f"M{n}.f", layer, 0.60, 10.0, 10.0) for n, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]],
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]

# A tie outline sampled at step s reads a distance d at most s * s / (8 * d) high: 0.005 um at 1 um.
TIE_STEP_UM = 0.2
COARSE_STEP_UM = 0.5
FINE_STEP_UM = 0.04


class LayoutError(ValueError):
    pass


def load(path, cell_name=None):
    """The layout and its cell, by default the cell named after the file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    name = cell_name or path.stem
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LayoutError(f"no cell {name} in {path} (top cells: {tops})")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None or index < 0:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def substrate(layout, cell):
    """N+ active outside the wells and the substrate ties, as the kit's deck derives them."""
    get = lambda layer: shapes(layout, cell, layer)
    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL) - digisub_gap
    activ = get(ACTIV)
    psd = get(PSD)
    nplus = ((activ - (psd + get(NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    return nplus, ties


def outline_points(region, step):
    """Points along every edge of a region, no farther apart than step (in dbu)."""
    chunks = []
    for edge in region.edges():
        count = max(1, math.ceil(edge.length() / step))
        t = np.linspace(0.0, 1.0, count + 1)
        chunks.append(np.column_stack([edge.p1.x + t * (edge.p2.x - edge.p1.x),
                                       edge.p1.y + t * (edge.p2.y - edge.p1.y)]))
    return np.concatenate(chunks)


def trapezoids(region):
    """Horizontal trapezoids as rows of (y bottom, y top, left and right x at the bottom, at the top)."""
    rows = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            points = [(point.x, point.y) for point in piece.each_point()]
            ys = [y for _, y in points]
            bottom, top = min(ys), max(ys)
            low = [x for x, y in points if y == bottom]
            high = [x for x, y in points if y == top]
            rows.append((bottom, top, min(low), max(low), min(high), max(high)))
    return np.array(rows, dtype=float).reshape(-1, 6)


def sample(pieces, step):
    """Grid points over each trapezoid, edges included, at most step apart."""
    chunks = []
    for bottom, top, left_bottom, right_bottom, left_top, right_top in pieces:
        rows = max(1, math.ceil((top - bottom) / step))
        fraction = np.linspace(0.0, 1.0, rows + 1)
        ys = bottom + fraction * (top - bottom)
        lefts = left_bottom + fraction * (left_top - left_bottom)
        rights = right_bottom + fraction * (right_top - right_bottom)
        columns = max(1, math.ceil(float(np.max(rights - lefts)) / step))
        across = np.linspace(0.0, 1.0, columns + 1)
        xs = lefts[:, None] + (rights - lefts)[:, None] * across[None, :]
        chunks.append(np.column_stack([xs.ravel(), np.repeat(ys, columns + 1)]))
    if not chunks:
        return np.empty((0, 2))
    return np.concatenate(chunks)


def tie_distances(layout, cell, limit_um=TIE_LIMIT_UM):
    """Farthest point of every N+ area from the nearest tie, in um, with its place.

    Distances are Euclidean and exact up to the outline step, measured at grid points
    that are refined around the candidates for the farthest point of each area.
    """
    nplus, ties = substrate(layout, cell)
    if nplus.is_empty():
        raise LayoutError("no N+ active outside a well")
    if ties.is_empty():
        raise LayoutError("no substrate tie")

    dbu = layout.dbu
    tree = cKDTree(outline_points(ties, TIE_STEP_UM / dbu))
    limit = limit_um / dbu
    areas = list(nplus.each())
    best = np.full(len(areas), -1.0)
    place = np.zeros((len(areas), 2))
    regions = [db.Region(area) for area in areas]

    # coarse to fine, keeping only the windows where a farther point can still lie
    step = COARSE_STEP_UM / dbu
    while True:
        reach = 1.5 * step
        results = []
        for index, region in enumerate(regions):
            if region.is_empty():
                continue
            points = sample(trapezoids(region), step)
            distance, _ = tree.query(points)
            top = int(np.argmax(distance))
            if distance[top] > best[index]:
                best[index] = distance[top]
                place[index] = points[top]
            results.append((index, points, distance))
        if step <= FINE_STEP_UM / dbu:
            break

        worst = float(np.max(best))
        next_regions = [db.Region() for _ in areas]
        for index, points, distance in results:
            keep = distance >= worst - reach
            if best[index] <= limit:
                keep |= distance >= limit - reach
            if not np.any(keep):
                continue
            windows = db.Region([db.Box(int(x - reach), int(y - reach), int(x + reach) + 1, int(y + reach) + 1)
                                 for x, y in points[keep]])
            next_regions[index] = windows.merged() & regions[index]
        regions = next_regions
        step /= 4

    return [(float(best[index] * dbu), float(place[index, 0] * dbu), float(place[index, 1] * dbu))
            for index in range(len(areas))]


def wide_space(metal, space, width, run, dbu, exclude=None):
    """Facing edges closer than space beside a line wider than width, over a parallel run above run."""
    metal = metal.merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # Edges are checked, not polygons: a polygon check of the metal against its own wide part
    # lets each line's outline shield its wide part, and misses two wide lines side by side.
    outline = metal.edges()
    pairs = (wide.edges() & outline).separation_check(outline, round(space / dbu), False, db.Edges.Projection)

    found = {}
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if first.length() == 0:
            continue
        direction = np.array([first.dx(), first.dy()], dtype=float)
        direction /= np.hypot(*direction)
        along = lambda edge: sorted(float(np.dot(direction, (point.x, point.y))) for point in (edge.p1, edge.p2))
        a, b = along(first), along(second)
        overlap = min(a[1], b[1]) - max(a[0], b[0])
        if overlap * dbu <= run + 1e-9:
            continue
        box = pair.bbox()
        if exclude is not None and not exclude.is_empty() and (db.Region(box) - exclude).is_empty():
            continue

        # every violation shows up once from each side
        ends = lambda edge: tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
        key = tuple(sorted([ends(first), ends(second)]))
        centre = box.center()
        found[key] = (pair.distance() * dbu, centre.x * dbu, centre.y * dbu)
    return sorted(found.values())


def measure(layout, cell):
    """The N+ areas as (farthest distance, x, y) and the wide-metal violations of each rule."""
    areas = tie_distances(layout, cell)
    ind = shapes(layout, cell, IND)
    spacing = {name: wide_space(shapes(layout, cell, layer), space, width, run, layout.dbu,
                                exclude=ind if layer == TOPMETAL2 else None)
               for name, layer, space, width, run in WIDE_RULES}
    return areas, spacing


def report(areas, spacing):
    distance, x, y = max(areas)
    far = [area for area in areas if area[0] > TIE_LIMIT_UM]
    lines = [f"lu_b_violations = {len(far)}",
             f"tie_distance_um = {distance:.3f}",
             f"LU.b: {len(areas)} N+ areas, farthest point {distance:.3f} um from a tie at x {x:.3f} um, y {y:.3f} um"]
    for name, found in spacing.items():
        lines.append(f"{name.lower().replace('.', '_')}_violations = {len(found)}")
        if found:
            space, x, y = found[0]
            lines.append(f"{name}: {len(found)} violations, least space {space:.3f} um at x {x:.3f} um, y {y:.3f} um")
    lines.append(f"wide_space_violations = {sum(len(found) for found in spacing.values())}")
    return "\n".join(lines)


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    if not 1 <= len(words) <= 2:
        print("usage: python3 -m baysteer.layout_rules GDS [CELL]", file=sys.stderr)
        return 2
    try:
        print(report(*measure(*load(*words))))
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
