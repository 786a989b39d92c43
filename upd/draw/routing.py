from dataclasses import dataclass, field

from upd.draw.rules import (CONT, METAL2_ENCLOSURE, METAL2_ENDCAP, METAL2_SPACE, METAL2_WIDE_SPACE, METAL2_WIDTH,
                            METAL_AREA, METAL_ENDCAP, RAIL_VIA_HALF, METAL_SPACE, METAL_WIDE_SPACE, METAL_WIDTH, PAD,
                            PATCH_HALF, VIA, VIA_ENCLOSURE, VIA_ENDCAP, Board, LayoutError, Shape, clash_within, gap,
                            snap, space, up)

HALF_WIRE = METAL_WIDTH / 2
HALF_PAD = PAD / 2
HALF_CONT = CONT / 2
# the Metal1 under a via: V1.c on the sides and an end cap above and below
LANDING_Y = VIA / 2 + VIA_ENDCAP
LANDING_X = VIA / 2 + VIA_ENCLOSURE
# a landing that stands alone on a gate contact is wide or tall enough for M1.d
LANDINGS_ALONE = ((up(METAL_AREA / (4 * LANDING_Y)), LANDING_Y), (LANDING_X, up(METAL_AREA / (4 * LANDING_X))))
HALF_TRUNK = METAL2_WIDTH / 2
Y_STEP = 0.01
# upper wires of a split net that are tried against every lower wire, which bound the time that a net with no
# Metal1 route takes
SPLIT_TRIES = 8
# steps of the search over all Metal2 nets, and the span past which a net tries the outer heights first
METAL2_STEPS = 200000
LONG_SPAN = 4.0
# via heights tried on each terminal of a Metal2 net, nearest to its wire first
LANDING_STEP = 0.05
LANDING_TRIES = 12
# longest poly bridge, about one contacted pitch of diffusion, so that a bridge never carries a net along the cell
BRIDGE_REACH = 0.8


@dataclass
class Terminal:
    """Where a net meets a device: a strap or a diffusion region (Metal1) or a gate strip (GatPoly)."""
    net: str
    kind: str                 # strap, region or gate
    x0: float
    x1: float
    y0: float = 0.0
    y1: float = 0.0
    column: object = None
    row: object = None        # the row of a region or of a split gate, None for a joined gate
    strips: list = field(default_factory=list)
    shape: object = None      # the Metal1 across the band of a strap
    parts: tuple = ()         # the NMOS and PMOS regions of a strap

    @property
    def centre(self):
        return snap((self.x0 + self.x1) / 2)


@dataclass
class Access:
    shapes: list
    left: float
    right: float


def _shape(layer, net, x0, y0, x1, y1):
    return Shape(layer, net, snap(x0), snap(y0), snap(x1), snap(y1))


def metal_access(terminal, y):
    """A Metal1 stub from a strap or region to a wire at y, or nothing where the metal already crosses y."""
    net = terminal.net
    if terminal.y0 + HALF_WIRE <= y <= terminal.y1 - HALF_WIRE:
        return [Access([], terminal.x0, terminal.x1)]
    if y > terminal.y1 - HALF_WIRE:
        stub = _shape("m1", net, terminal.x0, terminal.y1 - 0.01, terminal.x1, y + HALF_WIRE)
    else:
        stub = _shape("m1", net, terminal.x0, y - HALF_WIRE, terminal.x1, terminal.y0 + 0.01)
    return [Access([stub], terminal.x0, terminal.x1)]


def _contact(net, cx, y):
    return _shape("cont", net, cx - HALF_CONT, y - HALF_CONT, cx + HALF_CONT, y + HALF_CONT)


def _extension(net, strip, y):
    g0, g1, p0, p1 = strip
    out = []
    if y - HALF_PAD < p0:
        out.append(_shape("poly", net, g0, y - HALF_PAD, g1, p0 + 0.01))
    if y + HALF_PAD > p1:
        out.append(_shape("poly", net, g0, p1 - 0.01, g1, y + HALF_PAD))
    return out


