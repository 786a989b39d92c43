import argparse
import math
import re
import sys
from collections import namedtuple

from upd import liberty
from upd.files import read_text

USABLE = "Buffer Report:"
FILTERED = "Filtered Buffer Report:"
HOLD = "Hold Buffer Report:"
HEADER = (["Cell", "Drive", "Drive", "Leak", "Site", "Cell", "VT"], ["Res", "Res*Cin", "Ht", "Footpt", "Type"])
HOLD_LINE = re.compile(r"(\S+) is the buffer chosen for hold fixing")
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


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m upd.buffers")
    parser.add_argument("report", help="the saved output of report_buffers -filtered")
    parser.add_argument("--liberty", required=True, help="the kit Liberty that holds the minimum buffer")
    parser.add_argument("--buffer", default="sg13g2_buf_1", help="the kit's minimum buffer")
    args = parser.parse_args(argv)
    try:
        report = read(args.report)
        expected = footprint(args.liberty, args.buffer)
    except BufferError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{args.report}: filtered buffers")
    for cell, found in report.filtered:
        print(f"  {cell:<24} {found}")
    print(f"hold buffer: {report.hold}")
    failures = check(report, expected)
    for failure in failures:
        print(f"error: {args.report}: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"{args.report}: every filtered buffer has the footprint {expected} of {args.buffer}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
