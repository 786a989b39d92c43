from dataclasses import dataclass, field

from upd import kit
from upd.draw.rules import (ACTIV_SPACE, CONT_SPACE, METAL_AREA, METAL_WIDTH, METAL_SPACE, METAL_WIDE_SPACE,
                            NWELL_N_SPACE, NWELL_P_ENCLOSURE, PAD, POLY_ACTIV, POLY_SPACE, POLY_WIDTH, PSD_N_SPACE,
                            PSD_NGATE_SPACE, PSD_P_ENCLOSURE, PSD_PGATE_ENCLOSURE, SPACING, LayoutError, Shape, down,
                            gap, snap, up)

RAILS = ("VDD", "VSS")
OUTER_TRACKS = 2

_measured = {}


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def measure(kind, width, length, gates):
    """Diffusion, gate strips and contact strips of one kit PCell, in um from its first gate's left edge."""
    key = (kind, width, length, gates)
    if key in _measured:
        return _measured[key]
    import klayout.db as db

    kit.load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    cell = layout.create_cell(kind, kit.PCELL_LIBRARY, {"w": _um(width), "l": _um(length), "ng": str(gates)})
    if cell is None:
        raise LayoutError(f"the kit's PCell library has no {kind} device")

    def region(number, datatype=0):
        index = layout.find_layer(number, datatype)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    activ, poly, cont, metal = region(1), region(5), region(6), region(8)
    um = layout.dbu
    activ_box = activ.bbox()
    channels = sorted((activ & poly).each(), key=lambda polygon: polygon.bbox().left)
    strips = sorted(poly.merged().each(), key=lambda polygon: polygon.bbox().left)
    if len(channels) != gates or len(strips) != gates:
        raise LayoutError(f"{kind} w={width} l={length} ng={gates}: the PCell drew {len(strips)} gates")
    if cont.is_empty():
        raise LayoutError(f"{kind} w={width} l={length} ng={gates}: the PCell drew no contacts")

    x_origin = strips[0].bbox().left
    y_origin = activ_box.bottom

    def box(b):
        return (snap((b.left - x_origin) * um), snap((b.bottom - y_origin) * um),
                snap((b.right - x_origin) * um), snap((b.top - y_origin) * um))

    regions = []
    for piece in sorted(metal.merged().each(), key=lambda polygon: polygon.bbox().left):
        inside = [box(c.bbox()) for c in cont.each() if piece.bbox().contains(c.bbox().center())]
        regions.append({"metal": box(piece.bbox()), "contacts": sorted(set(inside))})
    if len(regions) != gates + 1:
        raise LayoutError(f"{kind} w={width} l={length} ng={gates}: {len(regions)} contact strips, "
                          f"expected {gates + 1}")
    geometry = {
        "activ": box(activ_box),
        "gates": [(box(s.bbox())[0], box(s.bbox())[2]) for s in strips],
        "poly": (box(strips[0].bbox())[1], box(strips[0].bbox())[3]),
        "channel": (box(channels[0].bbox())[1], box(channels[0].bbox())[3]),
        "regions": regions,
        "origin": (snap(x_origin * um), snap(y_origin * um)),
    }
    _measured[key] = geometry
    return geometry


@dataclass
class Row:
    """One device drawn as one PCell: its diffusion regions carry source, drain, source, ... from left to right."""
    device: object
    geometry: dict
    mirrored: bool = False
    y: float = 0.0

    @property
    def kind(self):
        return self.device.kind

    @property
    def gate(self):
        return self.device.gate

    @property
    def nets(self):
        device = self.device
        return [device.source if k % 2 == 0 else device.drain for k in range(device.fingers + 1)]

    @property
    def span(self):
        return self.geometry["gates"][-1][1]

    def fx(self, x):
        return snap(self.span - x) if self.mirrored else x

    def xs(self, x0, x1):
        a, b = self.fx(x0), self.fx(x1)
        return min(a, b), max(a, b)

    def regions(self):
        out = []
        for net, region in zip(self.nets, self.geometry["regions"]):
            mx0, my0, mx1, my1 = region["metal"]
            x0, x1 = self.xs(mx0, mx1)
            contacts = []
            for c in region["contacts"]:
                cx0, cx1 = self.xs(c[0], c[2])
                contacts.append((cx0, c[1] + self.y, cx1, c[3] + self.y))
            out.append({"net": net, "metal": (x0, my0 + self.y, x1, my1 + self.y), "contacts": contacts})
        return out if not self.mirrored else out[::-1]

    def gates(self):
        return sorted(self.xs(a, b) for a, b in self.geometry["gates"])

    @property
    def height(self):
        return self.geometry["activ"][3]

    def activ_y(self):
        return self.y + self.geometry["activ"][1], self.y + self.geometry["activ"][3]

    def activ_x(self):
        return self.xs(self.geometry["activ"][0], self.geometry["activ"][2])

    def poly_y(self):
        return self.y + self.geometry["poly"][0], self.y + self.geometry["poly"][1]