def gate_access(terminal, y, remote):
    """Ways to contact a gate at y: a pad on one of its strips in several positions, or a pad at another
    terminal's x joined to the nearest strip by a GatPoly bar (a poly bridge)."""
    net = terminal.net
    out = []
    for strip in terminal.strips:
        g0, g1 = strip[0], strip[1]
        extension = _extension(net, strip, y)
        if g1 - g0 >= PAD - 1e-9:
            centres = [snap((g0 + g1) / 2)]
        else:
            centres = [snap(g1 - HALF_PAD), snap(g0 + HALF_PAD), snap((g0 + g1) / 2),
                       snap(g0 - HALF_PAD), snap(g1 + HALF_PAD)]
        # each pad with the M1.c1 end caps beside the contact, then above and below it for a contact between
        # two straps
        for patched in (False, True):
            for cx in centres:
                pad = _shape("poly", net, min(cx - HALF_PAD, g0), y - HALF_PAD, max(cx + HALF_PAD, g1), y + HALF_PAD)
                shapes = extension + [pad, _contact(net, cx, y)]
                if patched:
                    shapes.append(_shape("m1", net, cx - HALF_CONT, y - PATCH_HALF, cx + HALF_CONT, y + PATCH_HALF))
                    out.append(Access(shapes, cx - HALF_CONT, cx + HALF_CONT))
                else:
                    out.append(Access(shapes, cx - HALF_CONT - METAL_ENDCAP, cx + HALF_CONT + METAL_ENDCAP))

    for other in remote:
        strip = min(terminal.strips, key=lambda s: abs((s[0] + s[1]) / 2 - other.centre))
        g0, g1 = strip[0], strip[1]
        if min(abs(other.centre - g0), abs(other.centre - g1)) > BRIDGE_REACH:
            continue
        extension = _extension(net, strip, y)
        for offset in (0.0, 0.05, -0.05, 0.1, -0.1, 0.15, -0.15, 0.2, -0.2):
            cx = snap(other.centre + offset)
            bar = _shape("poly", net, min(cx - HALF_PAD, g0), y - HALF_PAD, max(cx + HALF_PAD, g1), y + HALF_PAD)
            out.append(Access(extension + [bar, _contact(net, cx, y)], cx - HALF_CONT - METAL_ENDCAP,
                              cx + HALF_CONT + METAL_ENDCAP))
    return out


class Deferred(LayoutError):
    """A net that Metal1 cannot finish, left for the Metal2 pass."""


@dataclass
class Route:
    net: str
    shapes: list
    layer: str


