import math
from dataclasses import dataclass

# kit design rules, um
ACTIV_SPACE = 0.21        # Act.b
POLY_WIDTH = 0.13         # Gat.a
POLY_SPACE = 0.18         # Gat.b
POLY_ACTIV = 0.07         # Gat.d
CONT = 0.16               # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
POLY_CONT_ENCLOSURE = 0.07  # Cnt.d
POLY_CONT_ACTIV = 0.14    # Cnt.e
METAL_WIDTH = 0.16        # M1.a
METAL_SPACE = 0.18        # M1.b
METAL_WIDE_SPACE = 0.22   # M1.e
METAL_ENDCAP = 0.05       # M1.c1
METAL_AREA = 0.09         # M1.d
NWELL_P_ENCLOSURE = 0.31  # NW.c
NWELL_N_SPACE = 0.31      # NW.d
PSD_P_ENCLOSURE = 0.18    # pSD.c
PSD_N_SPACE = 0.18        # pSD.d
PSD_PGATE_ENCLOSURE = 0.30  # pSD.i
PSD_NGATE_SPACE = 0.30    # pSD.j
VIA = 0.19                # V1.a
VIA_SPACE = 0.22          # V1.b
VIA_ENCLOSURE = 0.01      # V1.c
VIA_ENDCAP = 0.05         # V1.c1
METAL2_WIDTH = 0.20       # Mn.a
METAL2_SPACE = 0.21       # Mn.b
METAL2_ENCLOSURE = 0.005  # Mn.c
METAL2_ENDCAP = 0.05      # Mn.c1
METAL2_AREA = 0.144       # Mn.d
METAL2_WIDE_SPACE = 0.24  # Mn.e, beside a line wider than 0.195 um over a run of more than 1 um
# half the height of the Metal2 pad that the platform's power grid puts on a rail under each strap (a 2.2 um
# by 0.29 um Via1 array)
RAIL_VIA_HALF = 0.145
GATE_CONTACT_L = 0.30     # narrowest gate that holds its own contact

PAD = CONT + 2 * POLY_CONT_ENCLOSURE
PATCH_HALF = CONT / 2 + METAL_ENDCAP
GRID = 0.005

# Metal2 and Via1 are not in the row template, because a cell uses them only where Metal1 cannot finish a net
METAL2_LAYER = (10, 0)
VIA1_LAYER = (19, 0)

# same-layer spacing; a Metal1 shape wider than 0.3 um (a rail) keeps M1.e along a parallel run over 1 um
SPACING = {"activ": ACTIV_SPACE, "poly": POLY_SPACE, "m1": METAL_SPACE, "cont": CONT_SPACE,
           "via": VIA_SPACE, "m2": METAL2_SPACE}
WIDE_METAL = 0.3
WIDE_RUN = 1.0


class LayoutError(Exception):
    pass


class PinError(LayoutError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


@dataclass
class Shape:
    layer: str
    net: str
    x0: float
    y0: float
    x1: float
    y1: float
    drawn: bool = True

    def moved(self, dx):
        return Shape(self.layer, self.net, snap(self.x0 + dx), self.y0, snap(self.x1 + dx), self.y1, self.drawn)

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return min(self.x1 - self.x0, self.y1 - self.y0)


def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a.x0 < b.x1 - 1e-9 and b.x0 < a.x1 - 1e-9 and a.y0 < b.y1 - 1e-9 and b.y0 < a.y1 - 1e-9


def touches(a, b):
    return a.x0 <= b.x1 + 1e-9 and b.x0 <= a.x1 + 1e-9 and a.y0 <= b.y1 + 1e-9 and b.y0 <= a.y1 + 1e-9


def space(a, b):
    """Least distance between two shapes of one layer on different nets."""
    rule = SPACING[a.layer]
    if a.layer == "m1" and (a.width > WIDE_METAL or b.width > WIDE_METAL):
        run = max(min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0))
        if run > WIDE_RUN:
            rule = METAL_WIDE_SPACE
    return rule


