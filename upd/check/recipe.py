import argparse
import fnmatch
import os
import re
import sys

from upd.files import read_text, read_yaml

SECTION = "## Using the cells in a block"
TABLE_HEADER = ("setting", "value", "reason")
NAME = re.compile(r"[A-Z][A-Z0-9_]*")
ASSIGNMENT = re.compile(r"(export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\+=|:=|\?=|=)\s*(.*)")
# the clone's path, which a configuration sets first and the table's values name
PATH_VARIABLE = "UPD"
ENV_READ = re.compile(r"::env\((\w+)\)|\$env\((\w+)\)|env_var_(?:exists_and_non_empty|equals)\s+(\w+)")
SOURCED = re.compile(r"source\s+\[file join \[file dirname \[info script\]\]\s+([\w.]+)\]")
# what a design's own configuration sets beside the recipe; the clock is in its SDC
DESIGN_OWN = ("DESIGN_NAME", "VERILOG_FILES", "SDC_FILE", "DIE_AREA", "CORE_AREA", PATH_VARIABLE)
DONT_USE = "DONT_USE_CELLS"
HOLD_CLASS = "hold"


class RecipeError(Exception):
    pass


def settings(readme):
    """{name: value} of the settings table in the README's block section, in its order."""
    text = read_text(readme, RecipeError, "README")
    lines = text.splitlines()
    try:
        start = lines.index(SECTION)
    except ValueError:
        raise RecipeError(f"{readme}: no section '{SECTION}'") from None
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))

    header = None
    for index in range(start + 1, end):
        cells = [cell.strip() for cell in lines[index].strip().strip("|").split("|")]
        if lines[index].startswith("|") and tuple(cell.lower() for cell in cells) == TABLE_HEADER:
            header = index
            break
    if header is None:
        raise RecipeError(f"{readme}: no table '| setting | value | reason |' under '{SECTION}'")

    rows = {}
    for number in range(header + 2, end):
        line = lines[number]
        if not line.startswith("|"):
            break
        where = f"{readme}: line {number + 1}"
        cells = line.split("|")
        if len(cells) != 5 or cells[0] or cells[4].strip():
            raise RecipeError(f"{where}: not '| SETTING | `VALUE` | REASON |'")
        name, value = cells[1].strip(), cells[2].strip()
        if not NAME.fullmatch(name):
            raise RecipeError(f"{where}: {name!r} is not a setting's name")
        if len(value) < 3 or not (value.startswith("`") and value.endswith("`")) or "`" in value[1:-1]:
            raise RecipeError(f"{where}: the value of {name} is not one `...` span")
        if name in rows:
            raise RecipeError(f"{where}: {name} is listed twice")
        rows[name] = value[1:-1].strip()
    if not rows:
        raise RecipeError(f"{readme}: the settings table has no rows")
    return rows


def assignments(path):
    """[(name, operator, value, exported)] of a flow configuration, in its order."""
    text = read_text(path, RecipeError, "configuration")
    found = []
    pending = ""
    for number, raw in enumerate(text.splitlines(), 1):
        line = pending + raw.split("#", 1)[0].rstrip() if not raw.lstrip().startswith("#") else pending
        if line.endswith("\\"):
            pending = line[:-1] + " "
            continue
        pending = ""
        line = line.strip()
        if not line or line.startswith("include "):
            continue
        match = ASSIGNMENT.fullmatch(line)
        if not match:
            raise RecipeError(f"{path}: line {number}: not an assignment or an include")
        found.append((match.group(2), match.group(3), " ".join(match.group(4).split()), bool(match.group(1))))
    if pending:
        raise RecipeError(f"{path}: the last line ends in a continuation")
    return found


def hooks(root, table):
    """Paths of the Tcl hooks that the table's values name, and of the files they source."""
    found = []
    for value in table.values():
        for word in value.split():
            if word.startswith(f"$({PATH_VARIABLE})/") and word.endswith(".tcl"):
                found.append(os.path.join(root, word[len(PATH_VARIABLE) + 4:]))
    index = 0
    while index < len(found):
        text = read_text(found[index], RecipeError, "hook")
        for name in SOURCED.findall(text):
            path = os.path.join(os.path.dirname(found[index]), name)
            if path not in found:
                found.append(path)
        index += 1
    return found


