import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_DISTANCE = 20.0
GRID = 0.25


@dataclass
class SpaceRule:
    name: str
    layers: tuple
    width: float
    run: float
    space: float


SPACE_RULES = [
    SpaceRule("metal1_wide", ("Metal1",), 0.3, 1.0, 0.22),
    SpaceRule("metal2_5_wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpaceRule("metal1_5_ten", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    SpaceRule("topmetal2_wide", ("TopMetal2",), 5.0, 50.0, 5.0),
]


class LayoutError(RuntimeError):
    """The layout cannot be read or holds no single top cell."""


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes(area, dbu):
    """Rectangles that cover a Manhattan region, as rows of left, bottom, right and top in um."""
    rows = []
    for polygon in area.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            rows.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return numpy.array(rows, dtype=float).reshape(-1, 4)


def samples(rectangle):
    left, bottom, right, top = rectangle
    xs = numpy.linspace(left, right, max(2, math.ceil((right - left) / GRID) + 1))
    ys = numpy.linspace(bottom, top, max(2, math.ceil((top - bottom) / GRID) + 1))
    grid_x, grid_y = numpy.meshgrid(xs, ys)
    return numpy.column_stack([grid_x.ravel(), grid_y.ravel()])


def nearest(points, targets):
    """Distance from each point to the nearest of the target rectangles."""
    best = numpy.full(len(points), numpy.inf)
    for left, bottom, right, top in targets:
        dx = numpy.maximum(numpy.maximum(left - points[:, 0], 0), points[:, 0] - right)
        dy = numpy.maximum(numpy.maximum(bottom - points[:, 1], 0), points[:, 1] - top)
        best = numpy.minimum(best, numpy.hypot(dx, dy))
    return best


def tie_distance(layout, top):
    """Worst distance from N+ diffusion outside an n-well to a substrate tie, and the count of N+ areas that
    reach beyond the limit. The distance is None where there is no N+ diffusion."""
    active, select, well = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    diffusion = ((active - select) - well) - region(layout, top, "GatPoly")
    ties = boxes((active & select) - well, layout.dbu)
    if diffusion.is_empty():
        return None, 0
    if len(ties) == 0:
        return math.inf, diffusion.count()
    worst, violations = 0.0, 0
    for polygon in diffusion.each():
        rectangles = boxes(db.Region(polygon), layout.dbu)
        distance = max(nearest(samples(rectangle), ties).max() for rectangle in rectangles)
        worst = max(worst, distance)
        violations += distance > TIE_DISTANCE
    return worst, violations


def wide_space(layout, top, rule):
    """Smallest space found beside wide metal within twice the rule, and the count of spaces under the rule.
    The space is None where no wide line has a neighbour that close."""
    dbu = layout.dbu
    half = round(rule.width / 2 / dbu)
    projection = round(rule.run / dbu) + 1
    search = round(2 * rule.space / dbu)
    found = {}
    for name in rule.layers:
        metal = region(layout, top, name)
        wide = metal.sized(-half).sized(half) & metal
        for piece in wide.each():
            part = db.Region(piece)
            owner = metal.interacting(part)
            others = metal.interacting(part.sized(search)) - owner
            if others.is_empty():
                continue
            pairs = part.separation_check(others, search, False, db.Metrics.Euclidian, None, projection, None)
            # a space between two wide lines is found from both sides, so each is kept once
            for pair in pairs.each():
                key = (name, frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                                       for edge in (pair.first, pair.second)))
                found[key] = pair.distance() * dbu
    if not found:
        return None, 0
    return min(found.values()), sum(distance < rule.space - dbu / 2 for distance in found.values())


def main(arguments):
    if len(arguments) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0])
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    failed = False
    worst, violations = tie_distance(layout, top)
    shown = "none" if worst is None else f"{worst:.3f}"
    print(f"lu_b worst_um = {shown} limit_um = {TIE_DISTANCE:g} violations = {violations}")
    failed |= violations > 0
    for rule in SPACE_RULES:
        worst, violations = wide_space(layout, top, rule)
        shown = f"none within {2 * rule.space:g}" if worst is None else f"{worst:.3f}"
        print(f"{rule.name} worst_um = {shown} limit_um = {rule.space:g} violations = {violations}")
        failed |= violations > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