class Router:
    """Routes one net at a time on Metal1 over the shapes placed so far, then the nets that Metal1 could not finish
    together on Metal2."""

    def __init__(self, board, frame, path):
        self.board = board
        self.frame = frame
        self.path = path
        self.routes = []

    def fits(self, shapes):
        return clash_within(shapes) is None and all(self.board.conflict(shape, shapes) is None for shape in shapes)

    def ys(self, low, high, prefer):
        values = [snap(low + k * Y_STEP) for k in range(int(round((high - low) / Y_STEP)) + 1)]
        return sorted(values, key=lambda y: (abs(y - prefer), y))

    def limits(self):
        # a wire runs along a rail for more than 1 um, so it keeps M1.e from it
        bottom = self.frame.rails["VSS"][1] + METAL_WIDE_SPACE + HALF_WIRE
        top = self.frame.rails["VDD"][0] - METAL_WIDE_SPACE - HALF_WIRE
        return snap(bottom), snap(top)

    def _join(self, net, options, y, layer, half):
        """The ways in at both ends of the net are tried in pairs, each inner terminal takes its first way in, and
        the first pair whose wire fits is kept."""
        fitting = []
        for choices in options:
            kept = [access for access in choices if self.fits(access.shapes)][:12]
            if not kept:
                return None
            fitting.append(kept)
        order = sorted(range(len(fitting)), key=lambda k: (fitting[k][0].left + fitting[k][0].right) / 2)
        first, last = order[0], order[-1]
        inner = [fitting[k][0] for k in order[1:-1]]
        for a in fitting[first]:
            for b in (fitting[last] if last != first else [a]):
                chosen = [a, b] + inner if last != first else [a] + inner
                wire = _shape(layer, net, min(c.left for c in chosen), y - half, max(c.right for c in chosen), y + half)
                # each way in was checked alone, so the ways of two terminals are checked against each other here
                shapes = [shape for c in chosen for shape in c.shapes] + [wire]
                if self.fits([wire]) and clash_within(shapes) is None:
                    return shapes
        return None

    def track(self, net, terminals, y, bridges=False):
        """Every terminal reached at y and joined by one Metal1 wire, or None."""
        options = []
        for terminal in terminals:
            if terminal.kind == "gate":
                remote = [t for t in terminals if t.kind != "gate"] if bridges else []
                options.append(gate_access(terminal, y, remote))
            else:
                options.append(metal_access(terminal, y))
        return self._join(net, options, y, "m1", HALF_WIRE)

    def trunk(self, net, terminals, y):
        """Every terminal reached by a via and joined by one Metal2 wire at y, or None. A via sits at y where the
        terminal's metal reaches it, else at the nearest height that the metal or a gate pad reaches, joined to
        the wire by a Metal2 drop."""
        options = []
        for terminal in terminals:
            choices = []
            for height in self.landings(terminal, y):
                if terminal.kind == "gate":
                    for access in gate_access(terminal, height, []):
                        cx = snap((access.left + access.right) / 2)
                        for half_x, half_y in LANDINGS_ALONE:
                            choices.append(self._drop(net, access.shapes, cx, height, y, half_x, half_y))
                else:
                    stub = metal_access(terminal, height)[0].shapes
                    choices.append(self._drop(net, stub, terminal.centre, height, y))
            options.append(choices)
        return self._join(net, options, y, "m2", HALF_TRUNK)

    def landings(self, terminal, y):
        """Heights for a terminal's via: y itself first, then heights inside the terminal's own metal or, for a
        gate, inside its island's band, nearest first."""
        out = [y]
        if terminal.kind == "gate":
            column = terminal.column
            # a column with one row is bounded by the rail on its other side
            low = max((row.activ_y()[1] for row in column.rows if row.kind == "nmos"),
                      default=self.frame.rails["VSS"][1]) + METAL_SPACE + LANDING_Y
            high = min((row.activ_y()[0] for row in column.rows if row.kind == "pmos"),
                       default=self.frame.rails["VDD"][0]) - METAL_SPACE - LANDING_Y
        else:
            low, high = terminal.y0 + LANDING_Y, terminal.y1 - LANDING_Y
        if low <= high:
            steps = int((high - low) / LANDING_STEP + 1e-6)
            inside = [snap(low + k * LANDING_STEP) for k in range(steps + 1)] + [snap(high)]
            out += sorted(inside, key=lambda h: (abs(h - y), h))[:LANDING_TRIES]
        return list(dict.fromkeys(out))

    def _drop(self, net, shapes, cx, height, y, half_x=LANDING_X, half_y=LANDING_Y):
        via = _shape("via", net, cx - VIA / 2, height - VIA / 2, cx + VIA / 2, height + VIA / 2)
        landing = _shape("m1", net, cx - half_x, height - half_y, cx + half_x, height + half_y)
        extra = [landing, via]
        if abs(height - y) > 1e-9:
            # the drop's far end is the via's endcap (M2.c1), because its sides are enclosed by only M2.c
            cap = VIA / 2 + METAL2_ENDCAP
            low = height - cap if height < y else y - HALF_TRUNK
            high = height + cap if height > y else y + HALF_TRUNK
            extra.append(_shape("m2", net, cx - VIA / 2 - METAL2_ENCLOSURE, low,
                                cx + VIA / 2 + METAL2_ENCLOSURE, high))
        return Access(list(shapes) + extra, cx - VIA / 2 - METAL2_ENDCAP, cx + VIA / 2 + METAL2_ENDCAP)

    def route(self, net, terminals, prefer):
        """Routes a net on Metal1, or raises Deferred for the Metal2 pass."""
        straps = [t for t in terminals if t.kind == "strap"]
        if len(terminals) == 1 and straps:
            return self.commit(Route(net, [], "m1"), straps)
        low, high = self.limits()
        # poly bridges only where no pad on the gate's own strip serves, because a bridge takes band room
        for bridges in (False, True):
            for y in self.ys(low, high, prefer):
                shapes = self.track(net, terminals, y, bridges)
                if shapes is not None:
                    return self.commit(Route(net, shapes, "m1"), straps)

        for bridges in (False, True):
            shapes = self.split(net, terminals, low, high, bridges)
            if shapes is not None:
                return self.commit(Route(net, shapes, "m1"), straps)

        if len(terminals) == 2 and len(straps) == 1 and any(t.kind == "gate" for t in terminals):
            shapes = self.loop(net, straps[0], next(t for t in terminals if t.kind == "gate"))
            if shapes is not None:
                return self.commit(Route(net, shapes, "m1"))
        raise Deferred(f"{self.path}: net {net}: no Metal1 route reaches all {len(terminals)} of its terminals")

    def metal2_span(self):
        """The heights that a cell's Metal2 may take. A block's power grid puts a wide Metal2 pad on each rail under
        every strap, wherever the cell stands, so Metal2 keeps Mn.e from that pad."""
        low = snap(sum(self.frame.rails["VSS"]) / 2 + RAIL_VIA_HALF + METAL2_WIDE_SPACE)
        high = snap(sum(self.frame.rails["VDD"]) / 2 - RAIL_VIA_HALF - METAL2_WIDE_SPACE)
        return low, high

    def within_span(self, shapes):
        low, high = self.metal2_span()
        return all(low - 1e-9 <= shape.y0 and shape.y1 <= high + 1e-9 for shape in shapes if shape.layer == "m2")

    def heights(self, nets=()):
        """Metal2 wire heights at the Metal2 pitch, within metal2_span. The grid starts from the lowest via height
        of the strap whose metal starts highest, so that as many wires as possible land on it with no drop, and a
        second grid half a pitch off follows it."""
        pitch = METAL2_WIDTH + METAL2_SPACE
        low, high = self.metal2_span()
        low, high = snap(low + HALF_TRUNK), snap(high - HALF_TRUNK)
        anchors = [t.y0 + LANDING_Y for _, terminals in nets for t in terminals if t.kind == "strap"]
        anchor = max(anchors) if anchors else low
        out = []
        for start in (anchor, anchor + pitch / 2):
            while start - pitch >= low - 1e-9:
                start -= pitch
            y = start
            while y <= high + 1e-9:
                out.append(snap(y))
                y += pitch
        return out

    def metal2(self, nets):
        """Routes the nets that Metal1 could not finish, together, each on one Metal2 wire with drops to its
        terminals. Each net's wire is first drawn at every height against the Metal1 already placed; then a
        search picks one height for each net so that no two nets' shapes clash, going back over earlier choices
        up to a fixed count of steps. Nets that span most go first and try the heights farthest from the band
        first, which leaves the heights that the short straps of a multiplexer reach to the nets that land there."""
        order = sorted(nets, key=lambda item: -(max(t.x1 for t in item[1]) - min(t.x0 for t in item[1])))
        heights = self.heights(nets)
        middle = self.frame.height / 2
        choices, missing = [], []
        for net, terminals in order:
            span = max(t.x1 for t in terminals) - min(t.x0 for t in terminals)
            outer = span > LONG_SPAN
            found = []
            for y in sorted(heights, key=lambda h: (-abs(h - middle) if outer else abs(h - middle), h)):
                shapes = self.trunk(net, terminals, y)
                if shapes is not None and self.within_span(shapes):
                    found.append(shapes)
            if not found:
                missing.append((net, terminals))
            choices.append(found)
        if missing:
            net, terminals = missing[0]
            error = LayoutError(f"{self.path}: net {net}: no Metal2 height reaches all {len(terminals)} of its "
                                f"terminals")
            error.net = net
            error.columns = sorted({t.column.index for _, every in missing for t in every if t.column is not None})
            raise error

        clashes = {}

        def clash(a, i, b, j):
            key = (a, i, b, j)
            if key not in clashes:
                clashes[key] = any(x.layer == y.layer and gap(x, y) < space(x, y) - 1e-9
                                   for x in choices[a][i] for y in choices[b][j]
                                   if x.x0 < y.x1 + 1.0 and y.x0 < x.x1 + 1.0)
            return clashes[key]

        picked = []
        steps = [METAL2_STEPS]
        deepest = [0]

        def place(index):
            if index == len(order):
                return True
            deepest[0] = max(deepest[0], index)
            for option in range(len(choices[index])):
                if steps[0] == 0:
                    return False
                steps[0] -= 1
                if any(clash(index, option, earlier, chosen) for earlier, chosen in enumerate(picked)):
                    continue
                picked.append(option)
                if place(index + 1):
                    return True
                picked.pop()
            return False

        if not place(0):
            net, terminals = order[deepest[0]]
            error = LayoutError(f"{self.path}: net {net}: no Metal2 height reaches all {len(terminals)} of its "
                                f"terminals beside the other {len(order) - 1} Metal2 nets")
            error.net = net
            raise error
        for index, ((net, terminals), option) in enumerate(zip(order, picked)):
            straps = [t for t in terminals if t.kind == "strap"]
            self.commit(Route(net, choices[index][option], "m2"), straps)

    def loop(self, net, strap, gate):
        """The strap's two diffusions reach the gate on two wires, one from each row, joined by a Metal1 bar on the
        gate's contact, so that the band at the strap stays free for another net's pad between the wires."""
        n, p = strap.parts
        self.board.remove(strap.shape)
        try:
            for y_low in self.ys(n.y1 + METAL_SPACE + HALF_WIRE, p.y0, n.y1):
                # the wires keep to the rows, so that the window between them holds a pad and its via
                for y_high in self.ys(y_low + 0.5, p.y0 - METAL_SPACE - HALF_WIRE + 0.001, p.y0):
                    middle = snap((y_low + y_high) / 2)
                    for access in gate_access(gate, middle, []):
                        cx = snap((access.left + access.right) / 2)
                        x0, x1 = min(strap.x0, cx - HALF_WIRE), max(strap.x1, cx + HALF_WIRE)
                        shapes = access.shapes + [
                            _shape("m1", net, n.x0, n.y1 - 0.01, n.x1, y_low + HALF_WIRE),
                            _shape("m1", net, p.x0, y_high - HALF_WIRE, p.x1, p.y0 + 0.01),
                            _shape("m1", net, x0, y_low - HALF_WIRE, x1, y_low + HALF_WIRE),
                            _shape("m1", net, x0, y_high - HALF_WIRE, x1, y_high + HALF_WIRE),
                            _shape("m1", net, cx - HALF_WIRE, y_low - HALF_WIRE, cx + HALF_WIRE, y_high + HALF_WIRE)]
                        if self.fits(shapes):
                            return shapes
        finally:
            self.board.add(strap.shape)
        return None

    def commit(self, route, straps=()):
        # a strap is on the board from the start, so that no other net takes its place, and is drawn with its net
        straps = [strap for strap in straps if strap.shape is not None]
        for strap in straps:
            route.shapes.append(strap.shape)
        known = {id(strap.shape) for strap in straps}
        self.routes.append(route)
        self.board.extend(shape for shape in route.shapes if id(shape) not in known)
        return route

    def split(self, net, terminals, low, high, bridges):
        joints = [t for t in terminals if t.kind == "strap" or (t.kind == "gate" and t.row is None)]
        if not joints or len(terminals) < 3:
            return None
        middle = snap((low + high) / 2)
        for bridge in joints:
            above = [t for t in terminals if t is bridge or (t is not bridge and side(t) == "up")]
            below = [t for t in terminals if t is bridge or (t is not bridge and side(t) == "down")]
            if len(above) < 2 or len(below) < 2:
                continue
            # a strap reaches the wires through Metal1 stubs, which other nets' wires cannot cross, so its wires
            # stay next to the rows; a gate strip reaches them in GatPoly and takes the outer tracks
            inner = bridge.kind == "strap"
            tried = 0
            for y_up in self.ys(middle, high, middle if inner else high):
                if tried == SPLIT_TRIES:
                    break
                first = self.track(net, above, y_up, bridges)
                if first is None:
                    continue
                tried += 1
                trial = Board(self.board.every())
                trial.extend(first)
                saved, self.board = self.board, trial
                try:
                    for y_down in self.ys(low, middle, middle if inner else low):
                        second = self.track(net, below, y_down, bridges)
                        if second is not None:
                            return first + second
                finally:
                    self.board = saved
        return None


def side(terminal):
    """The side of the rows from which a terminal is reached when a net runs above and below them."""
    if terminal.row is not None:
        return "up" if terminal.row.kind == "pmos" else "down"
    return "up"
