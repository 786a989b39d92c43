import argparse
import json
import math
import os
import re
import sys
from collections import Counter

from upd import spec as specs, stimulus
from upd.files import ROOT, git, write_atomic
from upd.model import characterise, liberty
from upd.check import buffers

# the stage databases that block/report.tcl lists, in flow order
STAGES = ("1_synth", "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
          "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts",
          "5_1_grt", "5_2_route", "5_3_fillcell", "6_final")
STEP_NAMES = {
    "2_1_floorplan": "floorplan (remove_buffers, repair_timing)",
    "3_3_place_gp": "global placement (remove_buffers, buffer_ports)",
    "3_4_place_resized": "resize (repair_design)",
    "4_1_cts": "clock tree (clock_tree_synthesis, repair_timing)",
    "5_1_grt": "global route (repair_design, repair_timing)",
    "5_3_fillcell": "fill cells",
}
SLOW, TYPICAL = "slow", "typ"
EDGES = ("rise", "fall")
PORT_BUFFER = re.compile(r"(input|output)\d+")
MASTER_TYPES = ("CORE", "CORE_SPACER", "CORE_WELLTAP", "CORE_TIEHIGH", "CORE_TIELOW", "CORE_ANTENNACELL")


class BlockError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise BlockError(f"{where}: {text!r} is not a finite figure (no constrained path)")
    return value


def _lines(path):
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise BlockError(f"{path}: the file is empty")
    return lines


def read_instances(path):
    """{stage: {instance: (master, type, area)}} for every stage of STAGES."""
    stages = {}
    for number, fields in _lines(path):
        where = f"{path}: line {number}"
        if len(fields) != 6 or fields[0] != "stage" or fields[1] not in STAGES or fields[4] not in MASTER_TYPES:
            raise BlockError(f"{where}: not 'stage STAGE INSTANCE MASTER TYPE AREA'")
        instances = stages.setdefault(fields[1], {})
        if fields[2] in instances:
            raise BlockError(f"{where}: instance {fields[2]} is listed twice in stage {fields[1]}")
        instances[fields[2]] = (fields[3], fields[4], _number(fields[5], where))
    missing = [stage for stage in STAGES if stage not in stages]
    if missing:
        raise BlockError(f"{path}: no instances for stage {', '.join(missing)}")
    return stages


def read_timing(path):
    """Corners, slacks {(code, corner, check): ns}, arcs {(code, corner, edge): json path} and the probe."""
    corners, slacks, arcs, probe = {}, {}, {}, None
    for number, fields in _lines(path):
        where = f"{path}: line {number}"
        kind = fields[0]
        if kind == "corner" and len(fields) >= 3:
            corners[fields[1]] = fields[2:]
        elif kind == "probe" and len(fields) == 3:
            probe = (fields[1], fields[2])
        elif kind == "slack" and len(fields) == 5 and fields[3] in ("setup", "hold"):
            slacks[(fields[1], fields[2], fields[3])] = _number(fields[4], where) * 1e9
        elif kind == "arc" and len(fields) == 5 and fields[3] in EDGES:
            arcs[(fields[1], fields[2], fields[3])] = os.path.join(os.path.dirname(path), fields[4])
        else:
            raise BlockError(f"{where}: not a corner, probe, slack or arc line")
    for corner in (SLOW, TYPICAL):
        if corner not in corners:
            raise BlockError(f"{path}: no corner {corner}")
    codes = list(dict.fromkeys(code for code, _, _ in slacks))
    if not codes:
        raise BlockError(f"{path}: no slack lines")
    for code in codes:
        for corner in corners:
            for check in ("setup", "hold"):
                if (code, corner, check) not in slacks:
                    raise BlockError(f"{path}: no {check} slack for code {code} at corner {corner}")
            if probe is None:
                continue
            for edge in EDGES:
                if (code, corner, edge) not in arcs:
                    raise BlockError(f"{path}: no {edge} arc of {probe[0]} for code {code} at corner {corner}")
    if arcs and probe is None:
        raise BlockError(f"{path}: arc lines but no probe line")
    return corners, codes, slacks, arcs, probe


