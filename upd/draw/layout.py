import argparse
import math
import sys

from upd import circuit, kit, spec as specs, template as templates
from upd.files import write_atomic
from upd.draw import pins, placement, routing, script
from upd.draw.landing import LEAST_POINTS, Landings
from upd.draw.placement import RAILS, Frame, Placed
from upd.draw.rules import ACTIV_SPACE, METAL_AREA, METAL_SPACE, Board, LayoutError, PinError, Shape, snap, up
from upd.draw.routing import Terminal

KEPT_LAYERS = ("activ", "gatpoly", "cont", "metal1", "psd", "nwell")
WIDEN_STEP = 0.05
WIDEN_TRIES = 24


class Builder:
    """Places the device list of a spec in the template's two rows, routes it and finds its pins."""

    def __init__(self, spec, template, gaps=None, metal2_first=False, apart=frozenset()):
        self.spec = spec
        self.metal2_first = metal2_first
        self.apart = apart
        self.path = spec["path"]
        self.template = template
        self.frame = Frame.of(template)
        self.gaps = dict(gaps or {})
        self.devices = circuit.devices(spec)

    # placement
    def place(self):
        self.columns = placement.order(placement.columns(self.devices), self.apart)
        self.islands = placement.islands(self.columns)
        placed = Placed()
        bands = {}
        for number, island in enumerate(self.islands):
            placement.place_rows(island, self.frame, self.path, island[0].inner,
                                 lambda device: circuit.spec_key(self.spec, device))
            for column in island:
                column.x = 0.0
            for number_in, (left, right) in enumerate(zip(island, island[1:]), 1):
                right.x = snap(placement.shared_x(left, right) + self.gaps.get(right.index, 0.0))
                right.x = placement.clear_x(island[:number_in], right)
            band = placement.island_band(island)
            local = Placed()
            for column in island:
                placement.column_shapes(column, local)
            for left, right in zip(island, island[1:]):
                placement.merge_shared(left, right, local)
            for column in island:
                placement.rail_straps(column, self.frame, local)
                for shape in placement.strips(column, band):
                    local.add(*shape)
            shift = 0.0
            if number > 0:
                # islands keep Act.b in x even where their rows sit at other heights, so that no strap or wire
                # of one has to pass between the rows of another
                right = max(s.x1 for s in placed.shapes if s.layer == "activ")
                left = min(s.x0 for s in local.shapes if s.layer == "activ")
                shift = max(placement.spacing_shift(placed.shapes, local.shapes), right + ACTIV_SPACE - left)
                shift = up(shift + self.gaps.get(island[0].index, 0.0))
            for column in island:
                column.x = snap(column.x + shift)
            placed.shapes.extend(s.moved(shift) for s in local.shapes)
            for device in local.devices:
                device["x"] = snap(device["x"] + shift)
                placed.devices.append(device)
            placed.drops.extend((snap(d[0] + shift), d[1], snap(d[2] + shift), d[3]) for d in local.drops)
            bands[number] = band
        self.placed = placed
        self.bands = bands
        self.board = Board(placed.shapes + self.frame_shapes())
        self.terminals = self.find_terminals()

        # inner nodes of stacks, which no wire reaches, grow to the Metal1 least area before any net is routed
        counts = {}
        for terminal in self.terminals:
            counts[terminal.net] = counts.get(terminal.net, 0) + 1
        reached = {net for net, count in counts.items() if count > 1} | set(self.spec["ports"])
        extra = Placed()
        for island in self.islands:
            placement.internal_metal(island, self.frame, extra, reached)
        for shape in extra.shapes:
            if self.board.conflict(shape) is not None:
                error = LayoutError(f"{self.path}: net {shape.net}: no room to grow its contact metal to "
                                    f"{METAL_AREA:g} um2")
                error.columns = sorted({t.column.index for t in self.terminals if t.net == shape.net})
                raise error
            self.board.add(shape)
        self.extra = extra.shapes

    def frame_shapes(self):
        """The rails and the ties of the template, as obstacles that span any width the cell can take."""
        template = self.template
        out = []
        for name, rail in template["rails"].items():
            out.append(Shape("m1", name, -1.0, rail["y"][0], 1000.0, rail["y"][1], False))
        for tie in ("substrate", "well"):
            y0, y1 = template["ties"][tie]["y"]
            out.append(Shape("activ", tie, -1.0, y0, 1000.0, y1, False))
        return out

    def find_terminals(self):
        # a region that two columns share is listed once, as the union of its two contact strips
        regions = {}
        for column in self.columns:
            for row in column.rows:
                for region in row.regions():
                    net = region["net"]
                    if net in RAILS:
                        continue
                    x0, y0, x1, y1 = region["metal"]
                    x0, x1 = snap(column.x + x0), snap(column.x + x1)
                    key = next((k for k, t in regions.items() if t.net == net and t.row.kind == row.kind
                                and t.x0 <= x1 + 1e-9 and x0 <= t.x1 + 1e-9), None)
                    if key is None:
                        regions[len(regions)] = Terminal(net, "region", x0, x1, y0, y1, column, row)
                    else:
                        found = regions[key]
                        found.x0, found.x1 = min(found.x0, x0), max(found.x1, x1)
                        found.y0, found.y1 = min(found.y0, y0), max(found.y1, y1)
        terminals = []
        used = set()
        for key, p in regions.items():
            if p.row.kind != "pmos":
                continue
            for other_key, n in regions.items():
                if other_key in used or n.row.kind != "nmos" or n.net != p.net:
                    continue
                if abs(n.centre - p.centre) > 0.2:
                    continue
                strap = Terminal(p.net, "strap", min(p.x0, n.x0), max(p.x1, n.x1), n.y0, p.y1, p.column)
                shape = Shape("m1", p.net, strap.x0, n.y1 - 0.01, strap.x1, p.y0 + 0.01)
                if self.board.conflict(shape) is not None:
                    continue
                strap.shape = shape
                strap.parts = (n, p)
                self.board.add(shape)
                terminals.append(strap)
                used.update({key, other_key})
                break
        terminals += [t for key, t in regions.items() if key not in used]

        for column in self.columns:
            band = self.bands[column.island]
            if column.joined:
                strips = []
                if column.aligned:
                    p0, p1 = column.down.poly_y()[0], column.up.poly_y()[1]
                    for g0, g1 in column.down.gates():
                        strips.append((snap(column.x + g0), snap(column.x + g1), p0, p1))
                else:
                    middle = snap(sum(band) / 2)
                    for g0, g1 in column.down.gates():
                        strips.append((snap(column.x + g0), snap(column.x + g1), column.down.poly_y()[0],
                                       snap(middle + routing.HALF_PAD)))
                    for g0, g1 in column.up.gates():
                        strips.append((snap(column.x + g0), snap(column.x + g1), snap(middle - routing.HALF_PAD),
                                       column.up.poly_y()[1]))
                xs = [s[0] for s in strips] + [s[1] for s in strips]
                terminals.append(Terminal(column.up.gate, "gate", min(xs), max(xs), column=column, strips=strips))
                continue
            for row in column.rows:
                p0, p1 = row.poly_y()
                strips = [(snap(column.x + g0), snap(column.x + g1), p0, p1) for g0, g1 in row.gates()]
                xs = [s[0] for s in strips] + [s[1] for s in strips]
                terminals.append(Terminal(row.gate, "gate", min(xs), max(xs), column=column, row=row,
                                          strips=strips))
        return terminals

    # routing
    def nets(self):
        found = {}
        for terminal in self.terminals:
            found.setdefault(terminal.net, []).append(terminal)
        ports = set(self.spec["ports"])
        routed = []
        for net, terminals in found.items():
            if net in RAILS:
                continue
            if len(terminals) >= 2 or (net in ports and all(t.kind == "gate" for t in terminals)) or \
                    any(t.kind == "strap" for t in terminals):
                span = max(t.x1 for t in terminals) - min(t.x0 for t in terminals)
                islands = max(t.column.island for t in terminals) - min(t.column.island for t in terminals)
                routed.append((len(terminals) == 1, islands, span, net, terminals))
        # nets within one island or two neighbours go first, because a long net can fall back on Metal2
        routed.sort(key=lambda item: item[:4])
        return [(net, terminals) for _, _, _, net, terminals in routed]

    def route(self):
        """Routes every net that Metal1 can finish and leaves the others to metal2(), which runs once the pins
        have kept their landing points free."""
        self.router = routing.Router(self.board, self.frame, self.path)
        self.lone = {}
        layers = {}
        # every net is tried, so that one widening serves all the nets that found no route
        failed, columns, deferred = [], set(), []
        for net, terminals in self.nets():
            band = self.bands[terminals[0].column.island]
            # wires fill the band from its lower edge up, so that what is left stays in one piece for later pads
            prefer = snap(band[0] + METAL_SPACE + routing.HALF_WIRE)
            try:
                route = self.router.route(net, terminals, prefer)
                layers[net] = route.layer
                if len(terminals) == 1 and terminals[0].kind == "gate":
                    self.lone[net] = route
            except routing.Deferred:
                deferred.append((net, terminals))
            except LayoutError as error:
                error.net = net
                failed.append(error)
                columns |= {t.column.index for t in terminals}
        if failed:
            error = failed[0]
            if len(failed) > 1:
                others = ", ".join(failure.net for failure in failed[1:])
                error = LayoutError(f"{failed[0]} (nor for {others})")
            error.columns = sorted(columns)
            raise error
        self.layers = layers
        self.deferred = deferred

    def metal2(self):
        # a net that no height reaches, or that the search could not fit beside the others, gets room beside its
        # columns
        if self.deferred:
            try:
                self.router.metal2(self.deferred)
            except LayoutError as error:
                error.metal2 = True
                if not hasattr(error, "columns") and getattr(error, "net", None):
                    error.columns = sorted({t.column.index for t in self.terminals
                                            if t.net == error.net and t.column is not None})
                raise
            self.layers.update({net: "m2" for net, _ in self.deferred})

    def shapes(self):
        out = list(self.placed.shapes) + self.extra
        for route in self.router.routes:
            out += route.shapes
        return out

    # pins
    def pins(self):
        frame = self.frame
        shapes = self.shapes()
        left = min(s.x0 - frame.clearance[s.layer] for s in shapes if s.layer in frame.clearance)
        body = max(s.x1 + frame.clearance[s.layer] for s in shapes if s.layer in frame.clearance)
        self.least_sites = math.ceil((body - left) / frame.site - 1e-6)
        ports = [p for p in self.spec["ports"] if p not in RAILS]
        try:
            # a new contact goes on a gate that spans both rows (an inverter's input, which has the band beside it)
            # where the port has one, because a transmission gate's strips end at its rows
            strips = {}
            for port in ports:
                gates = [t for t in self.terminals if t.net == port and t.kind == "gate"]
                joined = [t for t in gates if t.row is None]
                strips[port] = [strip for t in (joined or gates) for strip in t.strips]
            lone = {net: route.shapes for net, route in self.lone.items()}
            return pins.place(ports, self.board, frame, up(-left), body, self.least_sites, self.path,
                              self.spec["cell"], strips, lone)
        except PinError as error:
            error.columns = self.pin_columns(error.net)
            raise

    def pin_columns(self, net):
        """The columns beside which a port that found no pin gets room: the first and last that it reaches, where
        a bar beyond the end of its wire or a contact beside its gate can go."""
        reached = sorted({t.column.index for t in self.terminals if t.net == net})
        return sorted({reached[0], reached[-1]})

    def build(self):
        self.place()
        self.route()
        if self.metal2_first:
            self.metal2()
        offset, sites, found = self.pins()

        # a pin that brought its own contact replaces the lone one that routing put on the port's gate
        for name, pin in found.items():
            if pin.dropped:
                route = self.lone[name]
                self.router.routes = [other for other in self.router.routes if other is not route]
                for shape in pin.dropped:
                    self.board.remove(shape)

        # the Metal2 routes keep clear of the pins and of the landing points that each keeps for the block's router
        self.board.extend(shape for pin in found.values() for shape in pin.added)
        if not self.metal2_first:
            reserved = [pad for pin in found.values() for pad in pin.reserved]
            self.board.extend(reserved)
            self.metal2()
            for pad in reserved:
                self.board.remove(pad)
        landings = Landings(self.board, self.frame, -offset)
        for name, pin in found.items():
            pin.points = landings.points(name, [s for s in self.board.every() if s.layer == "m1" and s.net == name])
            if len(pin.points) < LEAST_POINTS:
                error = PinError(f"{self.path}: {self.spec['cell']}: pin {name} keeps {len(pin.points)} of its "
                                 f"{LEAST_POINTS} landing points beside the Metal2 routes")
                error.columns = self.pin_columns(name)
                raise error

        self.offset = offset
        self.pins_found = {name: pin.moved(offset) for name, pin in found.items()}
        moved = [s.moved(offset) for s in self.shapes()]
        moved += [shape for pin in self.pins_found.values() for shape in pin.added]
        self.final = moved
        for device in self.placed.devices:
            device["x"] = snap(device["x"] + offset)
        self.drops = [(snap(d[0] + offset), d[1], snap(d[2] + offset), d[3]) for d in self.placed.drops]
        frame = self.frame
        right = max(s.x1 + frame.clearance[s.layer] for s in moved if s.layer in frame.clearance)
        self.sites = math.ceil(right / frame.site - 1e-6)
        self.width = round(self.sites * frame.site, 3)
        return self


