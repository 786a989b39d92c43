import argparse
import math
import sys

from upd.model import liberty

CELL = "upd_hold1_1"
RELATED = "A"
OUTPUT = "X"


class HoldFixError(Exception):
    pass


def arc_tables(path, cell_name=CELL):
    """The library's time unit and the A to X tables of the cell by name, with None for a missing table."""
    library = liberty.read(path)
    found = library.find("cell", cell_name)
    if not found:
        raise HoldFixError(f"{path}: no cell {cell_name}")
    if len(found) > 1:
        raise HoldFixError(f"{path}: {cell_name}: {len(found)} cells of that name where one was expected")
    pins = found[0].find("pin", OUTPUT)
    if len(pins) != 1:
        raise HoldFixError(f"{path}: {cell_name}: {len(pins)} pins {OUTPUT} where one was expected")
    timings = [timing for timing in pins[0].find("timing")
               if timing.attributes.get("related_pin") == RELATED and "when" not in timing.attributes]
    if len(timings) != 1:
        raise HoldFixError(f"{path}: {cell_name}: {len(timings)} timing arcs from {RELATED} to {OUTPUT} "
                           "where one was expected")

    tables = {}
    for key in liberty.TABLES:
        groups = timings[0].find(key)
        if len(groups) > 1:
            raise HoldFixError(f"{path}: {cell_name}: {key}: {len(groups)} tables where one was expected")
        tables[key] = liberty.table(groups[0], f"{path}: {cell_name}") if groups else None
    return library.attributes.get("time_unit"), tables


def _same(first, second):
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(first, second))


def compare(early, late, early_path, late_path, cell_name=CELL):
    """Problems where an early entry is not strictly below the late entry at the same index, and the count compared."""
    early_unit, early_tables = early
    late_unit, late_tables = late
    if early_unit != late_unit:
        return [f"{cell_name}: time_unit is {early_unit} in {early_path} and {late_unit} in {late_path}"], 0

    problems = []
    count = 0
    for key in liberty.TABLES:
        missing = [path for path, tables in ((early_path, early_tables), (late_path, late_tables))
                   if tables[key] is None]
        if missing:
            problems += [f"{cell_name}: {key}: missing from {path}" for path in missing]
            continue
        empty = [path for path, tables in ((early_path, early_tables), (late_path, late_tables))
                 if not tables[key][2] or not tables[key][2][0]]
        if empty:
            problems += [f"{cell_name}: {key}: no entry in {path}" for path in empty]
            continue
        early_1, early_2, early_rows = early_tables[key]
        late_1, late_2, late_rows = late_tables[key]
        if not _same(early_1, late_1) or not _same(early_2, late_2):
            problems.append(f"{cell_name}: {key}: index_1 or index_2 differs between {early_path} and {late_path}")
            continue
        for i, (early_row, late_row) in enumerate(zip(early_rows, late_rows)):
            for j, (early_value, late_value) in enumerate(zip(early_row, late_row)):
                count += 1
                # a NaN compares false, so it fails here too
                if not early_value < late_value:
                    problems.append(f"{cell_name}: {key} ({i}, {j}) at {early_1[i]:g}, {early_2[j]:g}: "
                                    f"early {early_value:g} is not below late {late_value:g}")
    return problems, count


def check(early_path, late_path, cell_name=CELL):
    """Every problem found, and the count of entry pairs compared."""
    problems = []
    read = []
    for path in (early_path, late_path):
        try:
            read.append(arc_tables(path, cell_name))
        except (liberty.LibertyError, HoldFixError) as error:
            problems.append(str(error))
    if problems:
        return problems, 0
    return compare(read[0], read[1], early_path, late_path, cell_name)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m upd.check.holdfix")
    parser.add_argument("--early", required=True, help="the Liberty of the early corner (tt)")
    parser.add_argument("--late", required=True, help="the Liberty of the late corner (ss)")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    problems, count = check(args.early, args.late, args.cell)
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        print(f"holdfix: {args.cell} FAIL, problems: {len(problems)}", file=sys.stderr)
        return 1
    print(f"holdfix: {args.cell} PASS, each of {count} early entries of {', '.join(liberty.TABLES)} "
          f"is below its late entry")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
