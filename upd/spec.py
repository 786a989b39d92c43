import math
import os
import sys

from upd.files import read_yaml

GRID_UM = 0.005
LEAST_L_UM = 0.13
LEAST_W_UM = 0.15
CONTACTED_FINGER_UM = 0.30
FINGER_GRID_UM = 0.01

CLASSES = ("delay", "hold", "programmable", "domino")

TOP_FIELDS = {
    "cell": str,
    "class": str,
    "drive": int,
    "stack": int,
    "taps": int,
    "select": int,
    "stages": list,
}
TOP_OPTIONS = {"nearest_kit_cell": str}
STAGE_FIELDS = {"wn": float, "wp": float, "l": float}
STAGE_OPTIONS = {"fingers": int, "stack": int}

PROGRAMMABLE_FIELDS = {
    "cell": str,
    "class": str,
    "drive": int,
    "taps": int,
    "select": int,
    "element": list,
    "transmission_gate": dict,
    "select_inverter": dict,
    "drive_stages": list,
}
LEAST_SELECT = 1

DOMINO_FIELDS = {
    "cell": str,
    "class": str,
    "drive": int,
    "inputs": int,
    "evaluation": dict,
    "keeper": dict,
    "mp1": dict,
    "mn1": dict,
    "mn2": dict,
    "mp3": dict,
    "mn3": dict,
    "inverter": dict,
    "delay": list,
}
DOMINO_DEVICES = ("evaluation", "mp1", "mn1", "mn2", "mp3", "mn3")
DEVICE_FIELDS = {"w": float, "l": float}
DEVICE_OPTIONS = {"fingers": int}
KEEPER_FIELDS = {"ratio": float, "l": float}
DOMINO_STAGE_OPTIONS = {"fingers": int}
DOMINO_PINS = "ABCDEFGH"
LEAST_INPUTS = 2
DOMINO_PROBES = ["DYN", "NFOOT", "GMN2", "FOOT"]


class SpecError(Exception):
    pass


def _fail(path, key, text):
    raise SpecError(f"{path}: {key}: {text}")


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _number(path, key, value, kind):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            _fail(path, key, f"{value!r} is not a whole number")
        return value
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            _fail(path, key, f"{value!r} is not a length in um")
        return float(value)
    if not isinstance(value, kind):
        _fail(path, key, f"{value!r} is not a {kind.__name__}")
    return value


def _fields(path, prefix, data, required, optional):
    if not isinstance(data, dict):
        _fail(path, prefix or "top level", "is not a mapping")
    for key in data:
        if key not in required and key not in optional:
            allowed = ", ".join(list(required) + list(optional))
            _fail(path, f"{prefix}{key}", f"unknown key (allowed: {allowed})")
    out = {}
    for key, kind in required.items():
        if key not in data:
            _fail(path, f"{prefix}{key}", "missing field")
        out[key] = _number(path, f"{prefix}{key}", data[key], kind)
    for key, kind in optional.items():
        if key in data:
            out[key] = _number(path, f"{prefix}{key}", data[key], kind)
    return out


def _length(path, key, value, least, what):
    if not on_grid(value, GRID_UM):
        _fail(path, key, f"{value:g} um is off the 5 nm grid")
    if value < least - 1e-9:
        _fail(path, key, f"{value:g} um is below the least {what} of {least:g} um")


def _finger(path, key, width, fingers):
    finger = width / fingers
    if finger < CONTACTED_FINGER_UM - 1e-9 and not on_grid(finger, FINGER_GRID_UM):
        _fail(path, key, f"a finger of {finger:g} um is under {CONTACTED_FINGER_UM:g} um and not a "
                         f"multiple of 10 nm, which the kit's PCell draws without contacts")
    if finger < LEAST_W_UM - 1e-9:
        _fail(path, key, f"a finger of {finger:g} um is below the least width of {LEAST_W_UM:g} um")


