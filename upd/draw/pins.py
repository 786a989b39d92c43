import math
from dataclasses import dataclass, field

from upd.draw.landing import LEAST_POINTS, Landings
from upd.draw.routing import HALF_PAD, _contact, _extension
from upd.draw.rules import METAL_AREA, METAL_WIDTH, PATCH_HALF, PinError, Shape, snap

# half widths of a bar along one track; a bar along a track line reaches PATCH_HALF past its end crossings, so
# that a contact under one of them has its Metal1 end caps
BAR_HALVES = (0.08, 0.105, 0.145)
# how far from its net's metal or gate a bar's track may lie
BAR_REACH = 0.6
# a bar along a track reaches this far past its end crossings, so that each lies well inside it
BAR_MARGIN = 0.04
HALF_WIRE = METAL_WIDTH / 2


@dataclass
class Pin:
    """A port's pin: the shapes added so that a router can land on the port, and its landing points."""
    net: str
    added: list = field(default_factory=list)
    points: list = field(default_factory=list)
    reserved: list = field(default_factory=list)
    dropped: list = field(default_factory=list)

    def moved(self, dx):
        return Pin(self.net, [shape.moved(dx) for shape in self.added],
                   [(snap(x + dx), y) for x, y in self.points])


def _area(shapes):
    metal = [s for s in shapes if s.layer == "m1"]
    area = sum((s.x1 - s.x0) * (s.y1 - s.y0) for s in metal)
    for index, first in enumerate(metal):
        for second in metal[index + 1:]:
            wide = min(first.x1, second.x1) - max(first.x0, second.x0)
            tall = min(first.y1, second.y1) - max(first.y0, second.y0)
            if wide > 0 and tall > 0:
                area -= wide * tall
    return round(area, 6)


def _islands_hold_area(shapes):
    """Whether every piece of Metal1 that the shapes form holds the Metal1 least area (M1.d)."""
    import klayout.db as db

    region = db.Region()
    for shape in shapes:
        region.insert(db.Box(*(round(value * 1000) for value in shape.box)))
    least = round(METAL_AREA * 1e6)
    return all(polygon.area() >= least - 1 for polygon in region.merged().each())


def _lines(frame):
    return [snap(j * frame.pitch_y) for j in range(1, int(round(frame.height / frame.pitch_y)))]


def layouts(frame, left, x0, x1, count):
    """Sets of `count` crossings near the span x0..x1, either along one track or along one track line, each with
    the bar that holds them as (x0, y0, x1, y1) for every bar width."""
    lines = _lines(frame)
    first = max(1, math.ceil((x0 - BAR_REACH - left) / frame.site - 1e-6))
    last = math.floor((x1 + BAR_REACH - left) / frame.site + 1e-6)
    tracks = [snap(left + k * frame.site) for k in range(first, last + 1)]
    out = []
    for x in tracks:
        for j in range(len(lines) - count + 1):
            low, high = lines[j], lines[j + count - 1]
            margin = HALF_WIRE if count == 1 else BAR_MARGIN
            for half in BAR_HALVES:
                out.append((snap(x - half), snap(low - margin), snap(x + half), snap(high + margin)))
    if count > 1:
        for k in range(len(tracks) - count + 1):
            for y in lines:
                out.append((snap(tracks[k] - PATCH_HALF), snap(y - HALF_WIRE),
                            snap(tracks[k + count - 1] + PATCH_HALF), snap(y + HALF_WIRE)))
    return out


