import math

from upd.draw.rules import (METAL2_ENCLOSURE, METAL2_ENDCAP, METAL2_SPACE, VIA, VIA_ENCLOSURE, VIA_ENDCAP, VIA_SPACE,
                            Board, Shape, gap, snap)

# the Metal1 and Metal2 pads of the kit's single-cut Via1 (Via1_XX, Via1_XY, Via1_YX and Via1_YY), as half sizes
METAL1_PADS = ((VIA / 2 + VIA_ENDCAP, VIA / 2 + VIA_ENCLOSURE), (VIA / 2 + VIA_ENCLOSURE, VIA / 2 + VIA_ENDCAP))
METAL2_PADS = ((VIA / 2 + METAL2_ENDCAP, VIA / 2 + METAL2_ENCLOSURE),
               (VIA / 2 + METAL2_ENCLOSURE, VIA / 2 + METAL2_ENDCAP))
LEAST_POINTS = 2


def _pad(layer, net, x, y, half_x, half_y):
    return Shape(layer, net, snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))


class Landings:
    """Where a router can drop a Via1 onto a port's Metal1: a crossing of the template's tracks on the port's metal
    at which one of the kit's Via1 forms keeps the kit's spacing, with its Metal1 pad to every other net, with its
    Metal2 pad and its cut to every Metal2 shape and via of the cell (the LEF gives the router all Metal2 as OBS,
    whatever its net). The crossings on a cell's sides are not used, so a pad on an inner crossing stays clear of
    the next cell.

    The board holds every shape of the cell with the rails; left is the cell's left side and the tracks lie at
    whole sites from it."""

    def __init__(self, board, frame, left):
        self.board = board
        self.frame = frame
        self.left = left

    def pads(self, net, x, y, company=()):
        """The Metal1 pad, cut and Metal2 pad of a Via1 that lands at (x, y), or None where no form fits."""
        cut = _pad("via", net, x, y, VIA / 2, VIA / 2)
        near = [other for other in self.board.near(cut, 0.5) if other.layer in ("m2", "via")]
        if any(other.layer == "via" and gap(cut, other) < VIA_SPACE - 1e-9 for other in near):
            return None
        upper = next((pad for pad in (_pad("m2", net, x, y, *half) for half in METAL2_PADS)
                      if not any(other.layer == "m2" and gap(pad, other) < METAL2_SPACE - 1e-9 for other in near)),
                     None)
        if upper is None:
            return None
        for half in METAL1_PADS:
            pad = _pad("m1", net, x, y, *half)
            if self.board.conflict(pad, company) is None:
                return [pad, cut, upper]
        return None

    def crossings(self, shape):
        """The track crossings on a shape."""
        site, pitch = self.frame.site, self.frame.pitch_y
        first = max(1, math.ceil((shape.x0 - self.left) / site - 1e-6))
        last = math.floor((shape.x1 - self.left) / site + 1e-6)
        low = max(1, math.ceil(shape.y0 / pitch - 1e-6))
        high = min(math.floor(shape.y1 / pitch + 1e-6), int(round(self.frame.height / pitch)) - 1)
        return [(snap(self.left + k * site), snap(j * pitch)) for k in range(first, last + 1)
                for j in range(low, high + 1)]

    def points(self, net, own, company=()):
        """The landing points on the given Metal1 shapes of a net."""
        found = []
        for shape in own:
            for x, y in self.crossings(shape):
                if (x, y) not in found and self.pads(net, x, y, company) is not None:
                    found.append((x, y))
        return sorted(found)


def points(shapes, width, frame, nets):
    """The landing points of each net of a finished cell, as {net: [(x, y), ...]}."""
    rails = [Shape("m1", name, 0.0, y0, width, y1) for name, (y0, y1) in frame.rails.items()]
    landings = Landings(Board(list(shapes) + rails), frame, 0.0)
    return {net: landings.points(net, [s for s in shapes if s.layer == "m1" and s.net == net]) for net in nets}