def arc_delay(path, instance):
    """Delay from instance/A to instance/X on the path that OpenSTA reports, and the input slew and load there,
    in ns and fF."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as handle:
            points = json.load(handle)["checks"][0]["source_path"]
        by_pin = {point["pin"]: point for point in points}
        start, end = by_pin[f"{instance}/A"], by_pin[f"{instance}/X"]
        delay = (float(end["arrival"]) - float(start["arrival"])) * 1e9
        slew = float(start["slew"]) * 1e9
        load = float(end["capacitance"]) * 1e15
    except (ValueError, KeyError, IndexError, TypeError):
        raise BlockError(f"{path}: no path through {instance}/A and {instance}/X") from None
    if not all(math.isfinite(value) for value in (delay, slew, load)) or delay <= 0:
        raise BlockError(f"{path}: no positive delay from {instance}/A to {instance}/X")
    return delay, slew, load


def liberty_delays(lib_paths, cell, spec_path):
    """{code: (rise, fall)} in ns of each `when` arc at the comparison point, from the corner's library that
    holds the cell."""
    spec = specs.load(spec_path)
    transition, load = stimulus.comparison_point()
    holding = [path if os.path.isabs(path) else os.path.join(ROOT, path)
               for path in lib_paths if os.path.basename(path).startswith("upd_")]
    if len(holding) != 1:
        raise BlockError(f"{spec_path}: {len(holding)} project Liberty files in the corner where one was expected")
    where = holding[0]
    try:
        group = liberty.cell(liberty.read(where), cell, where)
        delays = {}
        for _, output, _, _, when in characterise.arcs(spec):
            code = str(next(number for number in range(2 ** spec["select"])
                            if characterise.code_when(spec, number) == when))
            timing = liberty.arc(group, output, "A", where, when)
            delays[code] = tuple(liberty.lookup(timing.one(key, where=where), transition, load, where)
                                 for key in ("cell_rise", "cell_fall"))
    except (liberty.LibertyError, characterise.CharacteriseError) as problem:
        raise BlockError(str(problem)) from None
    return delays


def insertions(stages):
    """[(stage, Counter of (class, master) inserted, Counter of masters removed)] for each stage that changed."""
    steps = []
    for before, after in zip(STAGES, STAGES[1:]):
        old, new = stages[before], stages[after]
        added = Counter((kind(name, *new[name][:2]), new[name][0]) for name in new if name not in old)
        removed = Counter(old[name][0] for name in old if name not in new)
        if added or removed:
            steps.append((after, added, removed))
    return steps


def kind(name, master, master_type):
    """The part of the flow that inserted an instance, from the names that OpenROAD gives."""
    if master_type == "CORE_SPACER":
        return "fill"
    if name.startswith(("clkbuf_", "clkload")):
        return "clock tree"
    if name.startswith("hold"):
        return "hold repair"
    if PORT_BUFFER.fullmatch(name):
        return "port buffer"
    return "repair"


def delay_cell(master):
    return master.startswith("upd_") or "dlygate" in master


def misplaced(steps):
    """Delay cells that the flow inserted as anything but hold-fix cells."""
    return [f"{STEP_NAMES.get(stage, stage)}: {count} {master} inserted as {part}"
            for stage, added, _ in steps for (part, master), count in sorted(added.items())
            if part not in ("hold repair", "fill") and delay_cell(master)]


def worst(values):
    """The least of (value, label) pairs, the first on a tie."""
    if not values:
        raise BlockError("no slack to compare")
    return min(values, key=lambda pair: pair[0])


class Design:
    def __init__(self, folder):
        self.folder = folder
        self.name = os.path.basename(os.path.normpath(folder))
        self.stages = read_instances(os.path.join(folder, "upd", "instances.txt"))
        self.corners, self.codes, self.slacks, self.arcs, self.probe = read_timing(
            os.path.join(folder, "upd", "timing.txt"))
        self.steps = insertions(self.stages)
        wall = os.path.join(folder, "upd", "wall.txt")
        self.wall = _number(_lines(wall)[0][1][-1], wall) if os.path.isfile(wall) else None

    def hold_cells(self):
        return Counter({master: count for _, added, _ in self.steps
                        for (part, master), count in added.items() if part == "hold repair"})

    def failures(self, hold_only=None):
        found = [f"{self.name}: {text}" for text in misplaced(self.steps)]
        if hold_only is not None:
            inserted = self.hold_cells()
            if not inserted:
                found.append(f"{self.name}: hold repair inserted nothing, where it must insert {hold_only}")
            others = [f"{count} {master}" for master, count in sorted(inserted.items()) if master != hold_only]
            if others:
                found.append(f"{self.name}: hold repair inserted {', '.join(others)} beside {hold_only}, where "
                             f"it must insert {hold_only} alone")
        for (code, corner, check), slack in self.slacks.items():
            if slack < 0:
                found.append(f"{self.name}: code {code}: {check} slack {slack:.3f} ns at the {corner} corner")
        return found

    def cells(self):
        final = self.stages["6_final"]
        placed = [entry for entry in final.values() if entry[1] != "CORE_SPACER"]
        return Counter(master for master, _, _ in placed), sum(area for _, _, area in placed), \
            sum(1 for entry in final.values() if entry[1] == "CORE_SPACER")


def section(design, specs_folder):
    lines = [f"## {design.name}", ""]
    counts, area, fills = design.cells()
    took = f" The flow took {design.wall:.0f} s." if design.wall is not None else ""
    lines += [f"{sum(counts.values())} cells of {area:.1f} um2 (fill cells not counted; {fills} fill cells).{took}", ""]
    lines += ["| cell | count |", "|---|---|"]
    lines += [f"| {master} | {count} |" for master, count in sorted(counts.items())]
    lines.append("")

    lines += ["| code | setup slack, slow (ns) | hold slack, typical (ns) | setup slack, typical (ns) | "
              "hold slack, slow (ns) |", "|---|---|---|---|---|"]
    for code in design.codes:
        figures = [design.slacks[(code, corner, check)]
                   for corner, check in ((SLOW, "setup"), (TYPICAL, "hold"), (TYPICAL, "setup"), (SLOW, "hold"))]
        lines.append(f"| {code} | " + " | ".join(f"{value:.3f}" for value in figures) + " |")
    setup, setup_code = worst([(design.slacks[(code, SLOW, "setup")], code) for code in design.codes])
    hold, hold_code = worst([(design.slacks[(code, TYPICAL, "hold")], code) for code in design.codes])
    lines += ["", f"Worst setup slack at the slow corner: {setup:.3f} ns (code {setup_code}). "
              f"Worst hold slack at the typical corner: {hold:.3f} ns (code {hold_code}).", ""]

    if design.probe is not None:
        instance, cell = design.probe
        spec_path = os.path.join(specs_folder, f"{cell}.yaml")
        point_transition, point_load = stimulus.comparison_point()
        lines += [f"A to X of {instance} ({cell}) by OpenSTA on the routed design, beside the `when` arc of the "
                  "corner's project Liberty at the comparison point (input transition "
                  f"{point_transition * 1000:.1f} ps, load {point_load * 1000:.1f} fF). The instance's own input "
                  "slew and load differ from that point, as the columns give.", "",
                  "| code | corner | rise (ps) | fall (ps) | Liberty rise (ps) | Liberty fall (ps) | "
                  "input slew (ps) | load (fF) |", "|---|---|---|---|---|---|---|---|"]
        for corner in (SLOW, TYPICAL):
            table = liberty_delays(design.corners[corner], cell, spec_path)
            for code in design.codes:
                rise, slew, load = arc_delay(design.arcs[(code, corner, "rise")], instance)
                fall, _, _ = arc_delay(design.arcs[(code, corner, "fall")], instance)
                if code not in table:
                    raise BlockError(f"{spec_path}: no `when` arc for code {code}")
                lines.append(f"| {code} | {corner} | {rise * 1000:.0f} | {fall * 1000:.0f} | "
                             f"{table[code][0] * 1000:.1f} | {table[code][1] * 1000:.1f} | {slew * 1000:.0f} | "
                             f"{load:.1f} |")
        lines.append("")

    lines += ["Cells that each step inserted, classed by the names that OpenROAD gives them:", "",
              "| step | part | cell | inserted |", "|---|---|---|---|"]
    rows = [(STEP_NAMES.get(stage, stage), part, master, count)
            for stage, added, _ in design.steps for (part, master), count in sorted(added.items()) if part != "fill"]
    lines += [f"| {step} | {part} | {master} | {count} |" for step, part, master, count in rows]
    if not rows:
        lines.append("| none | | | |")
    removed = [f"{count} {master} ({STEP_NAMES.get(stage, stage)})"
               for stage, _, gone in design.steps for master, count in sorted(gone.items())]
    lines += ["", f"Removed: {', '.join(removed) if removed else 'none'}."]
    hold = design.hold_cells()
    if hold:
        areas = {master: area for stage in design.stages.values() for master, _, area in stage.values()}
        total = sum(count * areas[master] for master, count in hold.items())
        lines.append("Hold repair inserted " + ", ".join(f"{count} {master}" for master, count in sorted(hold.items()))
                     + f", {total:.1f} um2 in all.")
    else:
        lines.append("Hold repair inserted nothing.")
    lines.append("")
    return lines


def revision(root):
    head = git(root, BlockError, "rev-parse", "--short", "HEAD").strip()
    dirty = git(root, BlockError, "status", "--porcelain", "--untracked-files=no").strip()
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def text(designs, report, root, specs_folder):
    hold_buffer = report.hold
    lines = ["# The block delay_line", "",
             f"Written by `python3 -m upd.check.block` after `make block`, at {revision(root)}. The flow runs "
             "OpenROAD-flow-scripts on ihp-sg13g2 with CORNERS = slow typ. The slow corner reads "
             + " and ".join(os.path.basename(path) for path in designs[0].corners[SLOW])
             + ", and the typical corner reads "
             + " and ".join(os.path.basename(path) for path in designs[0].corners[TYPICAL])
             + ". Slacks and delays are from OpenSTA on each routed design with its extracted parasitics, one "
             "select code at a time under set_case_analysis.", "",
             "## Buffers", "",
             "`report_buffers -filtered` under the block's libraries and dont_use list keeps these cells for port "
             "and fanout buffering:", "",
             "| cell | footprint |", "|---|---|"]
    lines += [f"| {cell} | {footprint} |" for cell, footprint in report.filtered]
    lines += ["", f"It names {hold_buffer} as the buffer that hold repair takes.", ""]
    for design in designs:
        lines += section(design, specs_folder)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upd.check.block",
                                     description="writes the block report from the flow's runs")
    parser.add_argument("folders", nargs="+", help="a run folder of make block, such as build/block/delay_line")
    # the buffer list is judged by upd.check.buffers, which `make block` runs first; this only reports it
    parser.add_argument("--buffers", required=True, help="report_buffers -filtered output of the block")
    parser.add_argument("--hold-only", action="append", default=[], metavar="DESIGN=CELL",
                        help="fail unless hold repair in DESIGN inserted CELL and nothing else")
    parser.add_argument("--specs", default="specs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        hold_only = {}
        for entry in args.hold_only:
            design, _, cell = entry.partition("=")
            if not design or not cell:
                raise BlockError(f"--hold-only {entry}: not DESIGN=CELL")
            hold_only[design] = cell
        report = buffers.read(args.buffers)
        designs = [Design(folder) for folder in args.folders]
        unknown = sorted(set(hold_only) - {design.name for design in designs})
        if unknown:
            raise BlockError(f"--hold-only names {', '.join(unknown)}, which is not among the run folders")
        failures = [failure for design in designs for failure in design.failures(hold_only.get(design.name))]
        write_atomic(args.out, text(designs, report, ROOT, args.specs) + "\n")
    except (BlockError, buffers.BufferError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"{args.out}: written")
    for failure in failures:
        print(f"fail: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