def _joined(net, bar, shape):
    """The bar grown to meet one of the net's shapes, with a stub where the two stand apart, as a list of shapes;
    None where they cannot meet without a neck or a notch."""
    x0, y0, x1, y1 = bar
    wide = min(x1, shape.x1) - max(x0, shape.x0)
    tall = min(y1, shape.y1) - max(y0, shape.y0)
    if wide >= min(METAL_WIDTH, shape.x1 - shape.x0) - 1e-9:
        # above or below the shape, the bar grows to overlap it
        return [Shape("m1", net, x0, min(y0, snap(shape.y1 - 0.01)), x1, max(y1, snap(shape.y0 + 0.01)))]
    if tall >= min(METAL_WIDTH, shape.y1 - shape.y0) - 1e-9:
        return [Shape("m1", net, min(x0, snap(shape.x1 - 0.01)), y0, max(x1, snap(shape.x0 + 0.01)), y1)]
    apart = max(x0 - shape.x1, shape.x0 - x1)
    if apart < -1e-9 or apart > BAR_REACH + 1e-9:
        return None
    # beside the shape, the bar reaches into its height by a wire width, and a stub joins the two over the whole
    # height that they share, so that no notch is left between them
    y0, y1 = min(y0, snap(shape.y1 - METAL_WIDTH)), max(y1, snap(shape.y0 + METAL_WIDTH))
    low, high = max(y0, shape.y0), min(y1, shape.y1)
    if x0 >= shape.x1:
        stub = Shape("m1", net, max(shape.x0, snap(shape.x1 - METAL_WIDTH)), low, min(x1, snap(x0 + METAL_WIDTH)), high)
    else:
        stub = Shape("m1", net, max(x0, snap(x1 - METAL_WIDTH)), low, min(shape.x1, snap(shape.x0 + METAL_WIDTH)), high)
    return [Shape("m1", net, x0, y0, x1, y1), stub]


def bars(net, own, frame, left, count):
    """Candidate pins that join a bar holding `count` crossings to the net's Metal1."""
    out = []
    for shape in own:
        for bar in layouts(frame, left, shape.x0, shape.x1, count):
            shapes = _joined(net, bar, shape)
            if shapes is not None:
                out.append(shapes)
    return out


def contacts(net, strips, frame, left, count):
    """Candidate pins on a gate of the net: a new contact on one of its GatPoly strips under a crossing, with a
    GatPoly bar from the strip where the crossing misses it, and a Metal1 bar that holds `count` crossings."""
    out = []
    for strip in strips:
        g0, g1 = strip[0], strip[1]
        for bar in layouts(frame, left, g0, g1, count):
            x0, y0, x1, y1 = bar
            inside = [line for line in _lines(frame) if y0 < line < y1]
            heights = sorted(set(inside) | {snap((a + b) / 2) for a, b in zip(inside, inside[1:])})
            xs = sorted({snap((x0 + x1) / 2), snap(x0 + PATCH_HALF), snap(x1 - PATCH_HALF)})
            for cx, y in ((x, height) for x in xs for height in heights):
                if not (x0 <= cx - HALF_WIRE + 1e-9 and cx + HALF_WIRE <= x1 + 1e-9):
                    continue
                poly = _extension(net, strip, y) + [
                    Shape("poly", net, snap(min(cx - HALF_PAD, g0)), snap(y - HALF_PAD),
                          snap(max(cx + HALF_PAD, g1)), snap(y + HALF_PAD))]
                metal = Shape("m1", net, x0, min(y0, snap(y - PATCH_HALF)), x1, max(y1, snap(y + PATCH_HALF)))
                out.append(poly + [_contact(net, cx, y), metal])
    return out


def pin(net, own, board, frame, left, strips=(), lone=()):
    """The pin of one port: nothing added where the net's own metal already offers LEAST_POINTS landing points,
    else the candidate of least Metal1 that makes up the count and keeps the kit's rules; None where none does.

    lone holds the shapes of a contact that routing put on the port's only gate; where no candidate joins it, a
    contact of the pin's own takes its place and the lone one is dropped."""
    landings = Landings(board, frame, left)
    held = landings.points(net, own)
    if len(held) >= LEAST_POINTS:
        return Pin(net, [], held)
    chosen = _search(net, own, board, landings, held, frame, left, strips)
    if chosen is None and lone:
        trial = type(board)([shape for shape in board.every() if not any(shape is gone for gone in lone)])
        kept = [shape for shape in own if not any(shape is gone for gone in lone)]
        chosen = _search(net, kept, trial, Landings(trial, frame, left), [], frame, left, strips)
        if chosen is not None:
            chosen.dropped = list(lone)
    return chosen


