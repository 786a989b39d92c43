import os
import tempfile
import unittest
from unittest import mock

from upd.draw import netlist, schematic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")
CELL = "upd_dly4_1"
RELATIVE = f"cells/{CELL}/{CELL}.sch"


class NetlistTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

        # xschem reads HOME, so every run starts from an empty one
        home = os.path.join(self.folder, "home")
        os.makedirs(home)
        patch = mock.patch.dict(os.environ, {"HOME": home})
        patch.start()
        self.addCleanup(patch.stop)

    def draw(self, root):
        path = os.path.join(root, *RELATIVE.split("/"))
        schematic.write(SPEC, path)
        return path

    def test_header_is_relative_to_root(self):
        texts = []
        for name in ("first", "second"):
            root = os.path.join(self.folder, name)
            out = os.path.join(root, f"{CELL}.spice")
            netlist.netlist(self.draw(root), out, root)
            with open(out, "rb") as handle:
                texts.append(handle.read())
        self.assertEqual(texts[0], texts[1])
        self.assertTrue(texts[0].startswith(f"** sch_path: {RELATIVE}\n".encode()), texts[0][:120])

    def test_missing_schematic(self):
        path = os.path.join(self.folder, *RELATIVE.split("/"))
        out = os.path.join(self.folder, f"{CELL}.spice")
        with self.assertRaises(netlist.NetlistError) as caught:
            netlist.netlist(path, out, self.folder)
        self.assertIn(f"{path}: no such schematic", str(caught.exception))
        self.assertFalse(os.path.exists(out))

    def test_schematic_outside_root(self):
        root = os.path.join(self.folder, "root")
        os.makedirs(root)
        path = self.draw(os.path.join(self.folder, "elsewhere"))
        out = os.path.join(root, f"{CELL}.spice")
        with self.assertRaises(netlist.NetlistError) as caught:
            netlist.netlist(path, out, root)
        self.assertIn("lies outside the repository", str(caught.exception))
        self.assertFalse(os.path.exists(out))


class NetlistCheckTest(unittest.TestCase):
    """The checks on xschem's output, fed with netlists that xschem would not normally write."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.schematic = os.path.join(folder.name, f"{CELL}.sch")
        schematic.write(SPEC, self.schematic)
        with open(os.path.join(ROOT, "cells", CELL, f"{CELL}.spice"), encoding="utf-8") as handle:
            self.text = handle.read()

    def test_committed_netlist_passes(self):
        netlist._check(self.text, self.schematic, CELL)

    def test_missing_device(self):
        lines = self.text.splitlines(keepends=True)
        first = next(index for index, line in enumerate(lines) if line.startswith("X"))
        with self.assertRaisesRegex(netlist.NetlistError, "8 devices drawn but 7 "):
            netlist._check("".join(lines[:first] + lines[first + 1:]), self.schematic, CELL)

    def test_missing_subckt(self):
        with self.assertRaisesRegex(netlist.NetlistError, "no .subckt line"):
            netlist._check(self.text.replace(".subckt", "* subckt"), self.schematic, CELL)

    def test_missing_ends(self):
        with self.assertRaisesRegex(netlist.NetlistError, "no .ends line"):
            netlist._check(self.text.replace(".ends", "* ends"), self.schematic, CELL)

    def test_garbled_header(self):
        with self.assertRaisesRegex(netlist.NetlistError, "sch_path"):
            netlist.relative_header("garbled\n" + self.text, self.schematic, ROOT)


if __name__ == "__main__":
    unittest.main()