def hook_reads(paths):
    """{variable: [hook]} of every environment variable that a hook reads."""
    reads = {}
    for path in paths:
        for groups in ENV_READ.findall(read_text(path, RecipeError, "hook")):
            name = next(group for group in groups if group)
            reads.setdefault(name, []).append(path)
    return reads


def table_faults(table, common, reads):
    """The variables that common.mk exports or a hook reads but the table lacks, and the rows nothing sets."""
    faults = []
    exported = {name: value for name, _, value, export in common if export}
    for name in exported:
        if name not in table:
            faults.append(f"block/common.mk exports {name}, which the README's table lacks")
    for name, paths in reads.items():
        if name not in table:
            faults.append(f"{', '.join(sorted(set(paths)))} reads {name}, which the README's table lacks")
    for name, value in table.items():
        if name not in exported:
            faults.append(f"the README's table lists {name}, which block/common.mk does not export")
        elif exported[name] != " ".join(value.split()):
            faults.append(f"{name}: the README's table gives '{value}' and block/common.mk '{exported[name]}'")
    return faults


def design_faults(path, table):
    """A design configuration must set every row of the table with its value, and nothing else but its own."""
    faults = []
    assigned = {}
    for name, operator, value, _ in assignments(path):
        if name not in table and name not in DESIGN_OWN:
            faults.append(f"{path} sets {name}, which is neither in the README's table nor the design's own")
        if name in table:
            assigned[name] = (operator, value)
    for name, value in table.items():
        if name not in assigned:
            faults.append(f"{path} does not set {name} of the README's table")
        elif assigned[name] != ("=", " ".join(value.split())):
            faults.append(f"{path}: {name} {assigned[name][0]} '{assigned[name][1]}' is not the table's "
                          f"'= {value}'")
    return faults


def cover_faults(patterns, spec_paths):
    """Cells that are neither hold cells nor under a dont_use pattern, and hold cells under one."""
    faults = []
    for path in spec_paths:
        data = read_yaml(path, RecipeError, "spec")
        cell, kind = data.get("cell"), data.get("class")
        if not isinstance(cell, str) or not isinstance(kind, str):
            raise RecipeError(f"{path}: no cell name or class")
        matched = [pattern for pattern in patterns if fnmatch.fnmatchcase(cell, pattern)]
        if kind == HOLD_CLASS and matched:
            faults.append(f"{path}: the hold cell {cell} is under the dont_use pattern {matched[0]}, so hold repair "
                          "cannot take it")
        elif kind != HOLD_CLASS and not matched:
            faults.append(f"{path}: {cell} (class {kind}) is under no dont_use pattern of the README's table "
                          f"({' '.join(patterns)}), so the flow is free to insert it")
    return faults


def check(readme, common, designs, spec_paths, root):
    table = settings(readme)
    if DONT_USE not in table:
        raise RecipeError(f"{readme}: the settings table has no {DONT_USE}")
    faults = table_faults(table, assignments(common), hook_reads(hooks(root, table)))
    for design in designs:
        faults += design_faults(design, table)
    faults += cover_faults(table[DONT_USE].split(), spec_paths)
    return table, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upd.check.recipe",
                                     description="holds the README's block recipe to block/common.mk, the hooks, "
                                                 "a design configured from it and the specs")
    parser.add_argument("specs", nargs="+")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--common", default="block/common.mk")
    parser.add_argument("--design", action="append", default=[],
                        help="a configuration that must be written from the table alone")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        table, faults = check(args.readme, args.common, args.design, args.specs, args.root)
    except RecipeError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"error: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"{args.readme}: {len(table)} settings, equal to {args.common} and its hooks; "
          f"{DONT_USE} covers every cell of {len(args.specs)} specs but the hold cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
