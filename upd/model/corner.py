import os
import tomllib

from upd import kit

LIMITS = os.path.join("signoff", "upd.limits.toml")
PROCESSES = ("tt", "ss", "ff")
SECTIONS = ("bcs", "typ", "wcs")


class CornerError(Exception):
    pass


def load(name, limits=LIMITS):
    if not os.path.isfile(limits):
        raise CornerError(f"{limits}: no such limits file")
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as problem:
        raise CornerError(f"{limits}: garbled TOML ({problem})") from None
    corners = data.get("corner")
    if not isinstance(corners, list):
        raise CornerError(f"{limits}: corner: no [[corner]] tables")
    for corner in corners:
        if isinstance(corner, dict) and corner.get("name") == name:
            return _checked(limits, corner)
    known = ", ".join(str(corner.get("name")) for corner in corners if isinstance(corner, dict))
    raise CornerError(f"{limits}: corner: no corner named {name!r} (known: {known})")


def _checked(limits, corner):
    key = f"corner {corner['name']}"
    out = {"name": corner["name"]}
    process = corner.get("process")
    if process not in PROCESSES:
        raise CornerError(f"{limits}: {key}: process {process!r} is not one of {', '.join(PROCESSES)}")
    out["process"] = process
    for field in ("vdd", "temp"):
        value = corner.get(field)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"{limits}: {key}: {field} {value!r} is not a number")
        out[field] = float(value) if field == "vdd" else value
    for field in ("res", "cap", "hbt"):
        value = corner.get(field, "typ")
        if value not in SECTIONS:
            raise CornerError(f"{limits}: {key}: {field} {value!r} is not one of {', '.join(SECTIONS)}")
        out[field] = value
    return out


def liberty_name(corner):
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = corner["temp"]
    degrees = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"upd_{corner['name']}_{volts}V_{degrees}C"


def model_lines(corner):
    # the same sections, in the same order, as signoff's own decks, so that a table and its re-simulation
    # see the same devices
    models = os.path.join(kit.root(), "libs.tech", "ngspice", "models")
    sections = (("cornerMOSlv.lib", f"mos_{corner['process']}"),
                ("cornerMOShv.lib", f"mos_{corner['process']}"),
                ("cornerRES.lib", f"res_{corner['res']}"),
                ("cornerCAP.lib", f"cap_{corner['cap']}"),
                ("cornerHBT.lib", f"hbt_{corner['hbt']}"),
                ("cornerDIO.lib", f"dio_{corner['process']}"))
    lines = [f".lib {os.path.join(models, name)} {section}" for name, section in sections]
    lines.append(f".include {os.path.join(models, 'sg13g2_bondpad.lib')}")
    return lines
