# Latch-up and wide-metal rule check

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layers of the SG13G2 layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Rules of "SG13G2 Layout Rules", sections 5.16, 5.17, 5.25 and 7.2
TIE_REACH = 20.0
WIDE_RULES = [
    # name, layer, line wider than, run above, space
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class Layout:
    def __init__(self, path, cell_name=None):
        if not Path(path).is_file():
            raise ValueError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ValueError(f"cannot read {path}: {error}") from None
        tops = self.layout.top_cells()
        if cell_name:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise ValueError(f"no cell {cell_name} in {path}")
        elif len(tops) == 1:
            self.cell = tops[0]
        else:
            raise ValueError(f"{path} has {len(tops)} top cells, name one with --cell")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def um(self, value):
        return int(round(value / self.dbu))


def tie_reach(layout):
    """LU.b: every N+ area outside a well lies within the reach of a substrate tie."""
    activ = layout.region(ACTIV)
    psd = layout.region(PSD)
    outside = layout.region(NWELL) + layout.region(PWELL_BLOCK)
    n_plus = (activ - psd - layout.region(NSD_BLOCK)) - outside
    ties = (activ & psd) - outside

    # Grow the ties by a polygon inscribed in the reach circle
    sides = 64
    radius = layout.um(TIE_REACH) * math.cos(math.pi / sides)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                  round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))

    found = []
    for area in (n_plus - reach.merged()).each():
        box = area.bbox()
        found.append(("LU.b", f"N+ area at ({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) "
                              f"is more than {TIE_REACH:g} um from a substrate tie"))
    return n_plus.count(), found


def wide_spacing(layout, rule):
    """Spaces beside the sides of wide lines, with their parallel runs."""
    name, layer, wide_above, run_above, space = rule
    metal = layout.region(layer)
    half = layout.um(wide_above) // 2
    wide = metal.sized(-half).sized(half) & metal

    # Keep the sides of wide parts that are real metal edges
    sides = wide.edges() & metal.edges()
    found = []
    for side in sides.each():
        halo = db.Edges(side).extended_out(layout.um(space))
        for piece in (metal & halo).each():
            start, end = side.p1, side.p2
            length = side.length()
            ux, uy = (end.x - start.x) / length, (end.y - start.y) / length
            along = [(p.x - start.x) * ux + (p.y - start.y) * uy for p in piece.each_point_hull()]
            across = [abs((p.x - start.x) * uy - (p.y - start.y) * ux) for p in piece.each_point_hull()]
            run = (min(max(along), length) - max(min(along), 0)) * layout.dbu
            gap = min(across) * layout.dbu
            if run > run_above + 1e-9 and gap < space - 1e-9:
                centre = piece.bbox().center()
                found.append((name, gap, run, centre.x * layout.dbu, centre.y * layout.dbu))

    # Report each place once, from the side that sees it
    unique = {}
    for item in found:
        key = (item[0], round(item[3], 3), round(item[4], 3))
        if key not in unique or item[1] < unique[key][1]:
            unique[key] = item
    return sides.count(), sorted(unique.values(), key=lambda f: (f[1], f[3], f[4]))


def check(path, cell_name=None):
    """All violations of the measured rules as (rule, text) pairs."""
    layout = Layout(path, cell_name)
    print(f"rules: {path}, cell {layout.cell.name}")

    # Latch-up
    areas, violations = tie_reach(layout)
    print(f"rules: LU.b on {areas} N+ areas, {len(violations)} too far from a tie")

    # Wide-metal spacing
    for rule in WIDE_RULES:
        sides, found = wide_spacing(layout, rule)
        print(f"rules: {rule[0]} on {sides} wide sides, {len(found)} too close")
        for name, gap, run, x, y in found:
            violations.append((name, f"space {gap:.3f} um over a run of {run:.3f} um at ({x:.3f}, {y:.3f}), "
                                     f"needs {rule[4]:g} um"))
    return violations


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()
    try:
        violations = check(args.gds, args.cell)
    except ValueError as error:
        print(f"rules: FAIL, {error}")
        return 2
    for name, text in violations:
        print(f"rules: {name} {text}")
    print(f"rules: {'FAIL' if violations else 'PASS'}, {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