def _stage(path, prefix, raw, options, stack, greatest=None):
    stage = _fields(path, prefix, raw, STAGE_FIELDS, options)
    stage.setdefault("fingers", 1)
    stage.setdefault("stack", stack)
    if stage["fingers"] < 1:
        _fail(path, prefix + "fingers", f"{stage['fingers']} is below the least finger count of 1")
    if stage["stack"] < 1:
        _fail(path, prefix + "stack", f"{stage['stack']} is below the least stack depth of 1")
    if greatest is not None and stage["stack"] > greatest:
        _fail(path, prefix + "stack", f"{stage['stack']} is above the greatest stack depth of {greatest} "
                                      f"in a programmable cell")
    if stage["stack"] > 1 and stage["fingers"] > 1:
        _fail(path, prefix + "fingers", f"{stage['fingers']} fingers with a stack of {stage['stack']}: "
                                        f"a stacked stage has exactly one finger")
    _length(path, prefix + "l", stage["l"], LEAST_L_UM, "channel length")
    for key in ("wn", "wp"):
        _length(path, prefix + key, stage[key], LEAST_W_UM, "width")
        _finger(path, prefix + key, stage[key], stage["fingers"])
    return stage


def _head(path, spec):
    name = spec["cell"]
    if spec["class"] not in CLASSES:
        _fail(path, "class", f"{spec['class']!r} is not one of {', '.join(CLASSES)}")
    if spec["drive"] < 1:
        _fail(path, "drive", f"{spec['drive']} is below the least drive of 1")
    if not name.endswith(f"_{spec['drive']}"):
        _fail(path, "cell", f"{name!r} does not end in _{spec['drive']}, the drive")


def _taps(path, spec):
    if spec["taps"] != 2 ** spec["select"]:
        _fail(path, "taps", f"{spec['taps']} taps do not match a select width of {spec['select']} "
                            f"(2 ** select = {2 ** spec['select']})")


def _chain(data, path):
    spec = _fields(path, "", data, TOP_FIELDS, TOP_OPTIONS)
    _head(path, spec)
    if spec["stack"] < 1:
        _fail(path, "stack", f"{spec['stack']} is below the least stack depth of 1")
    if spec["select"] < 0:
        _fail(path, "select", f"{spec['select']} is below the least select width of 0")
    _taps(path, spec)
    if spec["select"] != 0:
        _fail(path, "select", f"{spec['select']}: a {spec['class']} cell has no select pins (select 0)")
    if not spec["stages"]:
        _fail(path, "stages", "no stages (the least stage count is 1)")

    stages = [_stage(path, f"stages[{index}].", raw, STAGE_OPTIONS, spec["stack"])
              for index, raw in enumerate(spec["stages"])]
    spec["stages"] = stages

    inverting = len(stages) % 2 == 1
    if spec["class"] == "hold" and inverting:
        _fail(path, "stages", f"{len(stages)} stages: a hold cell has an even stage count, so that X = A")
    spec["output"] = "Y" if inverting else "X"
    spec["function"] = "!A" if inverting else "A"
    spec["inputs"] = ["A"]
    spec["ports"] = [spec["output"], "A", "VDD", "VSS"]
    spec["directions"] = {spec["output"]: "O", "A": "I", "VDD": "B", "VSS": "B"}
    return spec


def _pair(path, key, raw, what):
    if len(raw) != 2:
        _fail(path, key, f"{what} has exactly two inverting stages, not {len(raw)}")
    return [_stage(path, f"{key}[{index}].", stage, STAGE_OPTIONS, 1, greatest=1)
            for index, stage in enumerate(raw)]


def _programmable(data, path):
    spec = _fields(path, "", data, PROGRAMMABLE_FIELDS, TOP_OPTIONS)
    _head(path, spec)
    if spec["select"] < LEAST_SELECT:
        _fail(path, "select", f"a select width of {spec['select']} is below the least select width of "
                              f"{LEAST_SELECT} for a programmable cell")
    _taps(path, spec)

    spec["element"] = _pair(path, "element", spec["element"], "a delay element")
    for key in ("transmission_gate", "select_inverter"):
        spec[key] = _stage(path, f"{key}.", spec[key], {}, 1, greatest=1)
    spec["drive_stages"] = _pair(path, "drive_stages", spec["drive_stages"], "the drive")

    selects = [f"S{bit}" for bit in range(spec["select"])]
    spec["output"] = "X"
    spec["function"] = "A"
    spec["inputs"] = ["A", *selects]
    spec["ports"] = ["X", "A", *selects, "VDD", "VSS"]
    spec["directions"] = {"X": "O", **{pin: "I" for pin in spec["inputs"]}, "VDD": "B", "VSS": "B"}
    return spec


