import argparse
import os
import re
import subprocess
import sys
import tempfile

from upd.files import write_atomic

XSCHEM_TIMEOUT_S = 120


class NetlistError(Exception):
    pass


def xschemrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: the kit's xschemrc is missing")
    return path


def relative_header(text, schematic, root):
    first, _, rest = text.partition("\n")
    if not first.startswith("** sch_path: "):
        raise NetlistError(f"{schematic}: xschem's netlist does not start with its sch_path line")
    written = first[len("** sch_path: "):].strip()
    relative = os.path.relpath(os.path.realpath(written), os.path.realpath(root))
    if relative.startswith(".."):
        raise NetlistError(f"{schematic}: {written} lies outside the repository {root}")
    return f"** sch_path: {relative}\n{rest}"


def _check(text, schematic, cell):
    if not re.search(rf"^\.subckt {re.escape(cell)} ", text, re.M | re.I):
        raise NetlistError(f"{schematic}: the netlist has no .subckt line for {cell}")
    if not re.search(r"^\.ends\b", text, re.M | re.I):
        raise NetlistError(f"{schematic}: the netlist has no .ends line")
    with open(schematic, encoding="utf-8") as handle:
        drawn = len(re.findall(r"^C \{sg13g2_pr/", handle.read(), re.M))
    netlisted = len(re.findall(r"^X", text, re.M))
    if drawn != netlisted:
        raise NetlistError(f"{schematic}: {drawn} devices drawn but {netlisted} in xschem's netlist")


def netlist(schematic, out, root="."):
    if not os.path.isfile(schematic):
        raise NetlistError(f"{schematic}: no such schematic")
    cell = os.path.splitext(os.path.basename(schematic))[0]
    rc = xschemrc()

    # xschem exits 1 with no netlist when HOME holds no .xschem folder
    home = os.environ.get("HOME") or tempfile.gettempdir()
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="upd-xschem-") as folder:
        name = cell + ".spice"
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rc,
                   "--tcl", "set top_is_subckt 1; set undo_type memory",
                   "-o", folder, "-N", name, os.path.abspath(schematic)]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S,
                                 cwd=folder)
        except FileNotFoundError:
            raise NetlistError("xschem is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{schematic}: xschem did not finish in {XSCHEM_TIMEOUT_S} s") from None
        produced = os.path.join(folder, name)
        if run.returncode != 0 or not os.path.isfile(produced):
            message = (run.stderr or run.stdout).strip().splitlines()[-1:] or ["no output"]
            raise NetlistError(f"{schematic}: xschem exited {run.returncode} ({message[0]})")
        with open(produced, encoding="utf-8") as handle:
            text = handle.read()

    text = relative_header(text, schematic, root)
    _check(text, schematic, cell)
    write_atomic(out, text)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m upd.draw.netlist")
    parser.add_argument("schematic")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        netlist(args.schematic, args.out, args.root)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
