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


def devices(spec):
    return [device for stage in stages(spec) for device in stage.pull_up + stage.pull_down]