def build(spec, template):
    """Builds the layout, widening the gaps beside the columns of a net that found no route or of a port that found
    no pin. The pins are placed before the Metal2 routes, which then keep clear of their landing points; where the
    Metal2 routes fail, they go first and the pins keep clear of them instead. A port that finds no pin after every
    widening is tried once more with its columns kept from sharing a diffusion with the column after them, because
    a column turned to share its supply end has its output strap on the far side of its gate, which it walls in."""
    try:
        return _widened(spec, template, frozenset())
    except PinError as error:
        apart = frozenset(error.columns)
    return _widened(spec, template, apart)


def _widened(spec, template, apart):
    gaps = {}
    error = None
    for _ in range(WIDEN_TRIES):
        builder = Builder(spec, template, gaps, apart=apart)
        try:
            try:
                return builder.build()
            except LayoutError as failure:
                # Metal2 that fails beside the pins' landing points may pass where it goes first
                if hasattr(failure, "columns") and not getattr(failure, "metal2", False):
                    raise
                first = failure
            builder = Builder(spec, template, gaps, metal2_first=True, apart=apart)
            try:
                return builder.build()
            except LayoutError as failure:
                if hasattr(failure, "columns") or not hasattr(first, "columns"):
                    raise
                raise first from None
        except LayoutError as failure:
            if not hasattr(failure, "columns"):
                raise
            error = failure
            for index in failure.columns:
                for number in (index, index + 1):
                    if 0 < number < len(builder.columns):
                        gaps[number] = snap(gaps.get(number, 0.0) + WIDEN_STEP)
    raise error


