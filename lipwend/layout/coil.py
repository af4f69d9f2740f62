"""inductor2 coils drawn from layers: octagonal TopMetal2 turns that swap sides on TopMetal1, with the IND markers."""

import math
from dataclasses import dataclass, replace

import klayout.db as db

from ..spiral import Coil
from .tech import (GRID, TM1_OVER_TV2, TM2_OVER_TV2, TM2_SPACE, TM2_WIDTH, TV2, TV2_SPACE, Canvas, new_layout, nm,
                   row, snap)

ROOT2 = math.sqrt(2)
IND_PIN = 1000  # IND:pin height inside the IND edge
DEVICE = "inductor2"  # TEXT the LVS deck looks for inside IND
VIA_GAP = TV2_SPACE - TM2_OVER_TV2 - TM1_OVER_TV2  # between two landings that both keep TV2.c and TV2.d


def up(value):
    return GRID * math.ceil(value / GRID - 1e-9)


def down(value):
    return GRID * math.floor(value / GRID + 1e-9)


def octagon(half, cut):
    """Sides on the axes at +-half, 45 degree sides on |x| + |y| = cut."""
    corner = cut - half
    points = [(corner, -half), (half, -corner), (half, corner), (corner, half),
              (-corner, half), (-half, corner), (-half, -corner), (-corner, -half)]
    return db.Polygon([db.Point(x, y) for x, y in points])


# GEOMETRY
@dataclass(frozen=True)
class Turn:
    outer: int  # half flat to flat, outer edge
    outer_cut: int  # |x| + |y| on the outer 45 degree sides
    inner: int
    inner_cut: int

    @property
    def flat(self):
        """Half length of the outer edge's axis-parallel sides, where the turn is its full width."""
        return self.outer_cut - self.outer

    def ring(self):
        return db.Region(octagon(self.outer, self.outer_cut)) - db.Region(octagon(self.inner, self.inner_cut))


@dataclass(frozen=True)
class Crossover:
    """Two neighbouring turns swapping sides, in coordinates with y = 0 on the outer edge of the outer turn.

    TopMetal2 jogs from the outer turn on the left to the inner turn on the right between the 45 degree
    lines x + y = upper and x + y = lower; TopMetal1 takes the mirror path, landing on TopVia2 arrays.
    """
    w: int
    s: int
    upper: int
    lower: int
    end: int  # the gap cut into both turns spans -end to end
    pad: int  # TopVia2 landing beyond the gap

    @classmethod
    def of(cls, w, s):
        band = up(w * ROOT2)
        upper = snap(-(w + s / 2) + band / 2)
        lower = upper - band
        # the cut turn ends keep s from the jog's corners, measured at 45 degrees
        end = up(max(upper + w + s * ROOT2, -(lower + w + s - s * ROOT2)))
        across = (w - TM2_OVER_TV2 - TM1_OVER_TV2 + TV2_SPACE) // (TV2 + TV2_SPACE)
        pad = across * TV2 + (across - 1) * TV2_SPACE + TM2_OVER_TV2 + TM1_OVER_TV2
        return cls(w, s, upper, lower, end, pad)

    @property
    def reach(self):
        return self.end + self.pad

    def bridge(self):
        w, s, upper, lower, end = self.w, self.s, self.upper, self.lower, self.end
        return [(-end, 0), (upper, 0), (upper + w + s, -(w + s)), (end, -(w + s)), (end, -(2 * w + s)),
                (lower + 2 * w + s, -(2 * w + s)), (lower + w, -w), (-end, -w)]

    def underpass(self):
        """The bridge mirrored, carried on to the far ends of both landings."""
        points = [(-x, y) for x, y in self.bridge()]
        points[0] = (self.reach, 0)
        points[3] = (-self.reach, points[3][1])
        points[4] = (-self.reach, points[4][1])
        points[7] = (self.reach, points[7][1])
        return points

    def landings(self):
        w, s = self.w, self.s
        return [(self.end, -w, self.reach, 0), (-self.reach, -(2 * w + s), -self.end, -(w + s))]

    def window(self):
        return (-self.end, -(2 * self.w + self.s), self.end, 0)


