import argparse
import math
import os
import re
import sys

# signoff runs this module as a bench's post under the machine's python3, so it imports the standard library only

EDGES = ("rise", "fall")
MEASURE_NAME = re.compile(r"^d(\d+)_(\w+)_(rise|fall)$")
MEASURE_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\S+)\s", re.I)
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(.*)$")
PLACE = re.compile(r"^(?:\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$")
FAILED_LINE = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!|error:\s*measure\s+(\w+))", re.I)
INPUT = "the input"


class StepsError(Exception):
    pass


def _text(path, what):
    if not os.path.isfile(path):
        raise StepsError(f"{path}: no such {what}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def measures(deck, where):
    """The delay measures of a deck as {name: (group, member, input edge)}. Every measure of the deck must
    be named d<group>_<member>_<rise|fall>, where the group is a whole number that orders the groups."""
    found = {}
    for number, line in enumerate(deck.splitlines(), 1):
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        parts = MEASURE_NAME.match(name)
        if not parts:
            raise StepsError(f"{where}: line {number}: the measure {name!r} is not named "
                             f"d<group>_<member>_<rise|fall>")
        if name in found:
            raise StepsError(f"{where}: line {number}: the measure {name!r} is defined twice")
        found[name] = (int(parts.group(1)), parts.group(2), parts.group(3))
    if not found:
        raise StepsError(f"{where}: the deck has no delay measures")
    return found


def readings(log, names, where):
    """{name: seconds} for every name, each printed exactly once as a finite number by ngspice."""
    values = {}
    for number, line in enumerate(log.splitlines(), 1):
        failed = FAILED_LINE.match(line)
        if failed:
            name = (failed.group(1) or failed.group(2)).lower()
            if name in names:
                raise StepsError(f"{where}: line {number}: the measure {name} failed")
            continue
        match = VALUE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not PLACE.match(match.group(3)):
            raise StepsError(f"{where}: line {number}: unparsed value of {name}: {line.strip()!r}")
        if name in values:
            raise StepsError(f"{where}: line {number}: {name} is printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StepsError(f"{where}: no value for {', '.join(sorted(missing))}; a measure failed or did not run")
    return values


def groups(names, values, where):
    """{edge: [(group, {member: delay in ps}), ...] in the order of the groups}, with both edges for every
    member."""
    table = {edge: {} for edge in EDGES}
    for name, (group, member, edge) in names.items():
        table[edge].setdefault(group, {})[member] = values[name] * 1e12
    members = {edge: {(group, member) for group, found in table[edge].items() for member in found}
               for edge in EDGES}
    lone = sorted(members["rise"] ^ members["fall"])
    if lone:
        group, member = lone[0]
        raise StepsError(f"{where}: {member} of group {group} is measured for one input edge only")
    return {edge: sorted(table[edge].items()) for edge in EDGES}


def least_margin(ordered):
    """The least margin from the slowest member of each group to the fastest of the next, as
    (margin, (group, slowest member), (group, fastest member)). ordered is [(group, {member: delay}), ...]."""
    if len(ordered) < 2:
        raise StepsError(f"{len(ordered)} group{'s' * (len(ordered) != 1)}: a margin needs two groups or more")
    least = None
    for (early, before), (late, after) in zip(ordered, ordered[1:]):
        if not before or not after:
            raise StepsError(f"group {early if not before else late} is empty")
        slowest = max(before, key=before.get)
        fastest = min(after, key=after.get)
        margin = after[fastest] - before[slowest]
        if least is None or margin < least[0]:
            least = (margin, (early, slowest), (late, fastest))
    return least


def figures(names, values, from_input, where):
    """{edge: least margin} for both input edges. With from_input the input itself leads the groups, at a
    delay of 0, so that one group alone still has a margin (its fastest delay)."""
    result = {}
    for edge, ordered in groups(names, values, where).items():
        if from_input:
            ordered = [(-1, {INPUT: 0.0})] + ordered
        try:
            result[edge] = least_margin(ordered)
        except StepsError as error:
            raise StepsError(f"{where}: input {edge}: {error}") from None
    return result


def _label(place):
    group, member = place
    return member if member == INPUT else f"{member} (group {group})"


def report(result, prefix):
    lines = [f"{prefix}_ps = {min(margin for margin, _, _ in result.values()):.6f}"]
    for edge in EDGES:
        margin, early, late = result[edge]
        lines.append(f"{prefix}_{edge}_ps = {margin:.6f}")
        lines.append(f"input {edge}: least margin {margin:.3f} ps, from {_label(early)} to {_label(late)}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m upd.check.steps",
        description="Prints the least delay margin from each group of a bench's delay measures to the next, "
                    "for both input edges, as PREFIX_ps.")
    parser.add_argument("deck", help="the bench deck, whose measures are named d<group>_<member>_<rise|fall>")
    parser.add_argument("--log", help="the ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--prefix", default="step", help="the figure's name before _ps (default: step)")
    parser.add_argument("--from-input", action="store_true",
                        help="lead the groups with the input itself at a delay of 0")
    args = parser.parse_args(argv)

    try:
        log_path = args.log
        if not log_path:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise StepsError("no --log and no SIGNOFF_DIR, so there is no ngspice output to read")
            log_path = os.path.join(folder, "run.log")
        names = measures(_text(args.deck, "deck"), args.deck)
        values = readings(_text(log_path, "ngspice output"), names, log_path)
        result = figures(names, values, args.from_input, log_path)
    except StepsError as error:
        print(f"upd.check.steps: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(result, args.prefix))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
