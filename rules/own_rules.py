import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES
LU_B_UM = 20.0  # LU.b, 7.2

# Rule, layer, line wider than, parallel run over, least space (um), and whether IND regions are left out.
SPACINGS = [
    ("M1.e", METAL1, 0.30, 1.0, 0.22, False),  # 5.16
    ("M1.f", METAL1, 10.0, 10.0, 0.60, False),
    ("M2.e", METAL2, 0.39, 1.0, 0.24, False),  # 5.17
    ("M2.f", METAL2, 10.0, 10.0, 0.60, False),
    ("M3.e", METAL3, 0.39, 1.0, 0.24, False),
    ("M3.f", METAL3, 10.0, 10.0, 0.60, False),
    ("M4.e", METAL4, 0.39, 1.0, 0.24, False),
    ("M4.f", METAL4, 10.0, 10.0, 0.60, False),
    ("M5.e", METAL5, 0.39, 1.0, 0.24, False),
    ("M5.f", METAL5, 10.0, 10.0, 0.60, False),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, True),  # 5.25
]

# Pairs further apart than this many times the rule's space are not looked for.
SEARCH = 5


class Failure(Exception):
    pass


class Cell:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise Failure(f"no file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise Failure(f"cannot read {path} as GDS: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise Failure(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.name = self.top.name

    def shapes(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def dbu(self, um):
        value = um / self.layout.dbu
        if abs(value - round(value)) > 1e-6:
            raise Failure(f"{um} um is off the database grid of {self.layout.dbu} um")
        return round(value)

    def um(self, value):
        return value * self.layout.dbu

    def place(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"


def centre(region):
    first = next(iter(region.each()))
    return first.bbox().center()


def disc(radius):
    # Vertices lie on the circle, so the polygon sits inside it by less than a quarter of a database unit.
    # A multiple of 8 puts vertices on the axes and diagonals, where the reach is then exact.
    count = 8 * math.ceil(math.pi / math.acos(1 - 0.25 / radius) / 8)
    points = []
    for k in range(count):
        angle = 2 * math.pi * k / count
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


# LU.B
# Layers as in section 4.2 of the layout rules. The kit's deck differs in three ways: it leaves out the
# OR PWell:drawing and OR nSD:drawing terms, it counts the part of a P+ Activ that lies in PWell as a tie
# where we take only P+ Activ wholly inside PWell, and it cuts a 1 nm ring at the edge of DigiSub out of PWell.
# Its check also differs: it flags an N+ area only when the whole area lies outside every tie grown by a
# 20 um octagon, which reaches 21.6 um at 22.5 degrees. We measure every point of N+ on a circle.
def latch_up(cell):
    frame = db.Region(cell.top.bbox().enlarged(1, 1))
    pwell = (frame - cell.shapes(NWELL) - cell.shapes(PWELL_BLOCK)) + cell.shapes(PWELL)
    nsd = (frame - cell.shapes(PSD) - cell.shapes(NSD_BLOCK)) + cell.shapes(NSD)
    activ = cell.shapes(ACTIV)
    nplus = activ & nsd & pwell
    ties = (activ & cell.shapes(PSD)).inside(pwell)

    if nplus.is_empty():
        return "pass", "no N+ Activ in PWell"
    if ties.is_empty():
        return "FAIL", f"no substrate tie for the N+ Activ at {cell.place(centre(nplus))}"

    def beyond(distance):
        reach = ties if distance == 0 else ties.minkowski_sum(disc(distance))
        return nplus - reach

    # The worst point is found by bisection on the reach of every tie, to one database unit. The search
    # starts within the limit, because a disc of a large radius has many vertices and is slow.
    limit = cell.dbu(LU_B_UM)
    if beyond(0).is_empty():
        return "pass", f"0.000 um, every N+ Activ lies in a tie; limit {LU_B_UM:.3f} um max"
    near, far = 0, limit
    if not beyond(limit).is_empty():
        near, far = limit, (nplus + ties).bbox().perimeter()
        if not beyond(far).is_empty():
            raise Failure("LU.b: the search for the worst N+ point did not close")
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(middle).is_empty():
            far = middle
        else:
            near = middle

    verdict = "FAIL" if far > limit else "pass"
    text = f"{cell.um(far):.3f} um at {cell.place(centre(beyond(near)))}; limit {LU_B_UM:.3f} um max"
    return verdict, text


# WIDE-LINE SPACING
def spacing(cell, layer, wider, run, least, outside_ind):
    metal = cell.shapes(layer)
    base = metal - cell.shapes(IND) if outside_ind else metal
    width = cell.dbu(wider)
    if width % 2:
        raise Failure(f"half of {wider} um is off the database grid of {cell.layout.dbu} um")

    # A line of exactly the rule's width vanishes when shrunk by half of it, so only wider lines stay.
    wide = base.sized(-width // 2).sized(width // 2) & base
    rest = metal - wide

    # Wide lines are checked against each other apart from the rest of the metal. In one check of all metal
    # against the wide lines, the edge of a wide line, which lies on both layers, shields the pair.
    window = cell.dbu(SEARCH * least)
    over = cell.dbu(run) + 1
    pairs = rest.separation_check(wide, window, False, db.Metrics.Projection, None, over, None, True)
    pairs += wide.space_check(window, False, db.Metrics.Projection, None, over, None, True)
    if pairs.is_empty():
        return "pass", f"no pair closer than {cell.um(window):.3f} um"

    def order(pair):
        place = pair.bbox().center()
        return pair.distance(), place.y, place.x

    worst = min(pairs.each(), key=order)
    verdict = "FAIL" if worst.distance() < cell.dbu(least) else "pass"
    text = f"{cell.um(worst.distance()):.3f} um at {cell.place(worst.bbox().center())}; limit {least:.3f} um min"
    return verdict, text


# MAIN
def main():
    path = globals().get("gds")
    if not path:
        raise Failure("no layout given; run with -rd gds=FILE")
    cell = Cell(path)
    print(f"own_rules: {path}, top cell {cell.name}")

    results = [("LU.b", *latch_up(cell))]
    for rule, layer, wider, run, least, outside_ind in SPACINGS:
        results.append((rule, *spacing(cell, layer, wider, run, least, outside_ind)))

    for rule, verdict, text in results:
        print(f"{rule:<8}{verdict:<6}{text}")

    misses = [rule for rule, verdict, _ in results if verdict != "pass"]
    if misses:
        print(f"own_rules: {cell.name} FAIL, {len(misses)} of {len(results)} rules missed: {' '.join(misses)}")
        sys.exit(1)
    print(f"own_rules: {cell.name} pass, all {len(results)} rules met")


try:
    main()
except Failure as error:
    print(f"own_rules: error: {error}")
    sys.exit(2)
except Exception as error:
    print(f"own_rules: error: {type(error).__name__}: {error}")
    sys.exit(2)
