import argparse
import math
import sys
from dataclasses import dataclass, field

from upd import circuit, kit, spec as specs, template as templates
from upd.files import write_atomic

# kit design rules, um
ACTIV_SPACE = 0.21        # Act.b
POLY_SPACE = 0.18         # Gat.b
POLY_ACTIV = 0.07         # Gat.d
CONT = 0.16               # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
POLY_CONT_ENCLOSURE = 0.07  # Cnt.d
POLY_CONT_ACTIV = 0.14    # Cnt.e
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
GATE_CONTACT_L = 0.30     # narrowest gate that holds its own contact

PAD = CONT + 2 * POLY_CONT_ENCLOSURE
PATCH_HALF = CONT / 2 + METAL_ENDCAP
# band of a drain loop: two loop bars, the input pad's patch and the spaces between them
LOOP_BAND = 4 * METAL_SPACE + 2 * CONT + 2 * PATCH_HALF
GRID = 0.005
SPACING = {"activ": ACTIV_SPACE, "poly": POLY_SPACE, "m1": METAL_SPACE, "cont": CONT_SPACE}
KEPT_LAYERS = ("activ", "gatpoly", "cont", "metal1", "psd", "nwell")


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


def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return math.hypot(dx, dy)


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


_measured = {}


def measure(kind, width, length, gates):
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
    kind: str
    width: float
    fingers: int
    nets: list
    geometry: dict
    mirrored: bool = False
    y: float = 0.0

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
        strips = [self.xs(a, b) for a, b in self.geometry["gates"]]
        return sorted(strips)

    @property
    def height(self):
        return self.geometry["activ"][3]

    def activ_y(self):
        return self.y + self.geometry["activ"][1], self.y + self.geometry["activ"][3]


@dataclass
class Column:
    stage: circuit.Stage
    length: float
    up: Row
    down: Row
    x: float = 0.0
    mirrored: bool = False

    def mirror(self, mirrored=True):
        self.mirrored = mirrored
        self.up.mirrored = mirrored
        self.down.mirrored = mirrored

    def ends(self):
        nets = self.down.nets[::-1] if self.mirrored else self.down.nets
        return nets[0], nets[-1]


def _row(kind, stage, devices, stage_spec):
    depth, fingers = stage_spec["stack"], stage_spec["fingers"]
    rail = devices[-1].source
    if depth > 1:
        gates = depth
        nets = [rail] + [devices[depth - k].drain for k in range(1, depth)] + [stage.output]
        total = stage_spec["wp" if kind == "pmos" else "wn"] * depth
    else:
        gates = fingers
        nets = [rail if k % 2 == 0 else stage.output for k in range(fingers + 1)]
        total = stage_spec["wp" if kind == "pmos" else "wn"]
    geometry = measure(kind, round(total, 3), stage_spec["l"], gates)
    return Row(kind, total, gates, nets, geometry)


def columns(spec):
    out = []
    for stage, stage_spec in zip(circuit.stages(spec), spec["stages"]):
        out.append(Column(stage, stage_spec["l"],
                          _row("pmos", stage, stage.pull_up, stage_spec),
                          _row("nmos", stage, stage.pull_down, stage_spec)))
    return out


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


def place_rows(group, frame, path):
    # N rows share one top edge and P rows one bottom edge, so the end contacts of abutting devices coincide
    n_top = 0.0
    p_bottom = frame.height
    for column in group:
        name = column.stage.index
        n_row, up_row = column.down.geometry, column.up.geometry
        bottom = max(frame.psd_tie[1] + PSD_NGATE_SPACE - n_row["channel"][0],
                     frame.psd_tie[1] + PSD_N_SPACE,
                     frame.rails["VSS"][1] + METAL_SPACE - min(r["metal"][1] for r in n_row["regions"]))
        top = up(bottom + n_row["activ"][3])
        if top > frame.n_top_limit + 1e-9:
            raise LayoutError(f"{path}: stages[{name}].wn: the NMOS row needs its top at {top:g} um, "
                              f"above the limit of {frame.n_top_limit:g} um set by NW.d and pSD.j")
        n_top = max(n_top, top)

        top = min(frame.psd_pmos[1] - PSD_PGATE_ENCLOSURE + (up_row["activ"][3] - up_row["channel"][1]),
                  frame.rails["VDD"][0] - METAL_SPACE - (max(r["metal"][3] for r in up_row["regions"])
                                                         - up_row["activ"][3]))
        bottom = down(top - up_row["activ"][3])
        if bottom < frame.p_bottom_limit - 1e-9:
            raise LayoutError(f"{path}: stages[{name}].wp: the PMOS row needs its bottom at {bottom:g} um, "
                              f"below the limit of {frame.p_bottom_limit:g} um set by NW.c and pSD.i")
        p_bottom = min(p_bottom, bottom)

    for column in group:
        column.down.y = snap(n_top - column.down.height)
        column.up.y = p_bottom
    return n_top, p_bottom


