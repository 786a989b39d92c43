import argparse
import math
import os
import re
import sys

# signoff runs this module as a bench's post under the machine's python3, so it imports the standard library only

EDGES = ("rise", "fall")
# d<group>_<member>_<edge> is a delay from the input to the output, s<group>_<member>_<edge> the output's 20% to 80%
# transition on that input edge
DELAY, TRANSITION = "d", "s"
MEASURE_NAME = re.compile(r"^([ds])(\d+)_(\w+)_(rise|fall)$")
MEASURE_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\S+)\s", re.I)
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(.*)$")
PLACE = re.compile(r"^(?:\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$")
FAILED_LINE = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!|error:\s*measure\s+(\w+))", re.I)
INPUT = "the input"
# the transition that the slew ratio divides by: sg13g2_mux4_1's A0 to X rise_transition at the comparison point (an
# input transition of 0.0966 ns and a load of 0.0234 pF), the arc that code 0 takes through the kit chain, in the
# kit's sg13g2_stdcell_typ_1p20V_25C.lib for tt and sg13g2_stdcell_slow_1p08V_125C.lib for ss; tests/test_steps.py
# reads both entries from the kit's files again
REFERENCE_CELL = "sg13g2_mux4_1"
REFERENCE_TRANSITION_PS = {"tt": 112.279, "ss": 173.716}


class StepsError(Exception):
    pass