def script_text(spec, template, spec_path, template_path):
    builder = build(spec, template)
    # a port's pin shape covers all of its Metal1, as its LEF pin does, and its label sits on a landing point
    labels = {"pins": {}, "text": []}
    for name in spec["ports"]:
        labels["pins"][name] = list(dict.fromkeys(s.box for s in builder.final if s.layer == "m1" and s.net == name))
    for name, pin in builder.pins_found.items():
        labels["text"].append((name, *pin.points[0]))
    for name, rail in template["rails"].items():
        labels["text"].append((name, snap(builder.width / 2), snap(sum(rail["y"]) / 2)))

    # inner nets that benches probe after extraction get a text label on their largest Metal1 and no pin shape
    for name in spec.get("probes", ()):
        metal = [s for s in builder.final if s.layer == "m1" and s.net == name]
        if not metal:
            raise LayoutError(f"{spec['path']}: {spec['cell']}: probe net {name} has no Metal1 to label")
        largest = max(metal, key=lambda s: ((s.x1 - s.x0) * (s.y1 - s.y0), s.x0, s.y0))
        labels["text"].append((name, snap((largest.x0 + largest.x1) / 2), snap((largest.y0 + largest.y1) / 2)))
    devices = [(d["kind"], d["w"], d["l"], d["ng"], d["mirrored"], d["x"], d["y"]) for d in builder.placed.devices]
    text = script.text(spec["cell"], spec_path, template_path, template, builder.width, builder.final, devices,
                       builder.drops, labels, KEPT_LAYERS)
    return text, builder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upd.draw.layout",
                                     description="write a cell's klayout.db layout script from its spec")
    parser.add_argument("spec")
    parser.add_argument("--template", default="specs/template.yaml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        spec = specs.load(args.spec)
        template = templates.load(args.template)
        text, builder = script_text(spec, template, args.spec, args.template)
    except (specs.SpecError, templates.TemplateError, LayoutError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_atomic(args.out, text)
    print(f"{args.out}: {builder.sites} sites, {builder.width:g} um wide")
    return 0


if __name__ == "__main__":
    sys.exit(main())