def _search(net, own, board, landings, held, frame, left, strips):
    options = []
    for count in sorted({LEAST_POINTS - len(held), LEAST_POINTS}):
        options += bars(net, own, frame, left, count) + contacts(net, strips, frame, left, count)
    seen = set()
    candidates = []
    for shapes in options:
        key = tuple((s.layer, s.box) for s in shapes)
        if key not in seen:
            seen.add(key)
            candidates.append((_area(shapes), key, shapes))

    # a shape that meets another net's shape fails in every candidate, so each shape is checked once alone, and
    # again with its candidate's other shapes only where it comes near its own net
    alone = {}

    def clear(shape, company):
        key = (shape.layer, shape.box)
        if key not in alone:
            alone[key] = board.conflict(shape)
        found = alone[key]
        return found is None or (found.net == shape.net and board.conflict(shape, company) is None)

    for _, _, shapes in sorted(candidates, key=lambda item: item[:2]):
        if not all(clear(shape, shapes) for shape in shapes):
            continue
        metal = [shape for shape in shapes if shape.layer == "m1"]
        found = set(held) | set(landings.points(net, metal, shapes))
        if len(found) >= LEAST_POINTS and _islands_hold_area(own + metal):
            return Pin(net, shapes, sorted(found))
    return None


def place(ports, board, frame, start, body, least_sites, path, cell, strips=None, lone=None):
    """Pins for every port at each offset of the cell within one site, 5 nm apart; the offset that needs the
    fewest sites wins (the first of equals). Returns (offset, sites, {port: Pin})."""
    best = None
    failures = {port: 0 for port in ports}
    for step in range(int(round(frame.site / 0.005))):
        offset = snap(start + step * 0.005)
        left = -offset
        if best is not None and math.ceil((body + offset) / frame.site - 1e-6) >= best[1]:
            break
        trial = type(board)(board.every())
        found = {}
        # every port is tried at every offset, so that the port that fails most often is the one named
        for port in ports:
            own = [s for s in trial.every() if s.layer == "m1" and s.net == port]
            chosen = pin(port, own, trial, frame, left, (strips or {}).get(port, ()), (lone or {}).get(port, ()))
            if chosen is None:
                failures[port] += 1
                continue
            found[port] = chosen
            for shape in chosen.dropped:
                trial.remove(shape)
            trial.extend(chosen.added)
        if len(found) < len(ports):
            continue
        right = max([body] + [s.x1 + frame.clearance[s.layer] for p in found.values() for s in p.added
                              if s.layer in frame.clearance])
        sites = math.ceil((right + offset) / frame.site - 1e-6)
        if best is not None and sites >= best[1]:
            continue
        # a later pin can take a landing point of an earlier one, and a pad can reach past the right side, so
        # every port is counted again on the finished cell
        landings = Landings(trial, frame, left)
        for port in ports:
            own = [s for s in trial.every() if s.layer == "m1" and s.net == port]
            found[port].points = landings.points(port, own)
        lacking = [port for port in ports if len(found[port].points) < LEAST_POINTS]
        if lacking:
            failures[lacking[0]] += 1
            continue
        for port in ports:
            # the landing pads are kept as shapes that are never drawn, so that later routes keep clear of them
            pads = [landings.pads(port, x, y) for x, y in found[port].points[:LEAST_POINTS]]
            found[port].reserved = [Shape(pad.layer, port, *pad.box, False) for pair in pads for pad in pair]
        best = (offset, sites, found)
        if sites <= least_sites:
            break
    if best is None:
        short = max(ports, key=lambda port: failures[port])
        error = PinError(f"{path}: {cell}: pin {short} has no place on the {frame.site:g} um tracks with "
                         f"{LEAST_POINTS} points where a Via1 lands clear of the cell's other shapes")
        error.net = short
        raise error
    return best