@dataclass
class Placed:
    shapes: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    drops: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def add(self, layer, net, x0, y0, x1, y1, drawn=True):
        self.shapes.append(Shape(layer, net, snap(x0), snap(y0), snap(x1), snap(y1), drawn))


def _group_shapes(group, frame, track):
    """Device, strap and in-group wiring shapes of one group, in group coordinates."""
    out = Placed()
    for column in group:
        for row in (column.down, column.up):
            ax0, ay0, ax1, ay1 = row.geometry["activ"]
            x0, x1 = row.xs(ax0, ax1)
            # the PCell draws these, so they serve only for spacing
            out.add("activ", f"{row.kind}{column.stage.index}", column.x + x0, row.y + ay0, column.x + x1,
                    row.y + ay1, False)
            py0, py1 = row.geometry["poly"]
            for g0, g1 in row.gates():
                out.add("poly", column.stage.gate, column.x + g0, row.y + py0, column.x + g1, row.y + py1, False)
            for region in row.regions():
                mx0, my0, mx1, my1 = region["metal"]
                out.add("m1", region["net"], column.x + mx0, my0, column.x + mx1, my1, False)
                for c in region["contacts"]:
                    out.add("cont", region["net"], column.x + c[0], c[1], column.x + c[2], c[3], False)
            origin_x, origin_y = row.geometry["origin"]
            out.devices.append({
                "kind": row.kind, "w": row.width, "l": column.length, "ng": row.fingers,
                "mirrored": row.mirrored,
                "x": snap(column.x + (origin_x + row.span if row.mirrored else -origin_x)),
                "y": snap(row.y - origin_y),
            })

        # gate strips joined across the band, and a bar where a column has several
        n_poly_top = column.down.y + column.down.geometry["poly"][1]
        p_poly_bottom = column.up.y + column.up.geometry["poly"][0]
        n_strips, p_strips = column.down.gates(), column.up.gates()
        if n_strips == p_strips:
            for g0, g1 in n_strips:
                out.add("poly", column.stage.gate, column.x + g0, n_poly_top, column.x + g1, p_poly_bottom)
        else:
            # a dogbone row sets its contacts further from the gates, so its strips do not line up with the other row's
            for g0, g1 in n_strips:
                out.add("poly", column.stage.gate, column.x + g0, n_poly_top, column.x + g1, track + PAD / 2)
            for g0, g1 in p_strips:
                out.add("poly", column.stage.gate, column.x + g0, track - PAD / 2, column.x + g1, p_poly_bottom)
        if len(n_strips) > 1 or n_strips != p_strips:
            x0, x1 = strip_extent(column)
            out.add("poly", column.stage.gate, column.x + x0, track - PAD / 2, column.x + x1, track + PAD / 2)
    return out


def strip_extent(column):
    strips = column.down.gates() + column.up.gates()
    return min(s[0] for s in strips), max(s[1] for s in strips)


def _rail_straps(group, frame, out):
    for column in group:
        for row, rail in ((column.down, "VSS"), (column.up, "VDD")):
            for region in row.regions():
                if region["net"] != rail:
                    continue
                mx0, my0, mx1, my1 = region["metal"]
                if rail == "VSS":
                    out.add("m1", rail, column.x + mx0, 0.0, column.x + mx1, my1)
                else:
                    out.add("m1", rail, column.x + mx0, my0, column.x + mx1, frame.height)


