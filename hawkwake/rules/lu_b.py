"""LU.b on SG13G2: every part of N+ diffusion in PWell lies within 20 um of a substrate tie.

    python -m hawkwake.rules.lu_b GDS CELL
    python -m hawkwake.rules.lu_b --table design/sg13g2/sizes.toml --layout build/sg13g2/layout

The rule is LU.b of the SG13G2 Layout Rules, section 7.2.2 (Additional Rules
for Substrate and NWell Ties): the space from any portion of N+Activ inside
PWell to a pSD-PWell tie is at most 20.00 um.  The layers are derived as in
section 4.2 (Special Layer Configuration):

    PWell          NOT (NWell OR PWell:block) OR PWell:drawing
    nSD            NOT (pSD OR nSD:block) OR nSD:drawing
    N+Activ        Activ AND nSD
    substrate tie  (Activ AND pSD) inside PWell

A tie counts only when a Cont lands on it, so an abutted tie contacted
through its neighbour's silicide alone is not counted.  PWell is the
substrate itself, so every such tie is on the substrate net.  A cell with
nBuLay outside NWell, which could isolate a PWell, is refused.

The space is the Euclidean distance from each point of N+Activ in PWell to
the nearest tie, and the worst point is reported.  The kit's KLayout deck
keeps only N+ areas that no sized tie touches at all, so a long area whose
far end is out of reach passes there and fails here.

Exit status: 0 within the limit, 1 past it, 2 when the input cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from hawkwake.rules.guardring import InputError, read, read_build

LIMIT = 20.0    # um, LU.b

# from the layer table of the SG13G2 Layout Rules
GDS_LAYERS = {
    "diff": (1, 0),             # Activ
    "contact": (6, 0),          # Cont
    "nsd": (7, 0),              # nSD:drawing
    "nsd_block": (7, 21),       # nSD:block
    "psd": (14, 0),             # pSD
    "nwell": (31, 0),           # NWell
    "nbulay": (32, 0),          # nBuLay
    "pwell": (46, 0),           # PWell:drawing
    "pwell_block": (46, 21),    # PWell:block
}


@dataclass
class Result:
    cell: str
    dbu: float
    areas: int = 0
    ties: int = 0
    worst: float | None = None    # dbu; None with no N+ in PWell, or no tie
    at: tuple | None = None       # worst N+ point, dbu
    tie: tuple | None = None      # nearest tie point to it, dbu

    @property
    def limit(self):
        return round(LIMIT / self.dbu)

    @property
    def failed(self):
        if not self.areas:
            return False
        return self.worst is None or self.worst > self.limit + 1e-6

    def um(self, point):
        return f"({point[0] * self.dbu:.3f}, {point[1] * self.dbu:.3f})"

    def line(self):
        if not self.areas:
            return f"{self.cell}: no N+ diffusion in PWell"
        if self.worst is None:
            return (f"{self.cell}: N+ diffusion in PWell at {self.um(self.at)} "
                    f"but no contacted substrate tie, LU.b fails")
        verdict = "fails" if self.failed else "holds"
        areas = f"{self.areas} N+ area{'s' * (self.areas != 1)}"
        ties = f"{self.ties} tie{'s' * (self.ties != 1)}"
        distance = self.worst * self.dbu
        return (f"{self.cell}: worst N+ point {self.um(self.at)} lies {distance:.3f} um "
                f"from the substrate tie at {self.um(self.tie)}, limit {LIMIT:.3f} um, "
                f"LU.b {verdict} ({areas}, {ties})")


def _region(layout, cell, key):
    index = layout.find_layer(*GDS_LAYERS[key])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def layers(layout, cell):
    """N+Activ in PWell and the contacted substrate ties, as merged regions."""
    region = {key: _region(layout, cell, key) for key in GDS_LAYERS}

    # a buried layer under PWell isolates it from the substrate
    buried = region["nbulay"] - region["nwell"]
    if not buried.is_empty():
        box = buried.bbox()
        raise InputError(f"nBuLay outside NWell at ({box.left * layout.dbu:.3f}, "
                         f"{box.bottom * layout.dbu:.3f}) may isolate a PWell, "
                         f"which LU.b here does not handle")

    diff = region["diff"]
    n_diff = (diff - (region["psd"] + region["nsd_block"])) + (diff & region["nsd"])
    p_diff = diff & region["psd"]
    no_pwell = region["nwell"] + region["pwell_block"]
    nplus = ((n_diff - no_pwell) + (n_diff & region["pwell"])).merged()
    ties = ((p_diff - no_pwell) + (p_diff & region["pwell"])).merged()
    return nplus, ties.overlapping(region["contact"])


def _disc(radius):
    """A polygon on a circle of the radius (dbu), its sides at most half a unit inside it."""
    if radius < 2:
        return db.Polygon(db.Box(-radius, -radius, radius, radius))
    count = max(16, min(4096, math.ceil(math.pi / math.acos(1 - 0.5 / radius))))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])


def _reach(ties, radius):
    """Every point within the radius (dbu) of a tie: bands along the edges, discs on the corners."""
    disc = _disc(radius)
    reach = db.Region()
    reach.insert(ties)

    # a Minkowski sum with the disc gives the same, about a hundred times slower
    for edge in ties.edges().each():
        length = math.hypot(edge.dx(), edge.dy())
        normal_x, normal_y = -edge.dy() / length * radius, edge.dx() / length * radius
        reach.insert(db.Polygon([
            db.Point(round(x + side * normal_x), round(y + side * normal_y))
            for (x, y), side in (((edge.p1.x, edge.p1.y), 1), ((edge.p2.x, edge.p2.y), 1),
                                 ((edge.p2.x, edge.p2.y), -1), ((edge.p1.x, edge.p1.y), -1))]))
        reach.insert(disc.moved(edge.p1.x, edge.p1.y))
    return reach.merged()


def _points(region):
    """Corners of every polygon, and the centre of its box where that lies inside it."""
    found = []
    for polygon in region.each():
        centre = polygon.bbox().center()
        if polygon.inside(centre):
            found.append((centre.x, centre.y))
        found += [(point.x, point.y) for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            found += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    return np.array(found, dtype=float)


def nearest(points, ties):
    """Distance (dbu) from each point to the tie edges, and the nearest tie point."""
    edges = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                      for edge in ties.edges().each()], dtype=float)
    start, step = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((step ** 2).sum(axis=1), 1e-12)
    distances, feet = [], []
    for first in range(0, len(points), 1000):
        chunk = points[first:first + 1000]
        offset = chunk[:, None, :] - start[None]
        along = np.clip((offset * step[None]).sum(axis=2) / length, 0.0, 1.0)
        foot = start[None] + along[..., None] * step[None]
        distance = np.hypot(*(chunk[:, None, :] - foot).transpose(2, 0, 1))
        index = distance.argmin(axis=1)
        rows = np.arange(len(chunk))
        distances.append(distance[rows, index])
        feet.append(foot[rows, index])
    return np.concatenate(distances), np.concatenate(feet)


def worst(nplus, ties):
    """The N+ point farthest from every tie: (distance, point, tie point), in dbu.

    The corners and centres of the N+ areas are measured exactly first.  When
    the ties, grown by the largest of those distances and two units more,
    still leave some N+ uncovered, the reach of the ties is bisected to one
    unit, and the corners and centres of the N+ left at the largest reach that
    leaves any are measured too.  The worst distance is that of a real N+
    point, at most about 2 nm short of the true one.
    """
    outside = nplus - ties
    if outside.is_empty():
        corner = next(iter(nplus.each())).bbox().p1
        return 0.0, (corner.x, corner.y), (corner.x, corner.y)

    candidates = [_points(outside)]
    distance, _ = nearest(candidates[0], ties)
    low = math.floor(distance.max()) + 2
    left = outside - _reach(ties, low)
    if not left.is_empty():
        box = (nplus + ties).bbox()
        high = max(low + 1, math.ceil(math.hypot(box.width(), box.height())) + 2)
        while high - low > 1:
            middle = (low + high) // 2
            rest = outside - _reach(ties, middle)
            if rest.is_empty():
                high = middle
            else:
                low, left = middle, rest
        candidates.append(_points(left))

    points = np.concatenate(candidates)
    distance, foot = nearest(points, ties)
    index = int(distance.argmax())
    return (float(distance[index]), tuple(int(v) for v in points[index]),
            tuple(round(float(v)) for v in foot[index]))


def check(path, name):
    layout, cell = read(path, name)
    nplus, ties = layers(layout, cell)
    result = Result(name, layout.dbu, areas=nplus.count(), ties=ties.count())
    if nplus.is_empty():
        return result
    if ties.is_empty():
        box = next(iter(nplus.each())).bbox()
        result.at = (box.left, box.bottom)
        return result
    result.worst, result.at, result.tie = worst(nplus, ties)
    return result


def check_build(table_path, layout_folder):
    """Every cell of a cell table, each from its own GDS in the build."""
    cells, found = read_build(table_path, layout_folder)
    return [check(found[name], name) for name in sorted(cells)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hawkwake.rules.lu_b")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--table", help="cell table; with --layout, check every cell of a build")
    parser.add_argument("--layout", help="folder of a build's GDS files")
    args = parser.parse_args(argv)
    build_mode = args.table is not None or args.layout is not None
    if build_mode == (args.gds is not None) or (build_mode and not (args.table and args.layout)) \
            or (not build_mode and args.cell is None):
        parser.error("give GDS and CELL, or --table and --layout")
    try:
        if build_mode:
            results = check_build(args.table, args.layout)
        else:
            results = [check(args.gds, args.cell)]
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    return 1 if any(result.failed for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
