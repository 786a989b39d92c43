import argparse
import math
import os
import re
import sys
from collections import namedtuple

from upd.files import read_text, write_atomic
from upd.model import liberty

USABLE = "Buffer Report:"
FILTERED = "Filtered Buffer Report:"
HOLD = "Hold Buffer Report:"
HEADER = (["Cell", "Drive", "Drive", "Leak", "Site", "Cell", "VT"], ["Res", "Res*Cin", "Ht", "Footpt", "Type"])
HOLD_LINE = re.compile(r"(\S+) is the buffer chosen for hold fixing")
# the kit's hold buffers, which hold repair weighs against the project's
KIT_HOLD_CELLS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
RULE = re.compile(r"-+")
STARS = re.compile(r"\*+")

Report = namedtuple("Report", "usable filtered hold")


class BufferError(Exception):
    pass


def _row(line, number, where):
    # split on whitespace, because a footprint longer than its 7-character column (DLYHOLD4) runs into the VT field
    fields = line.split()
    if len(fields) != 7:
        raise BufferError(f"{where}: line {number}: {len(fields)} fields where a buffer row has 7: {line.strip()!r}")
    for field in fields[1:5]:
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BufferError(f"{where}: line {number}: {field!r} is not a number: {line.strip()!r}")
    return fields[0], fields[5]


def _header(lines, number):
    """Whether the three header lines of a table start at index number."""
    found = [lines[index].split() if index < len(lines) else [] for index in range(number, number + 3)]
    return found[:2] == list(HEADER) and len(found[2]) == 1 and bool(RULE.fullmatch(found[2][0]))


def parse(text, where):
    if not text.strip():
        raise BufferError(f"{where}: the report is empty")
    lines = text.splitlines()
    seen = set()
    tables = {}
    hold = None
    section = None
    number = 0
    while number < len(lines):
        line = lines[number].strip()
        number += 1
        if line in (USABLE, FILTERED, HOLD):
            if line in seen:
                raise BufferError(f"{where}: line {number}: a second {line[:-1]} section")
            seen.add(line)
            section = line
            continue
        if not line or STARS.fullmatch(line):
            continue

        # hold buffer line
        if section == HOLD:
            match = HOLD_LINE.fullmatch(line)
            if not match or hold is not None:
                raise BufferError(f"{where}: line {number}: {line!r} where one hold buffer line was expected")
            hold = match.group(1)
            continue

        # table header
        if line.split()[0] != "Cell":
            continue
        if section is None:
            raise BufferError(f"{where}: line {number}: a buffer table before the {USABLE[:-1]} section")
        if section in tables:
            raise BufferError(f"{where}: line {number}: a second table in the {section[:-1]} section")
        if not _header(lines, number - 1):
            raise BufferError(f"{where}: line {number}: the table header differs from the one report_buffers prints")
        number += 2

        # table rows, up to a blank line, the closing stars or the end
        rows = []
        while number < len(lines) and lines[number].strip() and not STARS.fullmatch(lines[number].strip()):
            rows.append(_row(lines[number], number + 1, where))
            number += 1
        if not rows:
            raise BufferError(f"{where}: line {number + 1}: the {section[:-1]} table has no rows")
        tables[section] = rows

    for name in (USABLE, FILTERED, HOLD):
        if name not in seen:
            raise BufferError(f"{where}: no {name[:-1]} section")
    for name in (USABLE, FILTERED):
        if name not in tables:
            raise BufferError(f"{where}: the {name[:-1]} section has no table")
    if hold is None:
        raise BufferError(f"{where}: no line names the buffer chosen for hold fixing")
    return Report(tables[USABLE], tables[FILTERED], hold)


def read(path):
    return parse(read_text(path, BufferError, "buffer report"), path)


def footprint(liberty_path, cell):
    try:
        library = liberty.read(liberty_path)
    except liberty.LibertyError as error:
        raise BufferError(str(error)) from None
    found = library.find("cell", cell)
    if len(found) != 1:
        raise BufferError(f"{liberty_path}: {len(found)} cells named {cell} where one was expected")
    value = found[0].attributes.get("cell_footprint")
    if not value:
        raise BufferError(f"{liberty_path}: cell {cell} has no cell_footprint")
    return value


def check(report, expected):
    return [f"{cell} has the footprint {found}, not {expected}, so the resizer may insert it as a port or fanout "
            f"buffer" for cell, found in report.filtered if found != expected]