@dataclass(frozen=True)
class Winding:
    w: int
    s: int
    d: int
    turns: list
    crossover: Crossover
    gap: tuple  # left and right edge of the gap between the leads

    @classmethod
    def of(cls, w, s, d, count):
        outer = d // 2 + count * w + (count - 1) * s
        turns = []
        # Every 45 degree width and space is rounded up to the grid, never down, because the LVS deck
        # reads w and s as the least ones drawn. The inner sides drift inward by a few nm per turn.
        outer_cut = snap(outer * ROOT2)
        for index in range(count):
            half = outer - index * (w + s)
            inner_cut = outer_cut - up(w * ROOT2)
            turns.append(Turn(half, outer_cut, half - w, inner_cut))
            outer_cut = inner_cut - up(s * ROOT2)
        return cls(w, s, d, turns, Crossover.of(w, s), (-down(s / 2), s - down(s / 2)))

    @property
    def outer(self):
        return 2 * self.turns[0].outer

    @property
    def drift(self):
        """Largest inward shift of a 45 degree side from the regular octagon, nm."""
        shifts = [half * ROOT2 - cut for turn in self.turns
                  for half, cut in ((turn.outer, turn.outer_cut), (turn.inner, turn.inner_cut))]
        return max(0.0, max(shifts) / ROOT2)

    @property
    def lead_reach(self):
        return max(-self.gap[0], self.gap[1]) + self.w

    def side(self, index):
        """Top (+1) or bottom (-1): where turn `index` swaps sides with the next one in."""
        return 1 if index % 2 == 0 else -1

    def fits(self):
        if any(turn.inner_cut <= turn.inner for turn in self.turns):
            return False
        if self.lead_reach > self.turns[0].flat:
            return False
        return all(self.crossover.reach <= turn.flat for turn in self.turns[1:])


def placed(points, side, top):
    """Crossover coordinates onto the top (side +1) or bottom (side -1) of the coil."""
    return db.Polygon([db.Point(x, side * (top + y)) for x, y in points])


def placed_box(box, side, top):
    left, bottom, right, upper = box
    return db.Box(left, side * (top + bottom), right, side * (top + upper))


# CHECKS
def realise(coil):
    if not isinstance(coil, Coil):
        raise ValueError(f"a coil must be a Coil, not {type(coil).__name__}")
    if coil.w * 1000 < TM2_WIDTH - 1e-6:
        raise ValueError(f"coil width w = {coil.w} um is under the {TM2_WIDTH / 1000:.2f} um of TM2.a")
    if coil.s * 1000 < TM2_SPACE - 1e-6:
        raise ValueError(f"coil space s = {coil.s} um is under the {TM2_SPACE / 1000:.2f} um of TM2.b")
    w, s = snap(coil.w * 1000), snap(coil.s * 1000)
    d = 2 * GRID * round(coil.d * 1000 / (2 * GRID))
    winding = Winding.of(w, s, d, coil.turns)
    if not winding.fits():
        least = d
        while not Winding.of(w, s, least, coil.turns).fits():
            least += 2 * GRID
        room = "the leads" if coil.turns == 1 else f"the crossovers and TopVia2 landings of {coil.turns} turns"
        raise ValueError(f"coil inner diameter d = {coil.d} um is too small for {room} at w = {w / 1000} um, "
                         f"s = {s / 1000} um; it needs at least {least / 1000} um")
    return winding


def length(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"coil {name} must be a length of zero or more um, got {value!r}")
    return nm(value)


# DRAWING
@dataclass(frozen=True)
class CoilPorts:
    coil: Coil  # as drawn, sizes in um
    outer: int  # flat to flat across the outer turn
    ind: db.Box
    la: db.Box  # TopMetal2 lead beyond the IND edge, or the lead end inside it without a stub
    lb: db.Box
    drift: float  # largest inward shift of a 45 degree side, nm

    def report(self):
        return {
            "w_um": self.coil.w, "s_um": self.coil.s, "d_um": self.coil.d, "nr_r": self.coil.turns,
            "outer_um": self.outer / 1000,
            "la_um": (self.la.center().x / 1000, self.la.bottom / 1000),
            "lb_um": (self.lb.center().x / 1000, self.lb.bottom / 1000),
            "ind_um": (self.ind.left / 1000, self.ind.bottom / 1000, self.ind.right / 1000, self.ind.top / 1000),
            "diagonal_drift_nm": round(self.drift, 1),
        }


def insert(canvas, layer, region, x, y):
    shapes = canvas.cell.shapes(canvas.index[layer])
    for polygon in region.merged().each():
        polygon = polygon.moved(x, y)
        if any(point.x % GRID or point.y % GRID for point in polygon.each_point_hull()):
            raise ValueError(f"{layer} corner off the {GRID} nm grid in {polygon}")
        shapes.insert(polygon)


def via_rows(box):
    """TopVia2 boxes in a landing, TV2.c and TV2.d kept on every side; none if it is too short."""
    try:
        columns = row(TV2, TV2_SPACE, box.left + TM2_OVER_TV2, box.right - TM2_OVER_TV2)
        rows = row(TV2, TV2_SPACE, box.bottom + TM2_OVER_TV2, box.top - TM2_OVER_TV2)
    except ValueError:
        return []
    return [db.Box(cx, cy, cx + TV2, cy + TV2) for cx in columns for cy in rows]