@dataclass
class Column:
    """A PMOS above an NMOS. Joined when both have one gate net, so that one GatPoly strip crosses both rows."""
    index: int
    up: Row
    down: Row
    x: float = 0.0
    mirrored: bool = False
    island: int = 0
    inner: bool = False

    @property
    def rows(self):
        return [row for row in (self.down, self.up) if row is not None]

    @property
    def joined(self):
        return self.up is not None and self.down is not None and self.up.gate == self.down.gate

    @property
    def gate_net(self):
        return (self.up or self.down).gate

    @property
    def aligned(self):
        return self.joined and self.up.gates() == self.down.gates()

    def mirror(self, mirrored=True):
        self.mirrored = mirrored
        for row in self.rows:
            row.mirrored = mirrored

    def ends(self):
        """Nets of the left and right diffusion ends, as (PMOS, NMOS) pairs."""
        left = tuple(row.regions()[0]["net"] if row else None for row in (self.up, self.down))
        right = tuple(row.regions()[-1]["net"] if row else None for row in (self.up, self.down))
        return left, right

    def nets(self):
        return {region["net"] for row in self.rows for region in row.regions()}

    @property
    def name(self):
        return "/".join(row.device.name for row in self.rows)


def _pair(devices):
    """Pairs each PMOS with an NMOS: the transmission-gate partner first, then one with the same gate and drain, then
    one with the same gate. Each rule is tried on every PMOS before the next, so that a PMOS never takes by a weak
    rule the partner that another would take by a strong one. A device with no partner has a column of its own."""
    pmos = [d for d in devices if d.kind == "pmos"]
    nmos = [d for d in devices if d.kind == "nmos"]
    free = list(nmos)
    partner = {}
    rules = (lambda p, n: {n.drain, n.source} == {p.drain, p.source},
             lambda p, n: n.gate == p.gate and n.drain == p.drain,
             lambda p, n: n.gate == p.gate)
    for rule in rules:
        for p in pmos:
            if p.name in partner:
                continue
            match = next((n for n in free if rule(p, n)), None)
            if match is None:
                continue
            free.remove(match)
            if match.source != p.source and match.drain != p.drain and {match.drain, match.source} == {p.drain, p.source}:
                raise LayoutError(f"{p.name} and {match.name} join the same nets with source and drain swapped")
            partner[p.name] = match
    pairs = [(p, partner.get(p.name)) for p in pmos]
    pairs += [(None, n) for n in free]
    order = {d.name: k for k, d in enumerate(devices)}
    pairs.sort(key=lambda pair: min(order[d.name] for d in pair if d is not None))
    return pairs


def row(device):
    return Row(device, measure(device.kind, round(device.w, 3), device.l, device.fingers))


def _in_series(first, second):
    """True for two columns of one stack: one gate net, and each device's source is the next one's drain."""
    if not (first.joined and second.joined and first.gate_net == second.gate_net):
        return False
    return all(a.device.source == b.device.drain and a.device.source not in RAILS
               for a, b in ((first.up, second.up), (first.down, second.down)))


def columns(devices):
    """Columns in circuit order. A column is inner when it has split gates or its gate drives a split gate's net, so
    that its island keeps its rows near the band and its gate contacts can sit between the rows and the rails."""
    out = []
    for index, (p, n) in enumerate(_pair(devices)):
        out.append(Column(index, row(p) if p else None, row(n) if n else None))

    # a stack is placed from its rail end, so that its output comes last and meets the next stage's gate
    start = 0
    while start < len(out):
        end = start + 1
        while end < len(out) and _in_series(out[end - 1], out[end]):
            end += 1
        if end - start > 1 and not any(r.device.source in RAILS for r in out[start].rows):
            out[start:end] = out[start:end][::-1]
        start = end
    for index, column in enumerate(out):
        column.index = index

    # a column of one row has its gate contact in the band, as a joined one has, so its gate net does not make the
    # columns that it drives inner
    split = {row.gate for column in out if len(column.rows) == 2 and not column.joined for row in column.rows}
    for column in out:
        column.inner = not column.joined or column.gate_net in split
    return out