def _device(path, prefix, raw):
    device = _fields(path, prefix, raw, DEVICE_FIELDS, DEVICE_OPTIONS)
    device.setdefault("fingers", 1)
    if device["fingers"] < 1:
        _fail(path, prefix + "fingers", f"{device['fingers']} is below the least finger count of 1")
    _length(path, prefix + "l", device["l"], LEAST_L_UM, "channel length")
    _length(path, prefix + "w", device["w"], LEAST_W_UM, "width")
    _finger(path, prefix + "w", device["w"], device["fingers"])
    return device


def _keeper(path, raw, evaluation):
    keeper = _fields(path, "keeper.", raw, KEEPER_FIELDS, {})
    ratio = keeper["ratio"]
    if ratio <= 0:
        _fail(path, "keeper.ratio", f"a ratio of {ratio:g} is not above 0")
    _length(path, "keeper.l", keeper["l"], LEAST_L_UM, "channel length")

    width = ratio * evaluation["w"] / evaluation["l"] * keeper["l"]
    width = round(round(width / GRID_UM) * GRID_UM, 6)
    if width < LEAST_W_UM - 1e-9:
        _fail(path, "keeper.ratio", f"a ratio of {ratio:g} with l {keeper['l']:g} um gives a keeper {width:g} um "
                                    f"wide, below the least width of {LEAST_W_UM:g} um")
    _finger(path, "keeper.ratio", width, 1)
    keeper["w"] = width
    keeper["fingers"] = 1
    return keeper


def _domino(data, path):
    spec = _fields(path, "", data, DOMINO_FIELDS, TOP_OPTIONS)
    _head(path, spec)
    if spec["inputs"] < LEAST_INPUTS:
        _fail(path, "inputs", f"{spec['inputs']} is below the least input count of {LEAST_INPUTS}")
    if spec["inputs"] > len(DOMINO_PINS):
        _fail(path, "inputs", f"{spec['inputs']} is above the greatest input count of {len(DOMINO_PINS)} "
                              f"(inputs A to {DOMINO_PINS[-1]})")

    for key in DOMINO_DEVICES:
        spec[key] = _device(path, f"{key}.", spec[key])
    spec["keeper"] = _keeper(path, spec["keeper"], spec["evaluation"])
    spec["inverter"] = _stage(path, "inverter.", spec["inverter"], DOMINO_STAGE_OPTIONS, 1)

    count = len(spec["delay"])
    if count < 2 or count % 2:
        _fail(path, "delay", f"{count} stages: a domino cell has an even delay stage count of at least 2, "
                             f"so that FOOT follows CLK")
    spec["delay"] = [_stage(path, f"delay[{index}].", raw, DOMINO_STAGE_OPTIONS, 1)
                     for index, raw in enumerate(spec["delay"])]

    pins = list(DOMINO_PINS[:spec["inputs"]])
    spec["output"] = "X"
    spec["function"] = f"CLK&({'|'.join(pins)})"
    spec["inputs"] = ["CLK", *pins]
    spec["ports"] = ["X", "CLK", *pins, "VDD", "VSS"]
    spec["directions"] = {"X": "O", **{pin: "I" for pin in spec["inputs"]}, "VDD": "B", "VSS": "B"}
    spec["probes"] = list(DOMINO_PROBES)
    return spec


def check(data, path):
    kind = data.get("class") if isinstance(data, dict) else None
    if kind == "programmable":
        spec = _programmable(data, path)
    elif kind == "domino":
        spec = _domino(data, path)
    else:
        spec = _chain(data, path)
    spec["path"] = path
    return spec


def load(path):
    data = read_yaml(path, SpecError, "spec")
    spec = check(data, path)
    stem = os.path.splitext(os.path.basename(path))[0]
    if spec["cell"] != stem:
        _fail(path, "cell", f"{spec['cell']!r} differs from the file name {stem!r}")
    return spec


def main(argv):
    status = 0
    for path in argv:
        try:
            load(path)
        except SpecError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