def _text(path, what):
    if not os.path.isfile(path):
        raise StepsError(f"{path}: no such {what}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def every_measure(deck, where):
    """The measures of a deck as {name: (kind, group, member, input edge)}. Every measure of the deck must be named
    d<group>_<member>_<rise|fall> (a delay) or s<group>_<member>_<rise|fall> (an output transition), where the
    group is a whole number that orders the groups, and the deck must have delays."""
    found = {}
    for number, line in enumerate(deck.splitlines(), 1):
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        parts = MEASURE_NAME.match(name)
        if not parts:
            raise StepsError(f"{where}: line {number}: the measure {name!r} is not named "
                             f"d<group>_<member>_<rise|fall> or s<group>_<member>_<rise|fall>")
        if name in found:
            raise StepsError(f"{where}: line {number}: the measure {name!r} is defined twice")
        found[name] = (parts.group(1), int(parts.group(2)), parts.group(3), parts.group(4))
    if not any(kind == DELAY for kind, _, _, _ in found.values()):
        raise StepsError(f"{where}: the deck has no delay measures")
    return found


def measures(deck, where, kind=DELAY):
    """The measures of one kind (DELAY or TRANSITION) as {name: (group, member, input edge)}."""
    return {name: (group, member, edge) for name, (found, group, member, edge) in every_measure(deck, where).items()
            if found == kind}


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


def margins(ordered):
    """The margin from the slowest member of each group to the fastest of the next, as a list of
    (margin, (group, slowest member), (group, fastest member)). ordered is [(group, {member: delay}), ...]."""
    if len(ordered) < 2:
        raise StepsError(f"{len(ordered)} group{'s' * (len(ordered) != 1)}: a margin needs two groups or more")
    out = []
    for (early, before), (late, after) in zip(ordered, ordered[1:]):
        if not before or not after:
            raise StepsError(f"group {early if not before else late} is empty")
        slowest = max(before, key=before.get)
        fastest = min(after, key=after.get)
        out.append((after[fastest] - before[slowest], (early, slowest), (late, fastest)))
    return out


def least(found):
    """The least of a list of margins, the first of equal ones."""
    return min(found, key=lambda item: item[0])


def least_margin(ordered):
    """The least of margins(ordered)."""
    return least(margins(ordered))


def edge_margins(names, values, from_input, where):
    """{edge: margins} for both input edges. With from_input the input itself leads the groups, at a delay of 0,
    so that one group alone still has a margin (its fastest delay)."""
    result = {}
    for edge, ordered in groups(names, values, where).items():
        if from_input:
            ordered = [(-1, {INPUT: 0.0})] + ordered
        try:
            result[edge] = margins(ordered)
        except StepsError as error:
            raise StepsError(f"{where}: input {edge}: {error}") from None
    return result


def step_ratio(names, values, where):
    """The least margin over the greatest, over both input edges and without the input's lead, as
    (ratio, least, greatest), each margin given as (margin, input edge, (group, member), (group, member)). With one
    member a group, as the codes of a programmable cell are, a margin is the step from one code to the next."""
    every = [(margin, edge, early, late) for edge, found in edge_margins(names, values, False, where).items()
             for margin, early, late in found]
    smallest = least(every)
    greatest = max(every, key=lambda item: item[0])
    if greatest[0] <= 0:
        raise StepsError(f"{where}: no margin is above 0 (the greatest is {greatest[0]:.3f} ps), so they have no ratio")
    return smallest[0] / greatest[0], smallest, greatest


def greatest_transition(names, values, where):
    """The greatest output transition in ps, as (transition, (group, member, input edge))."""
    if not names:
        raise StepsError(f"{where}: the deck has no transition measures")
    name = max(names, key=lambda key: values[key])
    if values[name] <= 0:
        raise StepsError(f"{where}: the transition {name} is {values[name] * 1e12:.3f} ps, not above 0")
    return values[name] * 1e12, names[name]


def reference_transition(corner):
    """REFERENCE_TRANSITION_PS of a corner, which must be one of the sign-off corners."""
    if not corner:
        raise StepsError("no --corner and no SIGNOFF_CORNER, so the reference transition is unknown")
    if corner not in REFERENCE_TRANSITION_PS:
        raise StepsError(f"corner {corner!r} has no reference transition of {REFERENCE_CELL} "
                         f"(known: {', '.join(REFERENCE_TRANSITION_PS)})")
    return REFERENCE_TRANSITION_PS[corner]


def figures(names, values, from_input, where):
    """{edge: least margin} for both input edges, with the input's lead as edge_margins takes it."""
    return {edge: least(found) for edge, found in edge_margins(names, values, from_input, where).items()}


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


def ratio_report(ratio, least, greatest, prefix):
    lines = [f"{prefix}_ratio = {ratio:.6f}"]
    for what, (margin, edge, early, late) in (("least", least), ("greatest", greatest)):
        lines.append(f"{what} margin {margin:.3f} ps, input {edge}, from {_label(early)} to {_label(late)}")
    return "\n".join(lines) + "\n"


def transition_report(transition, place, corner, reference):
    group, member, edge = place
    return (f"slew_ps = {transition:.6f}\n"
            f"slew_ratio = {transition / reference:.6f}\n"
            f"greatest transition {transition:.3f} ps, {member} (group {group}) on input {edge}, over "
            f"{REFERENCE_CELL}'s {reference:.3f} ps at {corner}\n")


def main(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m upd.check.steps",
        description="Prints the least delay margin from each group of a bench's delay measures to the next, "
                    "for both input edges, as PREFIX_ps, and on request the least margin over the greatest and "
                    "the greatest output transition over the kit's reference.")
    parser.add_argument("deck", help="the bench deck, whose measures are named d<group>_<member>_<rise|fall> "
                                     "(delays) and s<group>_<member>_<rise|fall> (output transitions)")
    parser.add_argument("--log", help="the ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--prefix", default="step", help="the figure's name before _ps (default: step)")
    parser.add_argument("--from-input", action="store_true",
                        help="lead the groups with the input itself at a delay of 0")
    parser.add_argument("--ratio", action="store_true",
                        help="also print PREFIX_ratio, the least margin over the greatest over both edges, "
                             "without the input's lead")
    parser.add_argument("--slew-ratio", action="store_true",
                        help=f"also print slew_ps, the greatest output transition, and slew_ratio, that over "
                             f"{REFERENCE_CELL}'s at the corner; the deck must measure transitions")
    parser.add_argument("--corner", help="the corner of the run (default: $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)

    try:
        log_path = args.log
        if not log_path:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise StepsError("no --log and no SIGNOFF_DIR, so there is no ngspice output to read")
            log_path = os.path.join(folder, "run.log")
        deck = _text(args.deck, "deck")
        names = measures(deck, args.deck)
        transitions = measures(deck, args.deck, TRANSITION)
        if transitions and not args.slew_ratio:
            raise StepsError(f"{args.deck}: the deck measures output transitions, which only --slew-ratio reads")
        if args.slew_ratio:
            corner = args.corner or os.environ.get("SIGNOFF_CORNER")
            reference = reference_transition(corner)
        values = readings(_text(log_path, "ngspice output"), {**names, **transitions}, log_path)
        result = figures(names, values, args.from_input, log_path)
        text = report(result, args.prefix)
        if args.ratio:
            text += ratio_report(*step_ratio(names, values, log_path), args.prefix)
        if args.slew_ratio:
            text += transition_report(*greatest_transition(transitions, values, args.deck), corner, reference)
    except StepsError as error:
        print(f"upd.check.steps: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