def _internal_metal(group, frame, out):
    for column in group:
        for row in (column.down, column.up):
            regions = row.regions()
            for index, region in enumerate(regions):
                if region["net"] in ("VSS", "VDD", column.stage.output):
                    continue
                mx0, my0, mx1, my1 = region["metal"]
                if (mx1 - mx0) * (my1 - my0) >= METAL_AREA - 1e-9:
                    continue

                # widen over the gates first, taking at most half of the space to each neighbour
                left = regions[index - 1]["metal"][2] if index > 0 else mx0 - METAL_SPACE
                right = regions[index + 1]["metal"][0] if index + 1 < len(regions) else mx1 + METAL_SPACE
                x0 = up(mx0 - max(0.0, (mx0 - left - METAL_SPACE) / 2))
                x1 = down(mx1 + max(0.0, (right - mx1 - METAL_SPACE) / 2))
                need = up(METAL_AREA / (my1 - my0))
                if x1 - x0 >= need:
                    start = min(max(x0, down((mx0 + mx1 - need) / 2)), snap(x1 - need))
                    out.add("m1", region["net"], column.x + start, my0, column.x + snap(start + need), my1)
                    continue

                # then grow toward the rail as far as the rail allows, and last toward the band
                reach = up(METAL_AREA / (x1 - x0))
                if row.kind == "nmos":
                    low = max(frame.rails["VSS"][1] + METAL_SPACE, my1 - reach)
                    out.add("m1", region["net"], column.x + x0, low, column.x + x1, max(my1, snap(low + reach)))
                else:
                    high = min(frame.rails["VDD"][0] - METAL_SPACE, my0 + reach)
                    out.add("m1", region["net"], column.x + x0, min(my0, snap(high - reach)), column.x + x1, high)


def drains(row, net):
    found = [item["metal"] for item in row.regions() if item["net"] == net]
    if not found:
        raise LayoutError(f"a {row.kind} row has no drain region on {net}")
    return sorted(found)


def drain_strap(column):
    """The output strap on the rightmost drain, from the NMOS drain to the PMOS drain."""
    n, p = drains(column.down, column.stage.output)[-1], drains(column.up, column.stage.output)[-1]
    return (column.x + min(n[0], p[0]), n[1], column.x + max(n[2], p[2]), p[3]), n, p


def drain_buses(column, track, out):
    """Joins the drains of a column with several fingers by a bus on the track, right of the column's gate contact."""
    n_drains = drains(column.down, column.stage.output)
    p_drains = drains(column.up, column.stage.output)
    if len(n_drains) == 1 and len(p_drains) == 1:
        return
    net = column.stage.output
    for x0, y0, x1, _ in n_drains:
        out.add("m1", net, column.x + x0, y0, column.x + x1, track + CONT / 2)
    for x0, _, x1, y1 in p_drains:
        out.add("m1", net, column.x + x0, track - CONT / 2, column.x + x1, y1)
    x0 = min(n_drains[0][0], p_drains[0][0])
    x1 = max(n_drains[-1][2], p_drains[-1][2])
    out.add("m1", net, column.x + x0, track - CONT / 2, column.x + x1, track + CONT / 2)


def leftmost_drain(column):
    return column.x + min(drains(column.down, column.stage.output)[0][0],
                          drains(column.up, column.stage.output)[0][0])


def gate_contact(column):
    """Centre x of the gate contact: on the first strip if it is wide enough, else on a pad left of it."""
    g0, g1 = column.down.gates()[0]
    if g1 - g0 >= GATE_CONTACT_L - 1e-9:
        return snap(column.x + (g0 + g1) / 2), None
    return snap(column.x + g0 - PAD / 2), (column.x + g0 - PAD, column.x + g0)


