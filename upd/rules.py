import bisect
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
    """The shapes placed so far, sorted by left edge, with the spacing checks that new shapes must pass."""

    REACH = 4.0

    def __init__(self, shapes=()):
        self.shapes = []
        self.keys = []
        self.long = []
        for shape in shapes:
            self.add(shape)

    def add(self, shape):
        if shape.x1 - shape.x0 > self.REACH:
            self.long.append(shape)
            return
        index = bisect.bisect(self.keys, shape.x0)
        self.keys.insert(index, shape.x0)
        self.shapes.insert(index, shape)

    def every(self):
        return self.shapes + self.long

    def remove(self, shape):
        if any(other is shape for other in self.long):
            self.long = [other for other in self.long if other is not shape]
            return
        index = next(k for k, other in enumerate(self.shapes) if other is shape)
        del self.shapes[index]
        del self.keys[index]

    def extend(self, shapes):
        for shape in shapes:
            self.add(shape)

    def near(self, shape, margin=0.5):
        low = bisect.bisect_left(self.keys, shape.x0 - self.REACH - margin)
        high = bisect.bisect_right(self.keys, shape.x1 + margin)
        for index in range(low, high):
            other = self.shapes[index]
            if other.x1 >= shape.x0 - margin and other.y1 >= shape.y0 - margin and other.y0 <= shape.y1 + margin:
                yield other
        for other in self.long:
            if other.x1 >= shape.x0 - margin and other.x0 <= shape.x1 + margin and \
                    other.y1 >= shape.y0 - margin and other.y0 <= shape.y1 + margin:
                yield other

    def conflict(self, shape, company=()):
        """The first placed shape that the new shape violates, or None.

        Shapes of other nets keep their spacing, shapes of the same net touch or keep it (no notch), new GatPoly
        keeps Gat.d from every diffusion, and a new contact keeps Cnt.e from it.
        """
        for other in self.near(shape):
            if other.layer == shape.layer:
                if other.net != shape.net:
                    if gap(shape, other) < space(shape, other) - 1e-9:
                        return other
                elif not touches(shape, other) and gap(shape, other) < space(shape, other) - 1e-9:
                    # two pieces of one net that a third one joins form one polygon with a concave corner
                    thirds = list(self.near(shape)) + list(company)
                    if not any(third.layer == shape.layer and third.net == shape.net and touches(third, shape)
                               and touches(third, other) for third in thirds):
                        return other
            elif shape.layer == "poly" and other.layer == "activ":
                if gap(shape, other) < POLY_ACTIV - 1e-9:
                    return other
            elif shape.layer == "cont" and other.layer == "activ" and shape.net != "diffusion":
                if gap(shape, other) < POLY_CONT_ACTIV - 1e-9:
                    return other
        return None
