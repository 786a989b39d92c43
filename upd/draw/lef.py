import argparse
import os
import re
import sys

import klayout.db as db
import yaml

from upd.files import shown, write_atomic

DBU_UM = 0.001
NM_PER_UM = 1000
# antenna areas are printed to 0.0001 um2, as the kit's LEF prints them
NM2_PER_STEP = 100
STEPS_PER_UM2 = 10000
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
RAIL_USES = (("VDD", "POWER"), ("VSS", "GROUND"))
LAYER_KEYS = ("boundary", "metal1", "metal1_pin", "metal1_label")
# layers that carry a net to a port's Metal1 from elsewhere, with their kit defaults; Via1 is not in the row
# template, because a cell uses it only where Metal1 cannot finish a net
CONNECTING = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal2": (10, 0), "via1": (19, 0)}


class LefError(Exception):
    def __init__(self, path, text):
        super().__init__(f"{path}: {text}")


def um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), NM_PER_UM)
    text = f"{sign}{whole}"
    if fraction:
        text += "." + f"{fraction:03d}".rstrip("0")
    return text


def um2(area):
    whole, fraction = divmod((area + NM2_PER_STEP // 2) // NM2_PER_STEP, STEPS_PER_UM2)
    text = f"{whole}"
    if fraction:
        text += "." + f"{fraction:04d}".rstrip("0")
    return text


def _where(box):
    return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)})"


def _nm(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LefError(path, f"{key}: {value!r} is not a length in um")
    steps = value * NM_PER_UM
    if abs(steps - round(steps)) > 1e-6:
        raise LefError(path, f"{key}: {value} is not on the 1 nm grid")
    return int(round(steps))


def _mapping(path, key, value):
    if not isinstance(value, dict):
        raise LefError(path, f"{key}: is missing or not a mapping")
    return value


def _layer(path, key, value):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, int) and not isinstance(part, bool) and part >= 0 for part in value)):
        raise LefError(path, f"{key}: {value!r} is not a [layer, datatype] pair")
    return tuple(value)


def size(path):
    """Width and height in um from the SIZE line of a LEF macro."""
    if not os.path.isfile(path):
        raise LefError(path, "no such LEF file")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except UnicodeDecodeError:
        raise LefError(path, "garbled LEF (not UTF-8 text)") from None
    found = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if len(found) != 1:
        raise LefError(path, f"{len(found)} SIZE lines where one was expected")
    try:
        width, height = (float(value) for value in found[0])
    except ValueError:
        width = height = 0.0
    if width <= 0 or height <= 0:
        raise LefError(path, f"SIZE {found[0][0]} BY {found[0][1]} is not a pair of lengths")
    return width, height


def read_template(path):
    if not os.path.isfile(path):
        raise LefError(path, "no such file")
    try:
        with open(path, encoding="utf-8") as handle:
            data = yaml.safe_load(handle)
    except yaml.YAMLError as exc:
        problem = getattr(exc, "problem", None) or "unreadable"
        raise LefError(path, f"not valid YAML ({problem})")
    data = _mapping(path, "top level", data)

    height = _nm(path, "height", data.get("height"))
    site = _mapping(path, "site", data.get("site"))
    site_name = site.get("name")
    if not isinstance(site_name, str) or not site_name:
        raise LefError(path, f"site.name: {site_name!r} is not a site name")
    site_width = _nm(path, "site.width", site.get("width"))
    if height <= 0 or site_width <= 0:
        raise LefError(path, "height and site.width must be positive")

    layers = _mapping(path, "layers", data.get("layers"))
    found = {key: _layer(path, f"layers.{key}", layers.get(key)) for key in LAYER_KEYS}
    for key, default in CONNECTING.items():
        found[key] = _layer(path, f"layers.{key}", layers.get(key, list(default)))

    rails = {}
    for name, rail in _mapping(path, "rails", data.get("rails")).items():
        use = next((use for prefix, use in RAIL_USES if str(name).startswith(prefix)), None)
        if use is None:
            raise LefError(path, f"rails.{name}: a rail name must start with VDD or VSS")
        span = _mapping(path, f"rails.{name}", rail).get("y")
        if not isinstance(span, list) or len(span) != 2:
            raise LefError(path, f"rails.{name}.y: {span!r} is not a [bottom, top] pair")
        bottom, top = (_nm(path, f"rails.{name}.y", value) for value in span)
        if bottom >= top:
            raise LefError(path, f"rails.{name}.y: bottom {span[0]} is not below top {span[1]}")
        rails[str(name)] = (bottom, top, use)

    return {
        "height": height,
        "site_name": site_name,
        "site_width": site_width,
        "layers": found,
        "rails": rails,
    }


