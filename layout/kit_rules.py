"""LU.b and wide-line spacing of IHP SG13G2, measured on a flat copy of a GDS."""

import math
import pathlib
import sys
from bisect import bisect_left

import klayout.db as kdb

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# figure, layers, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("metal1_wide_space_violations", ["metal1"], 0.3, 1.0, 0.22),
    ("metal2_wide_space_violations", ["metal2"], 0.39, 1.0, 0.24),
    ("metal3_wide_space_violations", ["metal3"], 0.39, 1.0, 0.24),
    ("metal4_wide_space_violations", ["metal4"], 0.39, 1.0, 0.24),
    ("metal5_wide_space_violations", ["metal5"], 0.39, 1.0, 0.24),
    ("very_wide_space_violations", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide_space_violations", ["topmetal2"], 5.0, 50.0, 5.0),
]


class MeasureError(Exception):
    pass


def load(path, top_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: not readable as a layout ({str(error).splitlines()[0]})")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise MeasureError(f"{path}: no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise MeasureError(f"{path}: {len(tops)} top cells ({names}); name one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    # Inscribed polygon with vertices on both axes, so that the reach beside a straight side of a tie is exact
    # and around a corner falls short by at most 2 nm at 20 um.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(kdb.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return kdb.Polygon(points)


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    outside_wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    psd = flat(layout, top, PSD)

    # N+ and ties in the substrate
    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - outside_wells
    ties = (activ & psd) - outside_wells

    reach = ties.merged().minkowski_sum(circle(TIE_REACH / dbu)).merged()
    uncovered = (nplus - reach).merged()
    return uncovered.count(), uncovered.area() * dbu * dbu


class LineIndex:
    """Edges grouped by the line they lie on, to measure how much of an edge another set covers."""

    def __init__(self, edges):
        self.lines = {}
        for edge in edges.each():
            key, start, end = self.place(edge)
            self.lines.setdefault(key, []).append((start, end))
        for key, spans in self.lines.items():
            spans.sort()
            joined = [spans[0]]
            for start, end in spans[1:]:
                if start <= joined[-1][1]:
                    joined[-1] = (joined[-1][0], max(end, joined[-1][1]))
                else:
                    joined.append((start, end))
            self.lines[key] = joined

    @staticmethod
    def place(edge):
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        step = math.gcd(abs(dx), abs(dy)) or 1
        ux, uy = dx // step, dy // step
        if ux < 0 or (ux == 0 and uy < 0):
            ux, uy = -ux, -uy
        start = ux * edge.p1.x + uy * edge.p1.y
        end = ux * edge.p2.x + uy * edge.p2.y
        return (ux, uy, uy * edge.p1.x - ux * edge.p1.y), min(start, end), max(start, end)

    def covered(self, edge):
        key, start, end = self.place(edge)
        spans = self.lines.get(key, [])
        total = 0
        for span_start, span_end in spans[max(bisect_left(spans, (start,)) - 1, 0):]:
            if span_start >= end:
                break
            total += max(0, min(end, span_end) - max(start, span_start))
        return total / math.hypot(key[0], key[1])


def wide_space(metal, dbu, width, run, space, exempt):
    half = round(width / 2 / dbu)
    run_dbu = round(run / dbu)

    # Opening by half the width keeps the parts wider than the width; only their edges on the metal's own
    # outline face a space.
    wide = (metal - exempt).sized(-half).sized(half)
    if wide.is_empty():
        return 0
    wide_outline = LineIndex(wide.edges() & metal.edges())

    # Space and notch pairs, each edge cut to its run beside the other
    pairs = metal.space_check(round(space / dbu), False, kdb.Metrics.Projection, None, run_dbu + 1, None)
    count = 0
    for pair in pairs.each():
        beside = max(wide_outline.covered(pair.first), wide_outline.covered(pair.second))
        if beside > run_dbu:
            count += 1
    return count


def measure(layout, top):
    if layout.find_layer(*ACTIV) is None or flat(layout, top, ACTIV).is_empty():
        raise MeasureError(f"{top.name}: no Activ, nothing to measure")

    figures = {}
    figures["lu_b_violations"], figures["lu_b_uncovered_area_um2"] = latchup(layout, top)

    # TopMetal2 lines in an inductor are not wide lines (TM2.bR)
    layers = {name: flat(layout, top, layer) for name, layer in METALS.items()}
    exempt = {name: kdb.Region() for name in METALS}
    exempt["topmetal2"] = flat(layout, top, IND)
    for name, metals, width, run, space in WIDE_RULES:
        figures[name] = sum(wide_space(layers[metal], layout.dbu, width, run, space, exempt[metal])
                            for metal in metals)

    figures["wide_space_violations"] = sum(figures[rule[0]] for rule in WIDE_RULES)
    figures["violations"] = figures["lu_b_violations"] + figures["wide_space_violations"]
    return figures


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: kit_rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(*arguments)
        figures = measure(layout, top)
    except MeasureError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