def shares(left, right):
    """True when the right end of one column and the left end of the next carry the same nets in both rows. A
    column shares only with one of its own kind (inner or not), because an inner island keeps its rows near the
    band."""
    if left.inner != right.inner:
        return False
    a, b = left.ends()[1], right.ends()[0]
    # a row that only one of the two columns has is free to end or start there
    both = [(x, y) for x, y in zip(a, b) if x is not None and y is not None]
    return bool(both) and all(x == y for x, y in both)


def _can_share(left, right):
    for mirrored in (False, True):
        right.mirror(mirrored)
        if shares(left, right):
            return mirrored
    right.mirror(False)
    return None


def order(columns_in, apart=frozenset()):
    """Columns in circuit order, each turned so that it shares diffusion with the one before wherever the nets
    meet. A column that cannot share is turned so that it shares with the next one, or else so that its drain
    faces the other pins of its drain net. A column whose index is in apart is never turned to share with the
    next one."""
    placed = []
    for k, column in enumerate(columns_in):
        if placed:
            mirrored = _can_share(placed[-1], column)
            if mirrored is not None:
                column.mirror(mirrored)
                placed.append(column)
                continue
        following = columns_in[k + 1] if k + 1 < len(columns_in) else None
        chosen = None
        # turning a column to share with the next puts its drain at its left end, where its own gate's wire must
        # pass, so this is done only where that wire comes from the column just before or from a port, or where
        # the next column is the rest of a stack
        drivers = [c for c in columns_in if c is not column and column.gate_net in
                   {region["net"] for r in c.rows for region in r.regions()}]
        local = not drivers or (placed and placed[-1] in drivers)
        if following is not None and column.index not in apart and (local or following.gate_net == column.gate_net):
            for mirrored in (False, True):
                column.mirror(mirrored)
                if _can_share(column, following) is not None:
                    chosen = mirrored
                    break
            following.mirror(False)
        if chosen is None:
            chosen = _facing(column, columns_in)
        column.mirror(chosen)
        placed.append(column)
    return placed


def _facing(column, every):
    row = column.up or column.down
    drain = row.device.drain
    others = [c.index for c in every if c is not column and drain in
              {r.gate for r in c.rows} | c.nets()]
    if not others:
        return False
    return sum(others) / len(others) < column.index


def islands(placed):
    """Runs of columns that share diffusion."""
    out = [[placed[0]]]
    for left, right in zip(placed, placed[1:]):
        if shares(left, right):
            out[-1].append(right)
        else:
            out.append([right])
    for number, island in enumerate(out):
        for column in island:
            column.island = number
    return out


def shared_count(placed):
    return sum(1 for left, right in zip(placed, placed[1:]) if shares(left, right))


@dataclass
class Frame:
    height: float
    site: float
    pitch_y: float
    rails: dict
    nwell: tuple
    psd_pmos: tuple
    psd_tie: tuple
    clearance: dict
    layers: dict

    @classmethod
    def of(cls, template):
        side = template["side_clearance"]
        psd_overhang = template["psd"]["pmos"]["overhang"]
        clearance = {
            "activ": up(max(ACTIV_SPACE - side["activ"], ACTIV_SPACE / 2, PSD_P_ENCLOSURE - psd_overhang)),
            "poly": up(max(POLY_SPACE - side["gatpoly"], POLY_SPACE / 2)),
            "m1": up(max(METAL_WIDE_SPACE - side["metal1"], METAL_SPACE / 2)),
            "cont": 0.0,
            "m2": up(SPACING["m2"] / 2),
            "via": 0.0,
        }
        return cls(template["height"], template["site"]["width"], template["grid"]["y_pitch"],
                   {name: tuple(rail["y"]) for name, rail in template["rails"].items()},
                   tuple(template["nwell"]["y"]), tuple(template["psd"]["pmos"]["y"]),
                   tuple(template["psd"]["tie"]["y"]), clearance,
                   {name: tuple(value) for name, value in template["layers"].items()})

    @property
    def n_top_limit(self):
        return min(self.nwell[0] - NWELL_N_SPACE, self.psd_pmos[0] - PSD_NGATE_SPACE)

    @property
    def p_bottom_limit(self):
        return max(self.nwell[0] + NWELL_P_ENCLOSURE, self.psd_pmos[0] + PSD_PGATE_ENCLOSURE)


