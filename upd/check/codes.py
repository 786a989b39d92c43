import argparse
import re
import sys

from upd.model import liberty

SELECT = re.compile(r"S(\d+)")
TABLES = ("cell_rise", "cell_fall")


class CodeError(Exception):
    pass


def select_pins(cell, where):
    """The select pins of a cell, from S0 up; a cell with none is not programmable."""
    bits = sorted(int(match.group(1)) for pin in cell.find("pin")
                  if pin.attributes.get("direction") == "input" and (match := SELECT.fullmatch(pin.name)))
    if bits != list(range(len(bits))):
        raise CodeError(f"{where}: the select pins {', '.join(f'S{bit}' for bit in bits)} are not S0 upward")
    return [f"S{bit}" for bit in bits]


def code(when, selects, where):
    """The select code that a `when` names, such as 2 for "S1&!S0"; every select pin appears exactly once."""
    levels = {}
    for term in re.split(r"[&*]", when.replace(" ", "").strip("()")):
        pin = term.removeprefix("!")
        if pin not in selects or pin in levels:
            raise CodeError(f"{where}: when {when!r} is not a select code of {', '.join(reversed(selects))}")
        levels[pin] = 0 if term.startswith("!") else 1
    if len(levels) != len(selects):
        raise CodeError(f"{where}: when {when!r} does not name every select pin")
    return sum(level << int(pin[1:]) for pin, level in levels.items())


def _arcs(cell, selects, where):
    """{(related, output): {code: (when, timing group)}} for every timing group under a `when`."""
    found = {}
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.find("timing"):
            when = timing.attributes.get("when")
            if when is None:
                continue
            related = timing.attributes.get("related_pin", "")
            label = f"{where}: {related} to {pin.name}"
            number = code(when, selects, label)
            codes = found.setdefault((related, pin.name), {})
            if number in codes:
                raise CodeError(f"{label}: two arcs of code {number} ({codes[number][0]} and {when})")
            codes[number] = (when, timing)
    return found


def faults(cell, where):
    """Every place where a `when` delay of a programmable cell does not grow strictly with the code."""
    selects = select_pins(cell, where)
    if not selects:
        raise CodeError(f"{where}: no select pin S0, so the cell is not programmable")
    arcs = _arcs(cell, selects, where)
    if not arcs:
        return [f"{where}: no timing arc under a `when` of the select code"]
    found = []
    for (related, output), codes in sorted(arcs.items()):
        label = f"{where}: {related} to {output}"
        missing = [number for number in range(2 ** len(selects)) if number not in codes]
        if missing:
            when = "&".join(("" if missing[0] >> int(pin[1:]) & 1 else "!") + pin for pin in reversed(selects))
            found.append(f"{label}: no arc of code {missing[0]} ({when})"
                         + (f" and {len(missing) - 1} more codes" if len(missing) > 1 else ""))
            continue
        for key in TABLES:
            tables = []
            for number in range(2 ** len(selects)):
                when, timing = codes[number]
                groups = timing.find(key)
                if len(groups) != 1:
                    found.append(f"{label}: code {number} ({when}) has {len(groups)} {key} tables where one was "
                                 f"expected")
                    break
                tables.append(liberty.table(groups[0], f"{label} when {when}"))
            else:
                found += _steps(label, key, codes, tables)
    return found


def _steps(label, key, codes, tables):
    found = []
    index_1, index_2, _ = tables[0]
    for number, (other_1, other_2, _) in enumerate(tables):
        if (other_1, other_2) != (index_1, index_2):
            return [f"{label}: {key} of code {number} ({codes[number][0]}) has other index values than code 0"]
    for number in range(1, len(tables)):
        lower, upper = tables[number - 1][2], tables[number][2]
        for i, transition in enumerate(index_1):
            for j, load in enumerate(index_2):
                if not upper[i][j] > lower[i][j]:
                    found.append(f"{label}: {key} at index ({transition:g} ns, {load:g} pF): code {number} "
                                 f"({codes[number][0]}) gives {upper[i][j]:g} ns, not more than code {number - 1} "
                                 f"({codes[number - 1][0]}) at {lower[i][j]:g} ns")
    return found


def check(path, names=()):
    """(checked cells, faults) of one Liberty file. With no names, every cell with select pins is checked."""
    library = liberty.read(path)
    if names:
        cells = [liberty.cell(library, name, path) for name in names]
    else:
        cells = [cell for cell in library.find("cell") if select_pins(cell, f"{path}: cell {cell.name}")]
        if not cells:
            raise CodeError(f"{path}: no programmable cell (none has a select pin S0)")
    found = []
    for cell in cells:
        found += faults(cell, f"{path}: cell {cell.name}")
    return [cell.name for cell in cells], found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m upd.check.codes")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--cell", action="append", default=[], help="a programmable cell; every one if left out")
    args = parser.parse_args(argv)
    status = 0
    for path in args.liberty:
        try:
            names, found = check(path, args.cell)
        except (CodeError, liberty.LibertyError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for fault in found:
            print(f"error: {fault}", file=sys.stderr)
        if found:
            status = 1
        else:
            print(f"{path}: the `when` delays of {', '.join(names)} grow with the code at every index point")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