def _spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_ports(path, cell):
    if not os.path.isfile(path):
        raise LefError(path, "no such file")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except UnicodeDecodeError:
        raise LefError(path, "not a text netlist")

    ports = None
    closed = False
    pininfo = []
    inside = False
    for line in _spice_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise LefError(path, f"two .subckt lines for {cell}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            inside = True
        elif key == ".ends" and inside:
            inside = False
            closed = True
        elif key == "*.pininfo" and inside:
            pininfo.extend(words[1:])

    if ports is None:
        raise LefError(path, f"no .subckt line for {cell}")
    if not closed:
        raise LefError(path, f"no .ends for {cell}")
    if not ports:
        raise LefError(path, f"subcircuit {cell} has no ports")
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise LefError(path, f"port {', '.join(twice)} is listed twice on the .subckt line of {cell}")

    directions = {}
    for entry in pininfo:
        name, colon, code = entry.rpartition(":")
        if not colon or not name:
            raise LefError(path, f"PININFO entry {entry!r} is not NAME:DIRECTION")
        if code.upper() not in DIRECTIONS:
            raise LefError(path, f"PININFO gives {name} the direction {code!r}, not I, O or B")
        direction = DIRECTIONS[code.upper()]
        if directions.setdefault(name, direction) != direction:
            raise LefError(path, f"PININFO gives {name} two directions")
    unknown = sorted(set(directions) - set(ports))
    if unknown:
        raise LefError(path, f"PININFO lists {', '.join(unknown)}, which is no port of {cell}")
    unlisted = [port for port in ports if port not in directions]
    if unlisted:
        raise LefError(path, f"PININFO of {cell} does not list port {', '.join(unlisted)}")
    return [(port, directions[port]) for port in ports]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        found.setdefault(shape.text_string, []).append(shape.text_pos)
    return found


def rectangles(region, path, what):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            if not piece.is_box():
                raise LefError(path, f"{what} at {_where(polygon.bbox())} is not Manhattan")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def read_layout(path, name):
    if not os.path.isfile(path):
        raise LefError(path, "no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        reason = str(exc).split(" in Layout.read")[0].splitlines()[0]
        raise LefError(path, f"cannot read the GDS ({reason})")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(path, f"database unit is {layout.dbu} um, not {DBU_UM} um")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(path, f"no cell named {name}")
    if not cell.is_top():
        raise LefError(path, f"cell {name} is not a top cell")
    return layout, cell


def conductors(layout, cell, layers):
    """The regions through which a net reaches Metal1: Metal1, Metal2, Via1, contacts, GatPoly and diffusion (Activ
    outside the gates), and Activ itself for the gate areas."""
    found = {key: _region(layout, cell, layers[key]) for key in ("metal1", "metal2", "via1", "cont", "gatpoly")}
    found["activ"] = _region(layout, cell, layers["activ"])
    found["diffusion"] = (found["activ"] - found["gatpoly"]).merged()
    return found


def connected(regions, seed):
    """The Metal1 of the net that a seed region of Metal1 lies on: what touches it on Metal1, through Via1 and
    Metal2, through contacts to GatPoly, and through contacts to diffusion."""
    metal1, metal2, via1, cont = regions["metal1"], regions["metal2"], regions["via1"], regions["cont"]
    found = metal1.interacting(seed)
    size = -1
    while found.count() != size:
        size = found.count()
        upper = metal2.interacting(via1.interacting(found))
        below = cont.interacting(found)
        lower = regions["gatpoly"].interacting(below) + regions["diffusion"].interacting(below)
        found = metal1.interacting(found + via1.interacting(upper) + cont.interacting(lower)).merged()
    return found


def antenna(regions, net, direction):
    """The gate area (GatPoly over Activ) that an input's net reaches, or the source/drain diffusion that an
    output's net contacts, in nm2; None for other directions."""
    below = regions["cont"].interacting(net)
    if direction == "INPUT":
        return (regions["gatpoly"].interacting(below) & regions["activ"]).area()
    if direction == "OUTPUT":
        return regions["diffusion"].interacting(below).area()
    return None


def abstract(gds, netlist, template):
    name = os.path.splitext(os.path.basename(gds))[0]
    row = read_template(template)
    layout, cell = read_layout(gds, name)
    ports = read_ports(netlist, name)
    layers = row["layers"]

    # boundary against the row template
    boundary = _region(layout, cell, layers["boundary"])
    if boundary.is_empty():
        raise LefError(gds, f"{name}: no boundary on {layers['boundary'][0]}/{layers['boundary'][1]}")
    frame = boundary.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise LefError(gds, f"{name}: boundary origin is {um(frame.left)} {um(frame.bottom)}, not 0 0")
    if frame.height() != row["height"]:
        raise LefError(gds, f"{name}: boundary height is {um(frame.height())}, not the row height {um(row['height'])}")
    if frame.width() % row["site_width"]:
        raise LefError(gds, f"{name}: boundary width {um(frame.width())} is not a whole number "
                            f"of {um(row['site_width'])} sites")
    for rail in row["rails"]:
        if rail not in dict(ports):
            raise LefError(netlist, f"rail {rail} is no port of {name}")

    metal1 = _region(layout, cell, layers["metal1"])
    pin_polygons = list(_region(layout, cell, layers["metal1_pin"]).each())
    labels = _labels(layout, cell, layers["metal1_label"])

    # pin shapes under each port label
    regions = conductors(layout, cell, layers)
    owner = {}
    pins = []
    for port, direction in ports:
        points = labels.get(port)
        if not points:
            raise LefError(gds, f"{name}: port {port} has no label")
        shape = db.Region()
        for point in points:
            hits = [index for index, polygon in enumerate(pin_polygons) if polygon.inside(point)]
            if not hits:
                raise LefError(gds, f"{name}: label of port {port} at {um(point.x)} {um(point.y)} "
                                    f"is on no pin shape")
            for index in hits:
                shape.insert(pin_polygons[index])
        shape.merge()

        # a net in several pieces of Metal1 joined below or above has a pin shape on each piece
        net = connected(regions, shape)
        for index, polygon in enumerate(pin_polygons):
            if not net.interacting(db.Region(polygon)).is_empty():
                if owner.setdefault(index, port) != port:
                    raise LefError(gds, f"{name}: one pin shape is on the nets of {owner[index]} and {port}")
                shape.insert(polygon)
        shape.merge()

        uncovered = shape - metal1
        if not uncovered.is_empty():
            raise LefError(gds, f"{name}: pin shape of {port} at {_where(uncovered.bbox())} is not on Metal1")
        if port in row["rails"]:
            bottom, top, use = row["rails"][port]
            rail = db.Region(db.Box(0, bottom, frame.width(), top))
            if not (rail - shape).is_empty():
                raise LefError(gds, f"{name}: pin shape of {port} does not cover its rail "
                                    f"from y {um(bottom)} to {um(top)}")
        else:
            use = "SIGNAL"
        # the pin holds every piece of its net's Metal1, as the kit's LEF does, so that no piece of the net is
        # an obstruction to the router that connects it
        outside = net - shape
        if not outside.is_empty():
            raise LefError(gds, f"{name}: Metal1 of port {port} at {_where(outside.bbox())} is outside its pin shape")

        # antenna areas, which OpenROAD's antenna check and repair read
        area = antenna(regions, net, direction) if use == "SIGNAL" else None
        if area == 0:
            reached = "no gate" if direction == "INPUT" else "no source/drain diffusion"
            raise LefError(gds, f"{name}: {direction.lower()} pin {port} reaches {reached}, so it has no antenna area")
        pins.append((port, direction, use, area, rectangles(shape, gds, f"{name}: pin shape of {port}")))

    for index, polygon in enumerate(pin_polygons):
        if index not in owner:
            raise LefError(gds, f"{name}: pin shape at {_where(polygon.bbox())} is on no port's net")

    # everything else is obstruction
    pin_region = db.Region()
    for polygon in pin_polygons:
        pin_region.insert(polygon)
    obstructions = [
        ("Metal1", rectangles(metal1 - pin_region, gds, f"{name}: Metal1")),
        ("Metal2", rectangles(_region(layout, cell, layers["metal2"]), gds, f"{name}: Metal2")),
    ]

    return format_lef(gds, name, frame, row, pins, obstructions)


def format_lef(gds, name, frame, row, pins, obstructions):
    lines = [
        f"# generated by python3 -m upd.draw.lef from {shown(gds)}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(frame.width())} BY {um(frame.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {row['site_name']} ;",
    ]

    for port, direction, use, area, boxes in pins:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if area is not None and direction == "INPUT":
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {um2(area)} LAYER Metal1 ;"]
        elif area is not None:
            lines.append(f"    ANTENNADIFFAREA {um2(area)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {_rect(box)} ;" for box in boxes]
        lines += ["    END", f"  END {port}"]

    if any(boxes for _, boxes in obstructions):
        lines.append("  OBS")
        for layer, boxes in obstructions:
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {_rect(box)} ;" for box in boxes]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _rect(box):
    return " ".join(um(value) for value in (box.left, box.bottom, box.right, box.top))


def write_lef(gds, netlist, template, out):
    gds, netlist, template, out = (os.fspath(path) for path in (gds, netlist, template, out))
    try:
        text = abstract(gds, netlist, template)
    except LefError:
        # A stale abstract from an earlier build would pass for this one, so it goes too.
        if os.path.isfile(out):
            os.unlink(out)
        raise
    try:
        write_atomic(out, text)
    except OSError as exc:
        raise LefError(out, f"cannot write ({exc.strerror or exc})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upd.draw.lef", description="Write the LEF abstract of a cell.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--template", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write_lef(args.gds, args.netlist, args.template, args.out)
    except LefError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