def place_rows(island, frame, path, inner, key=lambda device: device.name):
    """Sets the rows of one island: N rows share one top edge and P rows one bottom edge, so that the end contacts of
    abutting devices coincide. An inner island keeps its rows near the band, to leave room between the
    rows and the rails for two tracks of gate contacts; any other pushes its rows toward the rails, to widen the
    band."""
    n_top = 0.0
    p_bottom = frame.height
    for column in island:
        if column.down is not None:
            n_row = column.down.geometry
            bottom = max(frame.psd_tie[1] + PSD_NGATE_SPACE - n_row["channel"][0],
                         frame.psd_tie[1] + PSD_N_SPACE,
                         frame.rails["VSS"][1] + METAL_SPACE - min(r["metal"][1] for r in n_row["regions"]))
            top = up(bottom + n_row["activ"][3])
            if top > frame.n_top_limit + 1e-9:
                raise LayoutError(f"{path}: {key(column.down.device)}: the NMOS row needs its top at {top:g} um, "
                                  f"above the limit of {frame.n_top_limit:g} um set by NW.d and pSD.j")
            n_top = max(n_top, top)
        if column.up is not None:
            up_row = column.up.geometry
            top = min(frame.psd_pmos[1] - PSD_PGATE_ENCLOSURE + (up_row["activ"][3] - up_row["channel"][1]),
                      frame.rails["VDD"][0] - METAL_SPACE - (max(r["metal"][3] for r in up_row["regions"])
                                                             - up_row["activ"][3]))
            bottom = down(top - up_row["activ"][3])
            if bottom < frame.p_bottom_limit - 1e-9:
                raise LayoutError(f"{path}: {key(column.up.device)}: the PMOS row needs its bottom at {bottom:g} "
                                  f"um, below the limit of {frame.p_bottom_limit:g} um set by NW.c and pSD.i")
            p_bottom = min(p_bottom, bottom)
    if inner:
        # two Metal1 tracks between each row and its rail, and the rest of the height to the band
        reach = METAL_WIDE_SPACE + OUTER_TRACKS * (METAL_WIDTH + METAL_SPACE)
        n_height = max((column.down.height for column in island if column.down is not None), default=0.0)
        p_height = max((column.up.height for column in island if column.up is not None), default=0.0)
        n_top = min(down(frame.n_top_limit), up(frame.rails["VSS"][1] + reach + n_height))
        p_bottom = max(up(frame.p_bottom_limit), down(frame.rails["VDD"][0] - reach - p_height))
    for column in island:
        if column.down is not None:
            column.down.y = snap(n_top - column.down.height)
        if column.up is not None:
            column.up.y = p_bottom
    return n_top, p_bottom


def shared_x(left, right):
    """Least x of the right column so that the end region between the two columns is shared."""
    x = right.x
    for a_row, b_row in ((left.down, right.down), (left.up, right.up)):
        if a_row is None or b_row is None:
            continue
        a = a_row.regions()[-1]
        b = b_row.regions()[0]
        x = max(x, left.x + a["metal"][0] - b["metal"][0])

        # where one row's diffusion is taller, the other row's gate end cap must keep Gat.d clear of it
        a_y, b_y = a_row.activ_y(), b_row.activ_y()
        a_activ, b_activ = a_row.activ_x(), b_row.activ_x()
        if a_y[0] < b_y[0] - 1e-9 or a_y[1] > b_y[1] + 1e-9:
            x = max(x, left.x + a_activ[1] + POLY_ACTIV - b_row.gates()[0][0])
        if b_y[0] < a_y[0] - 1e-9 or b_y[1] > a_y[1] + 1e-9:
            x = max(x, left.x + a_row.gates()[-1][1] + POLY_ACTIV - b_activ[0])
    return up(x)


def clear_x(before, right):
    """Least x of the right column so that a row it has, which the column just before lacks, keeps Act.b from the
    last column of the island that has that row."""
    x = right.x
    for kind in ("down", "up"):
        row = getattr(right, kind)
        if row is None or getattr(before[-1], kind) is not None:
            continue
        previous = next((column for column in reversed(before) if getattr(column, kind) is not None), None)
        if previous is not None:
            x = max(x, previous.x + getattr(previous, kind).activ_x()[1] + ACTIV_SPACE - row.activ_x()[0])
    return up(x)


