import os
import re
import tempfile
import unittest

from upd import template as templates
from upd.check import access

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "specs", "template.yaml")
PLATFORM = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2")
BEFORE = os.path.join(ROOT, "tests", "cases", "access", "upd_hold1_1_before.lef")
DLY4 = os.path.join(ROOT, "cells", "upd_dly4_1", "upd_dly4_1.lef")

CELLS = [("upd_case_1", 1.44, ["A", "X"])]
INSTANCES = [(f"U_upd_case_1_{orientation}_{offset}", "upd_case_1", 0, 0, "N")
             for orientation in ("R0", "MX") for offset in range(access.OFFSETS)]


def report(*extra, done=True):
    lines = [f"upd_access pin {name} {pin} 1" for name, *_ in INSTANCES for pin in ("A", "X")]
    lines += ["upd_access point upd_case_1 A", "upd_access point upd_case_1 A", "upd_access point upd_case_1 X",
              "upd_access class U_upd_case_1_R0_0 3"]
    lines += list(extra)
    if done:
        lines.append("upd_access done")
    return "\n".join(lines)


def shrunk(text, pin):
    """The abstract with the pin's metal moved to OBS and the pin shrunk to a 0.1 um square inside it."""
    block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S).group(0)
    rects = re.findall(r"^\s*RECT (.*) ;$", block, re.M)
    x0, y0, x1, y1 = (float(value) for value in rects[0].split())
    cx, cy = round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)
    small = f"{cx - 0.05:.3f} {cy - 0.05:.3f} {cx + 0.05:.3f} {cy + 0.05:.3f}"
    new_block = re.sub(r"(^\s*LAYER Metal1 ;\n)(?:^\s*RECT .* ;\n)+", lambda m: m.group(1) + f"        RECT {small} ;\n",
                       block, flags=re.M)
    text = text.replace(block, new_block)
    obs = "".join(f"      RECT {rect} ;\n" for rect in rects)
    return re.sub(r"(^  OBS\n    LAYER Metal1 ;\n)", lambda m: m.group(1) + obs, text, flags=re.M)


class ParseTest(unittest.TestCase):
    def test_every_pin_reached(self):
        failures, figures = access.parse(report(), INSTANCES, CELLS, "template")
        self.assertEqual(failures, [])
        self.assertEqual(figures, {("upd_case_1", "A"): (2, 1), ("upd_case_1", "X"): (1, 1)})

    def test_router_message_names_cell_orientation_offset_tracks_and_pin(self):
        line = "[ERROR DRT-0073] No access point for U_upd_case_1_MX_4/X (upd_case_1)."
        failures, _ = access.parse(report(line), INSTANCES, CELLS, "stock")
        self.assertEqual(failures, ["upd_case_1 MX at site offset 4, stock tracks: pin X has no access point"])

    def test_pin_without_a_point_fails(self):
        text = report().replace("upd_access pin U_upd_case_1_R0_3 A 1", "upd_access pin U_upd_case_1_R0_3 A 0")
        failures, _ = access.parse(text, INSTANCES, CELLS, "template")
        self.assertEqual(failures, ["upd_case_1 R0 at site offset 3, template tracks: pin A has no access point"])

    def test_unreported_pin_fails(self):
        text = report().replace("upd_access pin U_upd_case_1_R0_3 A 1\n", "")
        failures, _ = access.parse(text, INSTANCES, CELLS, "template")
        self.assertEqual(failures, ["upd_case_1 R0 at site offset 3, template tracks: pin A was not reported"])

    def test_garbled_line_fails(self):
        failures, _ = access.parse(report("upd_access pin U_upd_case_1_R0_3 A one"), INSTANCES, CELLS, "template")
        self.assertEqual(len(failures), 1)
        self.assertIn("unreadable line", failures[0])

    def test_run_without_an_end_fails(self):
        failures, _ = access.parse(report(done=False), INSTANCES, CELLS, "template")
        self.assertEqual(failures, ["template tracks: the run ended without a result"])

    def test_stopped_pin_access_fails(self):
        failures, _ = access.parse("upd_access stopped DRT-0001", INSTANCES, CELLS, "template")
        self.assertEqual(failures, ["template tracks: pin access stopped (DRT-0001)"])

    def test_empty_output_fails(self):
        failures, _ = access.parse("", INSTANCES, CELLS, "template")
        self.assertEqual(failures, ["template tracks: the run ended without a result"])


class InputTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "case.lef")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def test_missing_lef_fails(self):
        with self.assertRaisesRegex(access.AccessError, "no such LEF file"):
            access.macros(os.path.join(self.folder.name, "missing.lef"))

    def test_missing_or_garbled_template_fails(self):
        with self.assertRaisesRegex(templates.TemplateError, "missing.yaml: no such template file"):
            access.read_template(os.path.join(self.folder.name, "missing.yaml"))
        garbled = self.write("grid: [x_pitch\n")
        with self.assertRaisesRegex(templates.TemplateError, "case.lef: line 2: garbled YAML"):
            access.read_template(garbled)
        with self.assertRaisesRegex(access.AccessError, "no grid, site width or height"):
            access.read_template(self.write("grid: {x_pitch: 0.48}\n"))

    def test_lef_without_a_macro_fails(self):
        with self.assertRaisesRegex(access.AccessError, "no MACRO"):
            access.macros(self.write("VERSION 5.7 ;\nEND LIBRARY\n"))

    def test_macro_without_a_size_fails(self):
        with self.assertRaisesRegex(access.AccessError, "macro upd_case_1 has no SIZE"):
            access.macros(self.write("MACRO upd_case_1\n  PIN A\n  END A\nEND upd_case_1\n"))

    def test_macro_without_a_signal_pin_fails(self):
        text = "MACRO upd_case_1\n  SIZE 1.44 BY 3.78 ;\n  PIN VDD\n    USE POWER ;\n  END VDD\nEND upd_case_1\n"
        with self.assertRaisesRegex(access.AccessError, "no signal pin"):
            access.macros(self.write(text))

    def test_unknown_track_set_fails(self):
        with self.assertRaisesRegex(access.AccessError, "not one of template, stock"):
            access.check([DLY4], "nokit", self.folder.name, TEMPLATE, PLATFORM)

    def test_missing_platform_fails(self):
        with self.assertRaisesRegex(access.AccessError, "no such file"):
            access.check([DLY4], "template", self.folder.name, TEMPLATE, os.path.join(self.folder.name, "nokit"))

    def test_placements_cover_seven_offsets_in_both_orientations(self):
        rows, instances, _ = access.placements([("upd_case_1", 3, ["A"])], 0.48,
                                               {"sg13g2_inv_1": 3, "sg13g2_buf_1": 4})
        placed = [(name, x) for name, master, x, _, _ in instances if master == "upd_case_1"]
        self.assertEqual(len(rows), 2)
        self.assertEqual(sorted(x % access.OFFSETS for _, x in placed), sorted(list(range(access.OFFSETS)) * 2))
        # each placement has a kit cell against each side
        for name, master, x, row, _ in instances:
            if master == "upd_case_1":
                neighbours = {(other_master, other_x) for _, other_master, other_x, other_row, _ in instances
                              if other_row == row}
                self.assertIn(("sg13g2_inv_1", x - 3), neighbours)
                self.assertIn(("sg13g2_buf_1", x + 3), neighbours)


class RouterTest(unittest.TestCase):
    """These run OpenROAD on abstracts that must fail; the committed cells pass in `make access`."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_hold_cell_before_its_pins_held_their_net(self):
        for tracks in access.TRACK_SETS:
            with self.subTest(tracks=tracks):
                failures, _ = access.check([BEFORE], tracks, self.folder.name, TEMPLATE, PLATFORM)
                self.assertIn(f"upd_hold1_1 R0 at site offset 0, {tracks} tracks: pin X has no access point",
                              failures)
                self.assertIn(f"upd_hold1_1 MX at site offset 0, {tracks} tracks: pin X has no access point",
                              failures)
                self.assertFalse(any(": pin A " in failure for failure in failures), failures)

    def test_pin_shrunk_into_its_obstruction(self):
        with open(DLY4, encoding="utf-8") as handle:
            text = shrunk(handle.read(), "A")
        path = os.path.join(self.folder.name, "upd_dly4_1.lef")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        failures, _ = access.check([path], "template", self.folder.name, TEMPLATE, PLATFORM)
        self.assertIn("upd_dly4_1 R0 at site offset 0, template tracks: pin A has no access point", failures)


if __name__ == "__main__":
    unittest.main()