def contact_shapes(out, net, cx, cy, pad, patch=True):
    out.add("cont", net, cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
    if pad:
        out.add("poly", net, pad[0], cy - PAD / 2, pad[1], cy + PAD / 2)
    if patch:
        out.add("m1", net, cx - CONT / 2, cy - PATCH_HALF, cx + CONT / 2, cy + PATCH_HALF)


def shared_x(left, right):
    """Least x of the right column so that the rail region between the two columns is shared."""
    x = right.x
    for a_row, b_row in ((left.down, right.down), (left.up, right.up)):
        a = a_row.regions()[-1]
        b = b_row.regions()[0]
        x = max(x, left.x + a["metal"][0] - b["metal"][0])

        # where one row's diffusion is taller, the other row's gate end cap must keep Gat.d clear of it
        a_y, b_y = a_row.activ_y(), b_row.activ_y()
        a_activ = a_row.xs(a_row.geometry["activ"][0], a_row.geometry["activ"][2])
        b_activ = b_row.xs(b_row.geometry["activ"][0], b_row.geometry["activ"][2])
        if a_y[0] < b_y[0] - 1e-9 or a_y[1] > b_y[1] + 1e-9:
            x = max(x, left.x + a_activ[1] + POLY_ACTIV - b_row.gates()[0][0])
        if b_y[0] < a_y[0] - 1e-9 or b_y[1] > a_y[1] + 1e-9:
            x = max(x, left.x + a_row.gates()[-1][1] + POLY_ACTIV - b_activ[0])
    cx, pad = gate_contact(Column(right.stage, right.length, right.up, right.down, 0.0))
    if pad is not None:
        x = max(x, left.x + strip_extent(left)[1] + POLY_SPACE + PAD - (right.down.gates()[0][0]))
    return up(x)


def merge_shared(left, right, out):
    """Joins the shared rail regions and drops contacts that would collide."""
    for a_row, b_row in ((left.down, right.down), (left.up, right.up)):
        a = a_row.regions()[-1]
        b = b_row.regions()[0]
        a_contacts = [(left.x + c[0], c[1], left.x + c[2], c[3]) for c in a["contacts"]]
        b_contacts = [(right.x + c[0], c[1], right.x + c[2], c[3]) for c in b["contacts"]]
        keep_a = len(a_contacts) >= len(b_contacts)
        kept = [tuple(snap(v) for v in c) for c in (a_contacts if keep_a else b_contacts)]
        dropped = [tuple(snap(v) for v in c) for c in (b_contacts if keep_a else a_contacts)]
        # a contact that lands exactly on a kept one merges with it
        dropped = [c for c in dropped if c not in kept]
        clash = any(gap(Shape("", "", *k), Shape("", "", *d)) < CONT_SPACE - 1e-9
                    for k in kept for d in dropped)
        if clash:
            out.drops.extend(dropped)
            out.shapes = [s for s in out.shapes
                          if not (s.layer == "cont" and (s.x0, s.y0, s.x1, s.y1) in dropped)]
        # fill activ and metal between the two regions where they do not touch
        a_metal = (left.x + a["metal"][0], a["metal"][1], left.x + a["metal"][2], a["metal"][3])
        b_metal = (right.x + b["metal"][0], b["metal"][1], right.x + b["metal"][2], b["metal"][3])
        if b_metal[0] > a_metal[2]:
            y0, y1 = max(a_metal[1], b_metal[1]), min(a_metal[3], b_metal[3])
            out.add("m1", a["net"], a_metal[2], y0, b_metal[0], y1)
            a_y, b_y = a_row.activ_y(), b_row.activ_y()
            out.add("activ", f"{a_row.kind}{left.stage.index}", a_metal[2], max(a_y[0], b_y[0]),
                    b_metal[0], min(a_y[1], b_y[1]))


def band(group):
    lo = max(region["metal"][3] for c in group for region in c.down.regions())
    hi = min(region["metal"][1] for c in group for region in c.up.regions())
    return lo, hi


def spacing_shift(placed, shapes):
    """Least shift right that keeps every new shape clear of every placed shape of another net."""
    shift = -1e9
    for b in shapes:
        space = SPACING.get(b.layer)
        if space is None:
            continue
        for a in placed:
            if a.layer != b.layer or a.net == b.net:
                continue
            if b.y0 < a.y1 + space - 1e-9 and b.y1 > a.y0 - space + 1e-9:
                shift = max(shift, a.x1 + space - b.x0)
    return shift


def _pairs(columns):
    return [columns[index:index + 2] for index in range(0, len(columns), 2)]


class Builder:
    def __init__(self, spec, template, gap=0.0):
        self.gap = gap
        self.spec = spec
        self.path = spec["path"]
        self.frame = Frame.of(template)
        self.template = template
        self.columns = columns(spec)
        self.placed = Placed()

    def groups(self):
        columns = self.columns
        if len(columns) >= 2 and not self.loops(columns[:2]):
            # the input pad of a mirrored first stage has no room inside its drain loop, so it stands alone
            return [columns[:1]] + _pairs(columns[1:])
        return _pairs(columns)

    def loops(self, pair):
        head = pair[0]
        if head.ends()[-1] == "VSS":
            return True
        if len(drains(head.down, head.stage.output)) > 1:
            return False
        head.mirror()
        place_rows(pair, self.frame, self.path)
        lo, hi = band(pair)
        head.mirror(False)
        return hi - lo >= LOOP_BAND - 1e-9

    def build(self):
        groups = self.groups()
        self.group_count = len(groups)
        previous = None
        for number, group in enumerate(groups):
            if len(group) == 2:
                first, second = group
                if first.ends()[-1] not in ("VSS",):
                    first.mirror()
                second.x = 0.0
                first.x = 0.0
            n_top, p_bottom = place_rows(group, self.frame, self.path)
            if len(group) == 2:
                group[1].x = shared_x(group[0], group[1])
            lo, hi = band(group)
            if hi - lo < 2 * METAL_SPACE + 2 * PATCH_HALF - 1e-9:
                raise LayoutError(f"{self.path}: stages[{group[0].stage.index}]: the band between the rows is "
                                  f"{hi - lo:.3f} um, less than the {2 * METAL_SPACE + 2 * PATCH_HALF:.2f} um "
                                  f"that a gate contact needs")
            track = self.track(lo, hi)
            local = _group_shapes(group, self.frame, track)
            if len(group) == 2:
                merge_shared(group[0], group[1], local)
            _rail_straps(group, self.frame, local)
            _internal_metal(group, self.frame, local)
            mode = self.wire_group(group, local, lo, hi, track, first=previous is None)
            shift = 0.0 if previous is None else spacing_shift(self.placed.shapes, local.shapes)
            if previous is not None:
                shift = max(shift, self.bridge_shift(previous, group, local, track, mode))
            if previous is not None and number == len(groups) - 1:
                shift += self.gap
            shift = up(shift)
            self.commit(group, local, shift)
            if previous is not None:
                self.connect(previous, group, track, mode)
            previous = group
        self.finish(groups)

    def track(self, lo, hi):
        """The wiring track of a band: the 0.42 um grid line nearest its middle, so that an input pin covers it."""
        margin = METAL_SPACE + PATCH_HALF
        pitch = self.frame.pitch_y
        lines = [snap(k * pitch) for k in range(math.ceil((lo + margin) / pitch - 1e-9),
                                                math.floor((hi - margin) / pitch + 1e-9) + 1)]
        middle = (lo + hi) / 2
        return min(lines, key=lambda y: abs(y - middle)) if lines else snap(middle)

    def wire_group(self, group, local, lo, hi, track, first):
        head = group[0]
        mode = "pad"
        if head.ends()[0] == head.stage.output:
            mode = "bridge"
        if first and mode == "bridge" and len(group) == 2:
            mode = "loop" if hi - lo >= LOOP_BAND - 1e-9 else "bridge"

        if mode == "loop":
            self.loop(group, local, lo, hi, track)
            return mode

        for index, column in enumerate(group):
            if not (mode == "loop" and index == 0):
                strap, _, _ = drain_strap(column)
                local.add("m1", column.stage.output, *strap)
                drain_buses(column, track, local)
        if len(group) == 2:
            source = drain_strap(group[0])[0]
            cx, pad = gate_contact(group[1])
            contact_shapes(local, group[1].stage.gate, cx, track, pad)
            local.add("m1", group[1].stage.gate, source[2], track - CONT / 2, cx, track + CONT / 2)
        if mode == "pad":
            cx, pad = gate_contact(head)
            contact_shapes(local, head.stage.gate, cx, track, pad)
            head.entry = (cx, track)
        return mode

    def loop(self, group, local, lo, hi, track):
        head, tail = group
        _, n_drain, p_drain = drain_strap(head)
        lower = (snap(lo + METAL_SPACE), snap(lo + METAL_SPACE + CONT))
        upper = (snap(hi - METAL_SPACE - CONT), snap(hi - METAL_SPACE))
        middle = snap((lower[1] + upper[0]) / 2)
        cx, pad = gate_contact(tail)
        net = head.stage.output
        local.add("m1", net, head.x + n_drain[0], n_drain[1], head.x + n_drain[2], lower[1])
        local.add("m1", net, head.x + p_drain[0], upper[0], head.x + p_drain[2], p_drain[3])
        local.add("m1", net, head.x + n_drain[0], lower[0], cx + CONT / 2, lower[1])
        local.add("m1", net, head.x + p_drain[0], upper[0], cx + CONT / 2, upper[1])
        local.add("m1", net, cx - CONT / 2, lower[0], cx + CONT / 2, upper[1])
        contact_shapes(local, tail.stage.gate, cx, middle, pad, patch=False)
        strap, _, _ = drain_strap(tail)
        local.add("m1", tail.stage.output, *strap)
        drain_buses(tail, track, local)

        g0 = head.x + head.down.gates()[0][0]
        contact_shapes(local, head.stage.gate, snap(g0 - PAD / 2), middle, (g0 - PAD, g0), patch=False)
        head.entry = (snap(g0 - PAD / 2), middle)
        head.window = (snap(lower[1] + METAL_SPACE), snap(upper[0] - METAL_SPACE), snap(cx - CONT / 2 - METAL_SPACE))

    def bridge_shift(self, previous, group, local, track, mode):
        if mode != "bridge":
            return -1e9
        source = drain_strap(previous[-1])[0]
        if not (source[1] <= track - PATCH_HALF and source[3] >= track + PATCH_HALF):
            raise LayoutError(f"{self.path}: stages[{group[0].stage.index}]: the previous drain strap does not "
                              f"reach this group's band")
        gate_right = max(s.x1 for s in self.placed.shapes if s.layer == "poly")
        left = up(max(gate_right + POLY_SPACE + POLY_CONT_ENCLOSURE, source[0]))
        if left > source[2]:
            raise LayoutError(f"{self.path}: stages[{group[0].stage.index}]: no room for the bridge pad")
        group[0].bridge = left
        return left + CONT + METAL_SPACE - leftmost_drain(group[0])

    def commit(self, group, local, shift):
        for column in group:
            column.x = snap(column.x + shift)
            if hasattr(column, "entry"):
                column.entry = (snap(column.entry[0] + shift), column.entry[1])
            if hasattr(column, "window"):
                column.window = (column.window[0], column.window[1], snap(column.window[2] + shift))
        self.placed.shapes.extend(s.moved(shift) for s in local.shapes)
        for device in local.devices:
            device["x"] = snap(device["x"] + shift)
            self.placed.devices.append(device)
        self.placed.drops.extend((snap(d[0] + shift), d[1], snap(d[2] + shift), d[3]) for d in local.drops)

    def connect(self, previous, group, track, mode):
        head = group[0]
        source = drain_strap(previous[-1])[0]
        if mode == "bridge":
            left = head.bridge
            g0 = head.x + head.down.gates()[0][0]
            cx = snap(left + CONT / 2)
            contact_shapes(self.placed, head.stage.gate, cx, track, (left - POLY_CONT_ENCLOSURE, g0))
        else:
            cx, _ = head.entry
            self.placed.add("m1", head.stage.gate, source[2], track - CONT / 2, cx, track + CONT / 2)

    def finish(self, groups):
        frame = self.frame
        shapes = self.placed.shapes
        left = min(s.x0 - frame.clearance[s.layer] for s in shapes if s.layer in frame.clearance)
        shift = up(-left)
        last = self.columns[-1]
        strap = drain_strap(last)[0]
        head = self.columns[0]
        for step in range(int(round(frame.site / GRID))):
            offset = snap(shift + step * GRID)
            pins = self.pins(head, last, strap, offset)
            if pins:
                break
        else:
            raise PinError(f"{self.path}: no placement puts both pins on the {frame.site:g} um track grid")
        self.placed.shapes = [s.moved(offset) for s in shapes]
        for device in self.placed.devices:
            device["x"] = snap(device["x"] + offset)
        self.placed.drops = [(snap(d[0] + offset), d[1], snap(d[2] + offset), d[3]) for d in self.placed.drops]
        right = max(s.x1 + frame.clearance[s.layer] for s in self.placed.shapes if s.layer in frame.clearance)
        sites = math.ceil(right / frame.site - 1e-6)
        self.width = round(sites * frame.site, 3)
        self.sites = sites
        self.placed.pins = pins
        for name, rect in pins.items():
            self.placed.add("m1", name, *rect)

    def pins(self, head, last, strap, offset):
        frame = self.frame
        track = frame.site
        x0, x1 = strap[0] + offset, strap[2] + offset
        k = math.ceil((x0 + CONT / 2) / track - 1e-9)
        if k * track + CONT / 2 > x1 + 1e-9:
            return None
        center = snap(k * track)
        _, n_drain, p_drain = drain_strap(last)
        lo = n_drain[1] if n_drain[0] + last.x + offset <= center - CONT / 2 + 1e-9 and \
            n_drain[2] + last.x + offset >= center + CONT / 2 - 1e-9 else n_drain[3]
        hi = p_drain[3] if p_drain[0] + last.x + offset <= center - CONT / 2 + 1e-9 and \
            p_drain[2] + last.x + offset >= center + CONT / 2 - 1e-9 else p_drain[1]
        output = (center - CONT / 2, lo, center + CONT / 2, hi)

        cx, cy = head.entry
        cx = snap(cx + offset)
        if hasattr(head, "window"):
            y0, y1, right = head.window
            right = snap(right + offset)
        else:
            y0, y1 = snap(cy - PATCH_HALF), snap(cy + PATCH_HALF)
            right = None
        height = y1 - y0
        pitch = frame.pitch_y
        if math.floor(y1 / pitch + 1e-9) * pitch < y0 - 1e-9:
            return None
        left_limit = frame.clearance["m1"]
        for k in range(1, 1000):
            t = snap(k * track)
            half = max(CONT / 2, abs(t - (cx - CONT / 2)), abs(cx + CONT / 2 - t))
            half = max(half, up(METAL_AREA / height / 2))
            rect = (snap(t - half), y0, snap(t + half), y1)
            if rect[0] < left_limit - 1e-9:
                continue
            if rect[0] > cx - CONT / 2 + 1e-9:
                break
            if right is not None and rect[2] > right + 1e-9:
                continue
            probe = Shape("m1", "A", *rect)
            clear = all(gap(probe, s.moved(offset)) >= METAL_SPACE - 1e-9
                        for s in self.placed.shapes if s.layer == "m1" and s.net != head.stage.gate)
            if clear:
                return {"A": rect, last.stage.output: output}
        return None


SCRIPT_HEAD = '''\
# generated by python3 -m upd.layout from {spec} and {template}; do not edit
# run as $PYTHON_EXE {cell}.py OUT.gds, or as klayout -zz -rd out=OUT.gds -r {cell}.py
import os
import sys

import klayout.db as db

CELL = "{cell}"
KEEP = {keep}

# each device: kind, w, l, fingers, mirrored about the y axis, x, y
DEVICES = [
{devices}
]

# each shape: GDS layer, datatype, x0, y0, x1, y1 (um)
SHAPES = [
{shapes}
]

# PCell contacts removed where two devices share a diffusion
DROPS = [
{drops}
]

# each label: text, x, y
LABELS = [
{labels}
]
'''

SCRIPT_BODY = '''

def pcell_library():
    if db.Library.library_by_name("SG13_dev") is None:
        base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        for path in (base, os.path.join(base, "pycell4klayout-api", "source", "python")):
            if path not in sys.path:
                sys.path.insert(0, path)
        import sg13g2_pycell_lib  # noqa: F401

    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("the kit's PCell library SG13_dev did not register")


def um(value):
    return f"{value:g}u"


def build(out):
    pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)

    for kind, w, l, fingers, mirrored, x, y in DEVICES:
        device = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(fingers)})
        if device is None:
            raise SystemExit(f"SG13_dev drew no {kind}")
        rotation = db.DTrans.M90 if mirrored else db.DTrans.R0
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, db.DVector(x, y))))
    top.flatten(-1, True)

    # the PCells also draw pins, text and marker layers that the cell does not use
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in KEEP:
            layout.delete_layer(index)

    cont = layout.layer(6, 0)
    dropped = {db.DBox(*box).to_itype(layout.dbu) for box in DROPS}
    found = set()
    for shape in list(top.shapes(cont).each()):
        if shape.is_box() and shape.box in dropped:
            found.add(shape.box)
            top.shapes(cont).erase(shape)
    if found != dropped:
        raise SystemExit(f"{len(dropped) - len(found)} contacts to drop were not drawn by the PCells")

    for number, datatype, x0, y0, x1, y1 in SHAPES:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x0, y0, x1, y1))
    text = layout.layer(8, 25)
    for name, x, y in LABELS:
        top.shapes(text).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    for index in layout.layer_indexes():
        region = db.Region(top.shapes(index))
        info = layout.get_info(index)
        if (info.layer, info.datatype) in ((8, 25),):
            continue
        top.shapes(index).clear()
        top.shapes(index).insert(region.merged())

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(out, options)


# klayout -zz -r runs the script as __main__ too, with the output given as the variable out
if "out" in globals():
    build(globals()["out"])
elif __name__ == "__main__":
    build(sys.argv[1])
'''


def _row_text(values):
    return "    (" + ", ".join(repr(v) if isinstance(v, (str, bool)) else f"{v:g}" for v in values) + "),"


def template_shapes(template, width):
    layers = {name: tuple(value) for name, value in template["layers"].items()}
    out = []

    def add(layer, x0, y0, x1, y1):
        out.append((*layers[layer], snap(x0), snap(y0), snap(x1), snap(y1)))

    add("boundary", 0, 0, width, template["height"])
    for name, rail in template["rails"].items():
        add("metal1", 0, rail["y"][0], width, rail["y"][1])
        add("metal1_pin", 0, rail["y"][0], width, rail["y"][1])
    overhang = template["nwell"]["overhang"]
    add("nwell", -overhang, template["nwell"]["y"][0], width + overhang, template["nwell"]["y"][1])
    for part in ("pmos", "tie"):
        psd = template["psd"][part]
        add("psd", -psd["overhang"], psd["y"][0], width + psd["overhang"], psd["y"][1])
    for tie in ("substrate", "well"):
        add("activ", 0, template["ties"][tie]["y"][0], width, template["ties"][tie]["y"][1])
    contact = template["ties"]["contact"]
    count = int(math.floor((width - contact["x0"] - contact["size"]) / contact["pitch"] + 1e-6)) + 1
    for k in range(count):
        x = contact["x0"] + k * contact["pitch"]
        for y0, y1 in contact["y"]:
            add("cont", x, y0, x + contact["size"], y1)
    return out


def script(spec, template, spec_path, template_path):
    # the last group moves right by up to a site until both pins land on the track grid
    steps = int(round(Frame.of(template).site / GRID))
    for step in range(steps + 1):
        builder = Builder(spec, template, gap=snap(step * GRID))
        try:
            builder.build()
            break
        except PinError:
            if builder.group_count < 2 or step == steps:
                raise
    layers = {name: tuple(value) for name, value in template["layers"].items()}
    names = {"activ": "activ", "poly": "gatpoly", "cont": "cont", "m1": "metal1"}
    shapes = [(*layers[names[s.layer]], s.x0, s.y0, s.x1, s.y1) for s in builder.placed.shapes if s.drawn]
    shapes += template_shapes(template, builder.width)
    labels = []
    for name, (x0, y0, x1, y1) in builder.placed.pins.items():
        shapes.append((*layers["metal1_pin"], x0, y0, x1, y1))
        labels.append((name, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
    for name, rail in template["rails"].items():
        labels.append((name, snap(builder.width / 2), snap(sum(rail["y"]) / 2)))
    devices = [(d["kind"], d["w"], d["l"], d["ng"], d["mirrored"], d["x"], d["y"]) for d in builder.placed.devices]
    keep = sorted({layers[name] for name in KEPT_LAYERS})
    text = SCRIPT_HEAD.format(
        spec=spec_path, template=template_path, cell=spec["cell"], keep=keep,
        devices="\n".join(_row_text(d) for d in devices),
        shapes="\n".join(_row_text(s) for s in shapes),
        drops="\n".join(_row_text(d) for d in builder.placed.drops),
        labels="\n".join(_row_text(label) for label in labels))
    return text + SCRIPT_BODY, builder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upd.layout",
                                     description="write a cell's klayout.db layout script from its spec")
    parser.add_argument("spec")
    parser.add_argument("--template", default="specs/template.yaml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        spec = specs.load(args.spec)
        template = templates.load(args.template)
        text, builder = script(spec, template, args.spec, args.template)
    except (specs.SpecError, templates.TemplateError, LayoutError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_atomic(args.out, text)
    print(f"{args.out}: {builder.sites} sites, {builder.width:g} um wide")
    return 0


if __name__ == "__main__":
    sys.exit(main())