class Board:
    """The shapes placed so far, filed in square buckets, with the spacing checks that new shapes must pass."""

    BUCKET = 0.5
    REACH = 0.25
    # a shape longer than this (a rail) is kept apart and checked against every query
    LONG = 20.0

    def __init__(self, shapes=()):
        self.items = []
        self.buckets = {}
        self.long = []
        for shape in shapes:
            self.add(shape)

    def _span(self, x0, y0, x1, y1):
        size = self.BUCKET
        return [(i, j) for i in range(math.floor(x0 / size), math.floor(x1 / size) + 1)
                for j in range(math.floor(y0 / size), math.floor(y1 / size) + 1)]

    def add(self, shape):
        self.items.append(shape)
        if shape.x1 - shape.x0 > self.LONG:
            self.long.append(shape)
            return
        for key in self._span(shape.x0, shape.y0, shape.x1, shape.y1):
            self.buckets.setdefault(key, []).append(shape)

    def every(self):
        return list(self.items)

    def remove(self, shape):
        self.items = [other for other in self.items if other is not shape]
        if shape.x1 - shape.x0 > self.LONG:
            self.long = [other for other in self.long if other is not shape]
            return
        for key in self._span(shape.x0, shape.y0, shape.x1, shape.y1):
            self.buckets[key] = [other for other in self.buckets[key] if other is not shape]

    def extend(self, shapes):
        for shape in shapes:
            self.add(shape)

    def near(self, shape, margin=0.5):
        seen = set()
        x0, x1, y0, y1 = shape.x0 - margin, shape.x1 + margin, shape.y0 - margin, shape.y1 + margin
        for key in self._span(x0, y0, x1, y1):
            for other in self.buckets.get(key, ()):
                if id(other) in seen:
                    continue
                seen.add(id(other))
                if other.x1 >= x0 and other.x0 <= x1 and other.y1 >= y0 and other.y0 <= y1:
                    yield other
        for other in self.long:
            if other.x1 >= x0 and other.x0 <= x1 and other.y1 >= y0 and other.y0 <= y1:
                yield other

    def conflict(self, shape, company=()):
        """The first placed shape that the new shape violates, or None.

        Shapes of other nets keep their spacing, shapes of the same net touch or keep it (no notch), new GatPoly
        keeps Gat.d from every diffusion, and a new contact keeps Cnt.e from it.
        """
        # every rule checked here reaches less than REACH, so nothing farther can be violated
        near = list(self.near(shape, self.REACH))
        for other in near:
            if other.layer == shape.layer:
                if other.net != shape.net:
                    if gap(shape, other) < space(shape, other) - 1e-9:
                        return other
                elif notched(shape, other, near + list(company)):
                    return other
            elif shape.layer == "poly" and other.layer == "activ":
                if gap(shape, other) < POLY_ACTIV - 1e-9:
                    return other
            elif shape.layer == "cont" and other.layer == "activ" and shape.net != "diffusion":
                if gap(shape, other) < POLY_CONT_ACTIV - 1e-9:
                    return other
        return None


CUTS = ("cont", "via")


def notched(shape, other, thirds):
    """Whether two shapes of one net and layer stand closer than their spacing without forming one polygon: cuts
    that are not the same cut, or pieces of metal whose gap no third piece fills (a notch)."""
    if shape.layer in CUTS:
        return shape.box != other.box and gap(shape, other) < space(shape, other) - 1e-9
    if touches(shape, other) or gap(shape, other) >= space(shape, other) - 1e-9:
        return False
    x0, x1 = sorted((max(shape.x0, other.x0), min(shape.x1, other.x1)))
    y0, y1 = sorted((max(shape.y0, other.y0), min(shape.y1, other.y1)))
    return not any(third.layer == shape.layer and third.net == shape.net and third.x0 <= x0 + 1e-9 and
                   third.x1 >= x1 - 1e-9 and third.y0 <= y0 + 1e-9 and third.y1 >= y1 - 1e-9 for third in thirds)


def clash_within(shapes):
    """The first pair of one candidate's own shapes that stand too close: other nets within their spacing, or one
    net's pieces with a notch or cuts too near. None where the shapes keep the rules among themselves."""
    for index, shape in enumerate(shapes):
        for other in shapes[:index]:
            if other.layer != shape.layer:
                continue
            if other.net != shape.net:
                if gap(shape, other) < space(shape, other) - 1e-9:
                    return shape, other
            elif notched(shape, other, shapes):
                return shape, other
    return None