@dataclass
class Placed:
    shapes: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    drops: list = field(default_factory=list)

    def add(self, layer, net, x0, y0, x1, y1, drawn=True):
        # two columns that share a diffusion both reach for its strap, which is kept once
        shape = Shape(layer, net, snap(x0), snap(y0), snap(x1), snap(y1), drawn)
        if shape not in self.shapes:
            self.shapes.append(shape)


def column_shapes(column, out):
    """The PCells' own shapes, which serve only for spacing, and the device records of one column."""
    for row in column.rows:
        ax0, ay0, ax1, ay1 = row.geometry["activ"]
        x0, x1 = row.xs(ax0, ax1)
        out.add("activ", row.device.name, column.x + x0, row.y + ay0, column.x + x1, row.y + ay1, False)
        py0, py1 = row.poly_y()
        for g0, g1 in row.gates():
            out.add("poly", row.gate, column.x + g0, py0, column.x + g1, py1, False)
        for region in row.regions():
            mx0, my0, mx1, my1 = region["metal"]
            out.add("m1", region["net"], column.x + mx0, my0, column.x + mx1, my1, False)
            for c in region["contacts"]:
                out.add("cont", "diffusion", column.x + c[0], c[1], column.x + c[2], c[3], False)
        origin_x, origin_y = row.geometry["origin"]
        out.devices.append({
            "kind": row.kind, "w": row.device.w, "l": row.device.l, "ng": row.device.fingers,
            "mirrored": row.mirrored,
            "x": snap(column.x + (origin_x + row.span if row.mirrored else -origin_x)),
            "y": snap(row.y - origin_y),
        })


def merge_shared(left, right, out):
    """Joins the shared end regions of two columns and drops contacts that would collide."""
    for a_row, b_row in ((left.down, right.down), (left.up, right.up)):
        if a_row is None or b_row is None:
            continue
        a = a_row.regions()[-1]
        b = b_row.regions()[0]
        a_contacts = [(left.x + c[0], c[1], left.x + c[2], c[3]) for c in a["contacts"]]
        b_contacts = [(right.x + c[0], c[1], right.x + c[2], c[3]) for c in b["contacts"]]
        keep_a = len(a_contacts) >= len(b_contacts)
        kept = [tuple(snap(v) for v in c) for c in (a_contacts if keep_a else b_contacts)]
        dropped = [tuple(snap(v) for v in c) for c in (b_contacts if keep_a else a_contacts)]
        # a contact that lands exactly on a kept one merges with it
        dropped = [c for c in dropped if c not in kept]
        clash = any(gap(Shape("", "", *k), Shape("", "", *d)) < CONT_SPACE - 1e-9 for k in kept for d in dropped)
        if clash:
            out.drops.extend(dropped)
            out.shapes = [s for s in out.shapes
                          if not (s.layer == "cont" and (s.x0, s.y0, s.x1, s.y1) in dropped)]
        a_metal = (left.x + a["metal"][0], a["metal"][1], left.x + a["metal"][2], a["metal"][3])
        b_metal = (right.x + b["metal"][0], b["metal"][1], right.x + b["metal"][2], b["metal"][3])
        if b_metal[0] > a_metal[2]:
            y0, y1 = max(a_metal[1], b_metal[1]), min(a_metal[3], b_metal[3])
            out.add("m1", a["net"], a_metal[2], y0, b_metal[0], y1)
            a_y, b_y = a_row.activ_y(), b_row.activ_y()
            out.add("activ", a_row.device.name, a_metal[2], max(a_y[0], b_y[0]), b_metal[0], min(a_y[1], b_y[1]))


def strips(column, band):
    """GatPoly that joins a column's gate across the band: straight where both rows' strips line up, else each row's
    strips reach a bar in the middle of the band."""
    out = []
    if len(column.rows) == 1 and len(column.rows[0].gates()) > 1:
        # the fingers of a one-row column meet in a bar on the band's side of the row, clear of its diffusion
        row = column.rows[0]
        gates = row.gates()
        activ = row.activ_y()
        if row.kind == "nmos":
            y0 = activ[1] + POLY_ACTIV
            y1 = max(y0 + POLY_WIDTH, row.poly_y()[1])
        else:
            y1 = activ[0] - POLY_ACTIV
            y0 = min(y1 - POLY_WIDTH, row.poly_y()[0])
        out.append(("poly", row.gate, column.x + gates[0][0], y0, column.x + gates[-1][1], y1))
        return out
    if not column.joined:
        return out
    lo, hi = band
    n_top = column.down.poly_y()[1]
    p_bottom = column.up.poly_y()[0]
    n_strips, p_strips = column.down.gates(), column.up.gates()
    net = column.up.gate
    if n_strips == p_strips and len(n_strips) == 1:
        g0, g1 = n_strips[0]
        out.append(("poly", net, column.x + g0, n_top, column.x + g1, p_bottom))
        return out
    middle = snap((lo + hi) / 2)
    for g0, g1 in n_strips:
        out.append(("poly", net, column.x + g0, n_top, column.x + g1, middle + PAD / 2))
    for g0, g1 in p_strips:
        out.append(("poly", net, column.x + g0, middle - PAD / 2, column.x + g1, p_bottom))
    every = n_strips + p_strips
    out.append(("poly", net, column.x + min(s[0] for s in every), middle - PAD / 2,
                column.x + max(s[1] for s in every), middle + PAD / 2))
    return out


