import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"


@dataclass(frozen=True)
class Stage:
    index: int
    gate: str
    output: str
    pull_up: tuple
    pull_down: tuple


def stage_nets(spec):
    count = len(spec["stages"])
    nets = ["A"] + [f"n{index}" for index in range(1, count)] + [spec["output"]]
    return nets


def _stack(kind, index, gate, output, rail, width, length, fingers, depth):
    # device 0 sits at the output, device depth-1 at the rail
    letter = "P" if kind == "pmos" else "N"
    devices = []
    for position in range(depth):
        drain = output if position == 0 else f"{letter.lower()}{index}_{position}"
        source = rail if position == depth - 1 else f"{letter.lower()}{index}_{position + 1}"
        suffix = "" if depth == 1 else chr(ord("a") + position)
        devices.append(Device(f"M{letter}{index}{suffix}", kind, drain, gate, source, rail,
                              width, length, fingers))
    return tuple(devices)


def stages(spec):
    nets = stage_nets(spec)
    out = []
    for index, stage in enumerate(spec["stages"]):
        gate, output = nets[index], nets[index + 1]
        up = _stack("pmos", index, gate, output, "VDD", stage["wp"], stage["l"],
                    stage["fingers"], stage["stack"])
        down = _stack("nmos", index, gate, output, "VSS", stage["wn"], stage["l"],
                      stage["fingers"], stage["stack"])
        out.append(Stage(index, gate, output, up, down))
    return out


def _inverter(index, gate, output, stage):
    up = _stack("pmos", index, gate, output, "VDD", stage["wp"], stage["l"], stage["fingers"], stage["stack"])
    down = _stack("nmos", index, gate, output, "VSS", stage["wn"], stage["l"], stage["fingers"], stage["stack"])
    return list(up + down)


def tap_nets(spec):
    count = 2 * spec["taps"]
    return [f"t{index // 2}" if index % 2 else f"h{index // 2}" for index in range(count)]


def _transmission_gate(name, output, source, n_gate, p_gate, size):
    return [Device(f"MPT{name}", "pmos", output, p_gate, source, "VDD", size["wp"], size["l"], size["fingers"]),
            Device(f"MNT{name}", "nmos", output, n_gate, source, "VSS", size["wn"], size["l"], size["fingers"])]


def _programmable(spec):
    out = []

    # delay chain, with the first stage of one more element on the last tap, whose output drives nothing, so that
    # every tap carries the same stage input and the last step is as long as the others
    taps = tap_nets(spec)
    for index, output in enumerate(taps):
        gate = "A" if index == 0 else taps[index - 1]
        out += _inverter(index, gate, output, spec["element"][index % 2])
    out += _inverter(len(taps), taps[-1], f"h{spec['taps']}", spec["element"][0])

    # multiplexer tree, each level followed by its select inverter
    # Muxes run from the last to the first and input 1 comes before input 0, so that the mux placed next to the
    # chain takes its last taps and the tap wires nest. Each select inverter follows its level, so that the
    # select lines of a level stay within that level's columns.
    size = spec["transmission_gate"]
    inputs = [f"t{index}" for index in range(spec["taps"])]
    for level in range(spec["select"]):
        select, inverse = f"S{level}", f"sb{level}"
        outputs = [f"m{level}_{index}" for index in range(len(inputs) // 2)]
        for index in reversed(range(len(outputs))):
            name = f"{level}_{index}"
            out += _transmission_gate(f"{name}_1", outputs[index], inputs[2 * index + 1], select, inverse, size)
            out += _transmission_gate(f"{name}_0", outputs[index], inputs[2 * index], inverse, select, size)
        out += _inverter(f"S{level}", select, inverse, spec["select_inverter"])
        inputs = outputs

    # drive pair
    first, second = spec["drive_stages"]
    out += _inverter("D0", inputs[0], "d1", first)
    out += _inverter("D1", "d1", spec["output"], second)
    return out


PROBES = ("DYN", "NFOOT", "GMN2", "FOOT")


def _sized(name, kind, drain, gate, source, size):
    bulk = "VDD" if kind == "pmos" else "VSS"
    return Device(name, kind, drain, gate, source, bulk, size["w"], size["l"], size.get("fingers", 1))


def _domino(spec):
    out = []

    # delay element from CLK to FOOT
    count = len(spec["delay"])
    nets = ["CLK"] + [f"f{index}" for index in range(1, count)] + ["FOOT"]
    for index, stage in enumerate(spec["delay"]):
        out += _inverter(f"F{index}", nets[index], nets[index + 1], stage)

    # precharge beside the delay element's input, the footer beside its output, the evaluation network, the early
    # path and the keeper, so that only CLK runs the length of the delay element
    inputs = [pin for pin in spec["inputs"] if pin != "CLK"]
    out.append(_sized("MP1", "pmos", "DYN", "CLK", "VDD", spec["mp1"]))
    out.append(_sized("MN1", "nmos", "NFOOT", "FOOT", "VSS", spec["mn1"]))
    out += [_sized(f"M{pin}", "nmos", "DYN", pin, "NFOOT", spec["evaluation"]) for pin in inputs]
    out.append(_sized("MP3", "pmos", "GMN2", "X", "NFOOT", spec["mp3"]))
    out.append(_sized("MN3", "nmos", "GMN2", "X", "VSS", spec["mn3"]))
    out.append(_sized("MN2", "nmos", "DYN", "GMN2", "VSS", spec["mn2"]))
    out.append(_sized("MP2", "pmos", "DYN", "X", "VDD", spec["keeper"]))

    # output inverter
    out += _inverter("O", "DYN", spec["output"], spec["inverter"])
    return out


def devices(spec):
    if spec["class"] == "programmable":
        return _programmable(spec)
    if spec["class"] == "domino":
        return _domino(spec)
    return [device for stage in stages(spec) for device in stage.pull_up + stage.pull_down]


def spec_key(spec, device):
    """The spec key that sizes a device, for error messages (stages[1].wn, transmission_gate.wp)."""
    side = "wn" if device.kind == "nmos" else "wp"
    if spec["class"] == "domino":
        fixed = {"MP1": "mp1.w", "MP2": "keeper.ratio", "MN1": "mn1.w", "MN2": "mn2.w", "MP3": "mp3.w",
                 "MN3": "mn3.w", "MPO": "inverter.wp", "MNO": "inverter.wn"}
        if device.name in fixed:
            return fixed[device.name]
        stage = re.fullmatch(r"M[NP]F(\d+)", device.name)
        if stage:
            return f"delay[{stage.group(1)}].{side}"
        return "evaluation.w"
    match = re.fullmatch(r"M[NP](T|S|D)?(\d+)?.*", device.name)
    group, number = match.group(1), match.group(2)
    if spec["class"] != "programmable":
        return f"stages[{number}].{side}"
    if group == "T":
        return f"transmission_gate.{side}"
    if group == "S":
        return f"select_inverter.{side}"
    if group == "D":
        return f"drive_stages[{number}].{side}"
    return f"element[{int(number) % 2}].{side}"