def straps(winding):
    """TopVia2 rows along the axis-parallel sides of every turn, clear of the crossover landings and the leads."""
    keep_out = {(0, -1): winding.lead_reach - winding.w}
    for index in range(len(winding.turns) - 1):
        side = winding.side(index)
        for turn in (index, index + 1):
            keep_out[turn, side] = winding.crossover.reach + VIA_GAP
    boxes = []
    for index, turn in enumerate(winding.turns):
        flat = turn.flat
        for side in (1, -1):
            clear = keep_out.get((index, side))
            spans = [(-flat, flat)] if clear is None else [(-flat, -clear), (clear, flat)]
            low, high = sorted((side * turn.inner, side * turn.outer))
            for start, stop in spans:
                boxes += via_rows(db.Box(start, low, stop, high))
                boxes += via_rows(db.Box(low, start, high, stop))
    return boxes


def draw_coil(canvas: Canvas, coil: Coil, x: int, y: int, lead_um: float, margin_um: float = 2.0,
              pins=None) -> CoilPorts:
    """A coil centred on (x, y) nm, its leads down through the bottom of the IND box and lead_um beyond.

    pins names the TopMetal2 pins on the lead stubs, left then right; None draws no pin.
    """
    if x % GRID or y % GRID:
        raise ValueError(f"coil centre {x}, {y} nm is off the {GRID} nm grid")
    lead, margin = length(lead_um, "lead"), length(margin_um, "margin")
    if pins and not lead:
        raise ValueError("coil pins need a lead stub, because LVS does not wire TopMetal2 inside IND")
    winding = realise(coil)
    w, crossover = winding.w, winding.crossover
    half, gap = winding.turns[0].outer, winding.gap

    # TURNS AND CROSSOVERS
    metal2 = db.Region()
    for turn in winding.turns:
        metal2 += turn.ring()
    metal1, cuts, bridges, vias = db.Region(), db.Region(), db.Region(), []
    for index in range(len(winding.turns) - 1):
        side, top = winding.side(index), winding.turns[index].outer
        cuts.insert(placed_box(crossover.window(), side, top))
        bridges.insert(placed(crossover.bridge(), side, top))
        metal1.insert(placed(crossover.underpass(), side, top))
        for landing in crossover.landings():
            vias += via_rows(placed_box(landing, side, top))
    cuts.insert(db.Box(gap[0], -half, gap[1], -winding.turns[0].inner))
    metal2 -= cuts
    if coil.tm1_under:
        metal1 += metal2
        vias += straps(winding)
    metal2 += bridges

    # LEADS AND MARKERS
    # The deck takes the outer size from the core's extent less the edge the pins touch, so the leads
    # stay between the outer flats and nothing crosses the IND edge but the leads.
    ind = db.Box(-half - margin, -half - margin, half + margin, half + margin)
    ends = []
    for left, right in ((gap[0] - w, gap[0]), (gap[1], gap[1] + w)):
        metal2.insert(db.Box(left, ind.bottom - lead, right, -winding.turns[0].inner))
        ends.append(db.Box(left, ind.bottom - lead, right, ind.bottom) if lead else
                    db.Box(left, ind.bottom, right, ind.bottom + IND_PIN))

    insert(canvas, "TopMetal2", metal2, x, y)
    insert(canvas, "TopMetal1", metal1, x, y)
    insert(canvas, "TopVia2", db.Region(vias), x, y)
    insert(canvas, "IND", db.Region(ind), x, y)
    ind = ind.moved(x, y)
    ends = [end.moved(x, y) for end in ends]
    for name, end in zip(("LA", "LB"), ends):
        pin = canvas.box("IND.pin", end.left, ind.bottom, end.right, ind.bottom + IND_PIN)
        canvas.label("IND", name, pin.center().x, pin.center().y)
    canvas.cell.shapes(canvas.index["TEXT"]).insert(db.Text(DEVICE, db.Trans(x, y)))
    if pins:
        left, right = pins
        canvas.pin("TopMetal2", left, ends[0])
        canvas.pin("TopMetal2", right, ends[1])

    drawn = replace(coil, w=w / 1000, s=winding.s / 1000, d=winding.d / 1000)
    return CoilPorts(coil=drawn, outer=winding.outer, ind=ind, la=ends[0], lb=ends[1], drift=winding.drift)


def coil_layout(coil: Coil, name: str, lead_um: float = 10.0, margin_um: float = 2.0):
    """One coil alone in its own cell, centred on the origin, pins LA and LB on the lead stubs."""
    layout = new_layout()
    canvas = Canvas(layout, layout.create_cell(name))
    ports = draw_coil(canvas, coil, 0, 0, lead_um, margin_um, pins=("LA", "LB"))
    return layout, ports


def drawn(coil: Coil) -> Coil:
    """The coil as the generator draws it, its sizes snapped to the grid."""
    winding = realise(coil)
    return replace(coil, w=winding.w / 1000, s=winding.s / 1000, d=winding.d / 1000)


def drawable(coil: Coil) -> bool:
    try:
        realise(coil)
    except ValueError:
        return False
    return True
