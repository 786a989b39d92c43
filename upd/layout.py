import argparse
import math
import sys

from upd import circuit, kit, placement, routing, script, spec as specs, template as templates
from upd.files import write_atomic
from upd.placement import RAILS, Frame, Placed
from upd.rules import (ACTIV_SPACE, METAL_AREA, METAL_SPACE, Board, LayoutError, PinError, Shape, snap, up)
from upd.routing import Terminal

KEPT_LAYERS = ("activ", "gatpoly", "cont", "metal1", "psd", "nwell")
WIDEN_STEP = 0.05
WIDEN_TRIES = 24
# pin half-widths: the narrow ones at every offset first, then the wide ones, which a select line hemmed in
# between the rail and the other select line needs to reach a grid crossing with 0.09 um2
PIN_HALVES = ((0.08, 0.1, 0.12, 0.15), (0.08, 0.1, 0.12, 0.15, 0.2, 0.25))
PIN_REACH = 0.2
PIN_STUB = 0.1


class Builder:
    """Places the device list of a spec in the template's two rows, routes it and finds its pins."""

    def __init__(self, spec, template, gaps=None):
        self.spec = spec
        self.path = spec["path"]
        self.template = template
        self.frame = Frame.of(template)
        self.gaps = dict(gaps or {})
        self.devices = circuit.devices(spec)

    # placement
    def place(self):
        self.columns = placement.order(placement.columns(self.devices))
        self.islands = placement.islands(self.columns)
        placed = Placed()
        bands = {}
        for number, island in enumerate(self.islands):
            placement.place_rows(island, self.frame, self.path, island[0].inner,
                                 lambda device: circuit.spec_key(self.spec, device))
            for column in island:
                column.x = 0.0
            for left, right in zip(island, island[1:]):
                right.x = snap(placement.shared_x(left, right) + self.gaps.get(right.index, 0.0))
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
        self.router = routing.Router(self.board, self.frame, self.path)
        layers = {}
        # every net is tried, so that one widening serves all the nets that found no route
        failed, columns, deferred = [], set(), []
        for net, terminals in self.nets():
            band = self.bands[terminals[0].column.island]
            # wires fill the band from its lower edge up, so that what is left stays in one piece for later pads
            prefer = snap(band[0] + METAL_SPACE + routing.HALF_WIRE)
            try:
                layers[net] = self.router.route(net, terminals, prefer).layer
            except routing.Deferred:
                deferred.append((net, terminals))
            except LayoutError as error:
                error.net = net
                failed.append(error)
                columns |= {t.column.index for t in terminals}
        if deferred and not failed:
            try:
                self.router.metal2(deferred)
                layers.update({net: "m2" for net, _ in deferred})
            except LayoutError as error:
                # a net that no height reaches gets room beside its columns; a search that runs out of steps
                # is not helped by room and ends the build
                if not hasattr(error, "columns"):
                    raise
                failed.append(error)
                columns |= set(error.columns)
        if failed:
            error = failed[0]
            if len(failed) > 1:
                others = ", ".join(failure.net for failure in failed[1:])
                error = LayoutError(f"{failed[0]} (nor for {others})")
            error.columns = sorted(columns)
            raise error
        self.layers = layers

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
        start = up(-left)
        ports = [p for p in self.spec["ports"] if p not in RAILS]
        body = max(s.x1 + frame.clearance[s.layer] for s in shapes if s.layer in frame.clearance)
        self.least_sites = math.ceil((body - left) / frame.site - 1e-6)
        # every offset within one site is tried, and the one that gives the fewest sites wins (the first of
        # equals). Pins that reach below their least height or join their metal by a stub are tried only where
        # plain ones cost a site, so that cells drawn without them keep their layout.
        for halves in PIN_HALVES:
            best = None
            for extended in (False, True):
                for step in range(int(round(frame.site / 0.005))):
                    offset = snap(start + step * 0.005)
                    found = {}
                    board = Board(self.board.every())
                    for port in ports:
                        pin = self.pin(port, offset, board, shapes, halves, extended)
                        if pin is None:
                            break
                        found[port] = pin
                        board.add(Shape("m1", port, *pin[0]))
                        if pin[1] is not None:
                            board.add(pin[1])
                    else:
                        right = max([body] + [rect[2] + frame.clearance["m1"] for rect, _ in found.values()])
                        sites = math.ceil((right + offset) / frame.site - 1e-6)
                        if best is None or sites < best[0]:
                            best = (sites, offset, found)
                if best is not None and best[0] <= self.least_sites:
                    break
            if best is not None:
                return best[1], best[2]
        raise PinError(f"{self.path}: no placement puts every pin ({', '.join(ports)}) on the "
                       f"{frame.site:g} um track grid")

    def pin(self, net, offset, board, shapes, halves, extended=False):
        """The least pin on the track grid that overlaps its own metal, as (rect, None); else, the least one that a
        short Metal1 stub joins to that metal, as (rect, stub); else None."""
        frame = self.frame
        pitch_x, pitch_y = frame.site, frame.pitch_y
        own = [s for s in shapes if s.layer == "m1" and s.net == net]
        limit_left = frame.clearance["m1"] - offset
        # a plain pin overlaps its metal; an extended one may lie up to PIN_STUB beside it
        apart_most = PIN_STUB + 1e-9 if extended else -1e-9
        reach = int(round(PIN_REACH / 0.02)) if extended else 0
        best, joined = None, None
        for shape in own:
            first = math.floor((shape.x0 + offset - 0.2 - PIN_STUB) / pitch_x)
            last = math.ceil((shape.x1 + offset + 0.2 + PIN_STUB) / pitch_x)
            for k in range(max(first, 1), last + 1):
                centre = snap(k * pitch_x - offset)
                for half in halves:
                    x0, x1 = snap(centre - half), snap(centre + half)
                    apart = max(x0 - shape.x1, shape.x0 - x1)
                    if x0 < limit_left - 1e-9 or apart > apart_most:
                        continue
                    height = max(0.16, up(METAL_AREA / (x1 - x0)))
                    for j in range(math.floor((shape.y0 - 0.6) / pitch_y), math.ceil((shape.y1 + 0.6) / pitch_y) + 1):
                        line = snap(j * pitch_y)
                        # an extended pin may reach below its least height, to overlap a short pad by a wire width
                        for lift in range(-reach, int(round(height / 0.02)) + 1):
                            y0 = snap(line - height + lift * 0.02)
                            y0 = min(y0, snap(shape.y1 - 0.01)) if y0 > shape.y1 else y0
                            y1 = snap(max(y0 + height, line))
                            if y1 < shape.y0 + 0.01 or y0 > shape.y1 - 0.01 or not (y0 <= line <= y1):
                                continue
                            rect = (x0, y0, x1, y1)
                            area = (x1 - x0) * (y1 - y0)
                            if apart > -1e-9:
                                if best is None and (joined is None or area < joined[0]):
                                    stub = self._stub(net, rect, shape, board)
                                    if stub is not None and \
                                            board.conflict(Shape("m1", net, *rect), company=(stub,)) is None:
                                        joined = (area, rect, stub)
                                continue
                            # the pin overlaps its metal by a full wire width one way, so that the two form no
                            # neck narrower than M1.a
                            wide = min(x1, shape.x1) - max(x0, shape.x0)
                            tall = min(y1, shape.y1) - max(y0, shape.y0)
                            if max(wide, tall) < 0.16 - 1e-9 or min(wide, tall) <= 0:
                                continue
                            if best is not None and area >= best[0]:
                                continue
                            if board.conflict(Shape("m1", net, *rect)) is None:
                                best = (area, rect)
        if best is not None:
            return best[1], None
        if joined is not None:
            return joined[1], joined[2]
        return None

    def _stub(self, net, rect, shape, board):
        """A horizontal Metal1 bar from a pin beside its metal into both, over the whole height that the two share,
        so that no notch is left between them; None where they share less than a wire width or the bar collides."""
        x0, y0, x1, y1 = rect
        if x0 >= shape.x1:
            left, right = max(shape.x0, snap(shape.x1 - 0.16)), min(x1, snap(x0 + 0.16))
        else:
            left, right = max(x0, snap(x1 - 0.16)), min(shape.x1, snap(shape.x0 + 0.16))
        low, high = max(y0, shape.y0), min(y1, shape.y1)
        if high - low < 0.16 - 1e-9:
            return None
        stub = Shape("m1", net, left, low, right, high)
        return stub if board.conflict(stub) is None else None

    def build(self):
        self.place()
        self.route()
        offset, pins = self.pins()
        self.offset = offset
        moved = [s.moved(offset) for s in self.shapes()]
        self.pin_shapes = {name: (snap(r[0] + offset), r[1], snap(r[2] + offset), r[3])
                           for name, (r, _) in pins.items()}
        moved += [Shape("m1", name, *rect) for name, rect in self.pin_shapes.items()]
        self.pin_stubs = {name: None if stub is None else stub.moved(offset) for name, (_, stub) in pins.items()}
        moved += [stub for stub in self.pin_stubs.values() if stub is not None]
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
    """Builds the layout, widening the gaps beside the columns of a net that found no route, and the gap before the
    last island until every pin lands on the track grid."""
    gaps = {}
    error = None
    for _ in range(WIDEN_TRIES):
        builder = Builder(spec, template, gaps)
        try:
            return builder.build()
        except PinError as failure:
            error = failure
            last = builder.islands[-1][0].index
            if last == 0:
                raise
            gaps[last] = snap(gaps.get(last, 0.0) + WIDEN_STEP)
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
    labels = {"pins": builder.pin_shapes, "text": []}
    for name, (x0, y0, x1, y1) in builder.pin_shapes.items():
        labels["text"].append((name, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
    for name, rail in template["rails"].items():
        labels["text"].append((name, snap(builder.width / 2), snap(sum(rail["y"]) / 2)))
    devices = [(d["kind"], d["w"], d["l"], d["ng"], d["mirrored"], d["x"], d["y"]) for d in builder.placed.devices]
    text = script.text(spec["cell"], spec_path, template_path, template, builder.width, builder.final, devices,
                       builder.drops, labels, KEPT_LAYERS)
    return text, builder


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
        text, builder = script_text(spec, template, args.spec, args.template)
    except (specs.SpecError, templates.TemplateError, LayoutError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_atomic(args.out, text)
    print(f"{args.out}: {builder.sites} sites, {builder.width:g} um wide")
    return 0


if __name__ == "__main__":
    sys.exit(main())