def scaled(text, cell, factor):
    """A Liberty text in which every cell_rise and cell_fall entry of cell is multiplied by factor, for a
    fixture of the hold buffer test."""
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise BufferError(f"no cell {cell} to scale")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    body = text[start:end]

    def scale_group(match):
        def scale_row(row):
            values = [float(value) * factor for value in row.group(1).split(",")]
            return '"' + ", ".join(f"{value:.6g}" for value in values) + '"'
        values = re.sub(r'"([^"]*)"', scale_row, match.group(2))
        return match.group(1) + values

    body, count = re.subn(r"(cell_(?:rise|fall) \(\w+\) \{[^}]*?values \()([^)]*)", scale_group, body)
    if not count:
        raise BufferError(f"cell {cell} has no cell_rise or cell_fall table")
    return text[:start] + body + text[end:]


def fixture(argv):
    """Writes copies of the project's libraries (those whose file name starts with upd_) in which one cell's
    delays are scaled so that its measure falls 1% below share times another cell's."""
    parser = argparse.ArgumentParser(prog="python3 -m upd.check.buffers fixture")
    parser.add_argument("--cell", required=True, help="the cell whose delays are scaled")
    parser.add_argument("--against", required=True, help="the cell whose measure sets the factor")
    parser.add_argument("--share", type=float, required=True, help="the share of its measure to fall below")
    parser.add_argument("--libraries", nargs="+", required=True, help="the libraries of every corner")
    parser.add_argument("--out", required=True, help="the folder of the scaled copies")
    args = parser.parse_args(argv)
    try:
        libraries = [(path, liberty.read(path)) for path in args.libraries]
        mine, theirs = liberty.hold_measure(libraries, args.cell), liberty.hold_measure(libraries, args.against)
        factor = 0.99 * args.share * theirs / mine
        project = [path for path in args.libraries if os.path.basename(path).startswith("upd_")]
        if not project:
            raise BufferError("no project library (a file name that starts with upd_) among the libraries")
        os.makedirs(args.out, exist_ok=True)
        written = []
        for path in project:
            target = os.path.join(args.out, os.path.basename(path))
            write_atomic(target, scaled(read_text(path, BufferError, "Liberty"), args.cell, factor))
            written.append(target)
        check_libraries = [(path, liberty.read(written[project.index(path)]) if path in project else library)
                           for path, library in libraries]
        after = liberty.hold_measure(check_libraries, args.cell)
    except (BufferError, liberty.LibertyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: delays times {factor:.4f}, so its measure goes from {mine:.3f} to {after:.3f} ps/um2, "
          f"against {args.share:g} of {args.against}'s {theirs:.3f} ({args.share * theirs:.3f}); wrote "
          + ", ".join(written))
    return 0


def main(argv):
    if argv and argv[0] == "fixture":
        return fixture(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m upd.check.buffers")
    parser.add_argument("report", help="the saved output of report_buffers -filtered")
    parser.add_argument("--liberty", required=True, help="the kit Liberty that holds the minimum buffer")
    parser.add_argument("--buffer", default="sg13g2_buf_1", help="the kit's minimum buffer")
    parser.add_argument("--hold", help="the cell that hold repair must take")
    parser.add_argument("--measure", nargs="+", default=[], metavar="LIBERTY",
                        help="the libraries of every corner, from which the hold buffers' measures are printed")
    args = parser.parse_args(argv)
    try:
        report = read(args.report)
        expected = footprint(args.liberty, args.buffer)
        libraries = [(path, liberty.read(path)) for path in args.measure]
        candidates = [cell for cell, _ in report.usable if cell.startswith("upd_hold") or cell in KIT_HOLD_CELLS]
        measures = {cell: liberty.hold_measure(libraries, cell) for cell in candidates} if libraries else {}
    except (BufferError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{args.report}: filtered buffers")
    for cell, found in report.filtered:
        print(f"  {cell:<24} {found}")
    print(f"hold buffer: {report.hold}")
    for cell, value in measures.items():
        print(f"measure {cell} = {value:.3f} ps/um2 at {liberty.HOLD_TRANSITION_NS * 1000:g} ps input transition")
    failures = check(report, expected)
    if args.hold and report.hold != args.hold:
        failures.append(f"hold repair takes {report.hold}, not {args.hold}")
    for failure in failures:
        print(f"error: {args.report}: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"{args.report}: every filtered buffer has the footprint {expected} of {args.buffer}"
          + (f", and hold repair takes {args.hold}" if args.hold else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