def rail_straps(column, frame, out):
    for row, rail in ((column.down, "VSS"), (column.up, "VDD")):
        if row is None:
            continue
        for region in row.regions():
            if region["net"] != rail:
                continue
            mx0, my0, mx1, my1 = region["metal"]
            if rail == "VSS":
                out.add("m1", rail, column.x + mx0, 0.0, column.x + mx1, my1)
            else:
                out.add("m1", rail, column.x + mx0, my0, column.x + mx1, frame.height)


def island_band(island):
    lo = max((region["metal"][3] for c in island if c.down for region in c.down.regions()), default=0.0)
    hi = min((region["metal"][1] for c in island if c.up for region in c.up.regions()), default=0.0)
    return lo, hi


def spacing_shift(placed, shapes):
    """Least shift right that keeps every new shape clear of every placed shape of another net."""
    shift = -1e9
    for b in shapes:
        rule = SPACING.get(b.layer)
        if rule is None:
            continue
        for a in placed:
            if a.layer != b.layer or (a.net == b.net and b.layer not in ("activ",)):
                continue
            if b.y0 < a.y1 + rule - 1e-9 and b.y1 > a.y0 - rule + 1e-9:
                shift = max(shift, a.x1 + rule - b.x0)
        if b.layer == "poly":
            for a in placed:
                if a.layer == "activ" and b.y0 < a.y1 + POLY_ACTIV - 1e-9 and b.y1 > a.y0 - POLY_ACTIV + 1e-9:
                    shift = max(shift, a.x1 + POLY_ACTIV - b.x0)
        if b.layer == "activ":
            for a in placed:
                if a.layer == "poly" and b.y0 < a.y1 + POLY_ACTIV - 1e-9 and b.y1 > a.y0 - POLY_ACTIV + 1e-9:
                    shift = max(shift, a.x1 + POLY_ACTIV - b.x0)
    return shift


def internal_metal(island, frame, out, routed):
    """Grows the contact metal of a diffusion region that no wire reaches to the Metal1 least area."""
    for column in island:
        for row in column.rows:
            regions = row.regions()
            for index, region in enumerate(regions):
                if region["net"] in RAILS or region["net"] in routed:
                    continue
                mx0, my0, mx1, my1 = region["metal"]
                if (mx1 - mx0) * (my1 - my0) >= METAL_AREA - 1e-9:
                    continue
                left = regions[index - 1]["metal"][2] if index > 0 else mx0 - METAL_SPACE
                right = regions[index + 1]["metal"][0] if index + 1 < len(regions) else mx1 + METAL_SPACE
                x0 = up(mx0 - max(0.0, (mx0 - left - METAL_SPACE) / 2))
                x1 = down(mx1 + max(0.0, (right - mx1 - METAL_SPACE) / 2))
                need = up(METAL_AREA / (my1 - my0))
                if x1 - x0 >= need:
                    start = min(max(x0, down((mx0 + mx1 - need) / 2)), snap(x1 - need))
                    out.add("m1", region["net"], column.x + start, my0, column.x + snap(start + need), my1)
                    continue
                reach = up(METAL_AREA / (x1 - x0))
                if row.kind == "nmos":
                    low = max(frame.rails["VSS"][1] + METAL_SPACE, my1 - reach)
                    out.add("m1", region["net"], column.x + x0, low, column.x + x1, max(my1, snap(low + reach)))
                else:
                    high = min(frame.rails["VDD"][0] - METAL_SPACE, my0 + reach)
                    out.add("m1", region["net"], column.x + x0, min(my0, snap(high - reach)), column.x + x1, high)
