"""Space beside wide metal: M1.e, M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR.

Usage: $PYTHON_EXE layout/rule_widemetal.py GDS [--top CELL] [--lyp FILE]

Width and run follow the kit's DRC deck (rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc,
5_25_topmetal2.drc, values from sg13g2_tech_default.json): the wide part of a layer is what
survives shrinking by half the width and growing back (a line wider than w, not equal to it),
and a space counts where the two sides' projections overlap by more than the run. The kit then
takes the separation of every edge of the layer to every edge of the wide part, an edge pair at
a time. Here we walk the boundary of each wide part instead: the strip in front of each such
edge, as deep as the limit, is cut out of the layer, and every piece of metal found in it is a
violation when its extent along the edge exceeds the run. This differs from the kit where:
  - a neighbour that jogs within the strip counts with its whole extent, where the kit
    measures each of its edges apart (so we flag some cases the kit passes);
  - a wide edge broken by a branch or a bump of the same line is measured piece by piece, so
    a run across such a bump is shorter here than in the kit;
  - distances are taken square to the wide edge: metal beyond a wide edge's end (corner to
    corner) is never in a strip, and has no parallel run in the kit either.
As in the kit, the layers are the drawing purposes only (not pin, filler or slit), and the
TopMetal2 line's wide part leaves out IND.drawing. TM2.bR is a recommended rule in the kit's
deck (run only with RECOMMENDED); the specification makes it a limit, so it is checked here.
"""
import math

import klayout.db as db

import kitlayers
from kitlayers import RuleError, box_um

USAGE = "usage: rule_widemetal.py GDS [--top CELL] [--lyp FILE]"

# rule, layer, wider than, run over, space (um)
RULES = [("M1.e", "Metal1.drawing", 0.30, 1.0, 0.22),
         ("M1.f", "Metal1.drawing", 10.0, 10.0, 0.60)]
for _n in range(2, 6):
    RULES += [(f"M{_n}.e", f"Metal{_n}.drawing", 0.39, 1.0, 0.24),
              (f"M{_n}.f", f"Metal{_n}.drawing", 10.0, 10.0, 0.60)]
RULES.append(("TM2.bR", "TopMetal2.drawing", 5.0, 50.0, 5.0))
NAMES = sorted({r[1] for r in RULES}) + ["IND.drawing"]
BIN = 10000     # spatial bins of the layer's polygons, in database units


class Bins:
    """The layer's merged polygons, found by area."""

    def __init__(self, polygons):
        self.cells = {}
        for p in polygons:
            b = p.bbox()
            for i in range(b.left // BIN, b.right // BIN + 1):
                for j in range(b.bottom // BIN, b.top // BIN + 1):
                    self.cells.setdefault((i, j), []).append(p)

    def near(self, box):
        found = {}
        for i in range(box.left // BIN, box.right // BIN + 1):
            for j in range(box.bottom // BIN, box.top // BIN + 1):
                for p in self.cells.get((i, j), ()):
                    found[id(p)] = p
        return db.Region(list(found.values()))


def check(metal, wide, space, run):
    """Gaps below space (dbu) in front of the wide part's edges, over a run above run (dbu).

    Returns the number of wide edges and {gap box: (space found, run found)}; a gap seen
    from both of its sides is one.
    """
    bins = Bins(list(metal.each()))
    found = {}
    # the wide part's edges that bound the metal (not where it goes on as a narrow line)
    edges = wide.edges() & metal.edges()
    for edge in edges.each():
        dx, dy = edge.dx(), edge.dy()
        length = math.hypot(dx, dy)
        ux, uy = dx / length, dy / length
        nx, ny = -uy, ux    # polygons run clockwise: the metal lies to the right of an edge
        corners = [edge.p1, edge.p2,
                   db.Point(round(edge.p2.x + nx * space), round(edge.p2.y + ny * space)),
                   db.Point(round(edge.p1.x + nx * space), round(edge.p1.y + ny * space))]
        strip = db.Region(db.Polygon(corners))
        for piece in (bins.near(strip.bbox()) & strip).each():
            along = [(p.x - edge.p1.x) * ux + (p.y - edge.p1.y) * uy for p in piece.each_point_hull()]
            out = [(p.x - edge.p1.x) * nx + (p.y - edge.p1.y) * ny for p in piece.each_point_hull()]
            t0, t1, gap = min(along), max(along), min(out)
            if gap <= 0 or t1 - t0 <= run:
                continue
            points = [(edge.p1.x + ux * t + nx * u, edge.p1.y + uy * t + ny * u)
                      for t in (t0, t1) for u in (0, gap)]
            box = db.Box(round(min(p[0] for p in points)), round(min(p[1] for p in points)),
                         round(max(p[0] for p in points)), round(max(p[1] for p in points)))
            found[(box.left, box.bottom, box.right, box.top)] = (gap, t1 - t0)
    return edges.count(), found


def main(argv):
    path, layout, cell, get = kitlayers.load(argv, USAGE, NAMES)
    dbu = layout.dbu

    counts = {}
    checked = {}
    violations = []
    for rule, name, width, run, space in RULES:
        metal = get[name]
        half = round(width / 2 / dbu)
        lines = metal - get["IND.drawing"] if rule == "TM2.bR" else metal
        wide = lines.sized(-half).sized(half) & metal
        checked[rule], found = check(metal, wide, round(space / dbu), round(run / dbu))
        counts[rule] = len(found)
        for key, (gap, length) in sorted(found.items()):
            violations.append(f"{rule}: space {gap * dbu:.3f} um < {space:g} um over a run of"
                              f" {length * dbu:.3f} um beside a line wider than {width:g} um,"
                              f" at {box_um(db.Box(*key), dbu)} um")

    print(f"rule_widemetal: {path}, top cell {cell.name}")
    for rule, *_ in RULES:
        key = rule.replace('.', '_')
        print(f"widemetal_{key}_edges = {checked[rule]}")
        print(f"widemetal_{key} = {counts[rule]}")
    print(f"widemetal_violations = {len(violations)}")
    for line in violations:
        print(line)
    return len(violations)


if __name__ == "__main__":
    kitlayers.run(main, "rule_widemetal")
