import glob
import os
import re
import unittest
from collections import Counter

from upd import spec, template
from upd.draw import landing, layout, pins, placement
from upd.draw.rules import Board, PinError, Shape

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "specs", "template.yaml")
HOLD = os.path.join(ROOT, "specs", "upd_hold1_1.yaml")
DLY4 = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")

# a wire of net A on the track at 0.48 um that holds only the crossing at 1.68 um; the Via1 pads there reach 0.105 um
# (Metal1, upright form) and 0.1 um (Metal2, flat form) to the side of the crossing, and 0.105 um and 0.1 um above
# and below it
WIRE = Shape("m1", "A", 0.4, 1.6, 0.56, 1.76)
CROSSING = (0.48, 1.68)


def frame():
    return placement.Frame.of(template.load(TEMPLATE))


def points(*others, own=(WIRE,)):
    return landing.Landings(Board(list(own) + list(others)), frame(), 0.0).points("A", list(own))


def script_rows(text):
    """The rows of the SHAPES list of a generated layout script."""
    found = re.search(r"^SHAPES = \[\n(.*?)^\]", text, re.M | re.S)
    if found is None:
        raise AssertionError("no SHAPES list")
    return [line.strip() for line in found.group(1).splitlines() if line.strip()]


def duplicates(text):
    return sorted(row for row, count in Counter(script_rows(text)).items() if count > 1)


class LandingTest(unittest.TestCase):
    # the upright Metal1 pad ends at 0.585 um, so other metal from 0.765 um on keeps M1.b (0.18 um)
    def test_metal1_at_its_spacing(self):
        self.assertEqual(points(Shape("m1", "B", 0.765, 1.0, 0.925, 2.4)), [CROSSING])

    def test_metal1_past_its_spacing(self):
        self.assertEqual(points(Shape("m1", "B", 0.76, 1.0, 0.92, 2.4)), [])

    def test_metal1_past_its_spacing_on_the_left(self):
        self.assertEqual(points(Shape("m1", "B", 0.04, 1.0, 0.2, 2.4)), [])

    # the flat Metal2 pad ends at 1.78 um, so Metal2 from 1.99 um on keeps Mn.b (0.21 um), whatever its net
    def test_metal2_at_its_spacing(self):
        self.assertEqual(points(Shape("m2", "B", 0.0, 1.99, 2.0, 2.19)), [CROSSING])

    def test_metal2_past_its_spacing(self):
        self.assertEqual(points(Shape("m2", "B", 0.0, 1.985, 2.0, 2.185)), [])

    def test_own_metal2_is_an_obstruction(self):
        self.assertEqual(points(Shape("m2", "A", 0.0, 1.985, 2.0, 2.185)), [])

    def test_via_past_its_spacing(self):
        # V1.b: 0.22 um between cuts; the cut spans 1.585 um to 1.775 um
        self.assertEqual(points(Shape("via", "B", 0.385, 1.995, 0.575, 2.185)), [CROSSING])
        self.assertEqual(points(Shape("via", "B", 0.385, 1.99, 0.575, 2.18)), [])

    def test_rail_keeps_its_spacing(self):
        # a wire on the top line under the VDD rail: its pads reach 3.465 um, within 0.18 um of the rail at 3.56 um
        wire = Shape("m1", "A", 0.4, 3.28, 0.56, 3.38)
        rail = Shape("m1", "VDD", 0.0, 3.56, 4.0, 4.0)
        self.assertEqual(points(rail, own=(wire,)), [])

    def test_crossing_off_the_metal_is_no_point(self):
        self.assertEqual(points(own=(Shape("m1", "A", 0.6, 1.6, 0.76, 1.76),)), [])


class PinSearchTest(unittest.TestCase):
    def test_bar_where_the_metal_holds_no_crossing(self):
        pad = Shape("m1", "A", 0.55, 1.3, 0.71, 1.56)
        found = pins.pin("A", [pad], Board([pad]), frame(), 0.0)
        self.assertIsNotNone(found)
        self.assertGreaterEqual(len(found.points), landing.LEAST_POINTS)
        self.assertTrue(all(shape.net == "A" for shape in found.added))

    def test_metal_with_two_points_needs_nothing(self):
        wire = Shape("m1", "A", 0.4, 1.2, 0.56, 2.2)
        found = pins.pin("A", [wire], Board([wire]), frame(), 0.0)
        self.assertEqual((found.added, found.points), ([], [(0.48, 1.26), (0.48, 1.68), (0.48, 2.1)]))

    def hemmed(self):
        pad = Shape("m1", "A", 0.55, 1.3, 0.71, 1.56)
        # other nets' Metal1 on every side, 0.18 um off, and Metal2 over all of it
        walls = [Shape("m1", "B", -1.0, 0.0, 0.37, 3.78), Shape("m1", "B", 0.89, 0.0, 3.0, 3.78),
                 Shape("m1", "B", 0.37, 0.0, 0.89, 1.12), Shape("m1", "B", 0.37, 1.74, 0.89, 3.78),
                 Shape("m2", "B", -1.0, 0.0, 3.0, 3.78)]
        return pad, Board([pad] + walls)

    def test_no_pin_where_the_net_is_hemmed_in(self):
        pad, board = self.hemmed()
        self.assertIsNone(pins.pin("A", [pad], board, frame(), 0.0))

    def test_error_names_the_cell_and_the_pin(self):
        _, board = self.hemmed()
        with self.assertRaises(PinError) as caught:
            pins.place(["A"], board, frame(), 0.0, 2.5, 6, "case.yaml", "upd_case_1")
        self.assertIn("case.yaml: upd_case_1: pin A has no place", str(caught.exception))
        self.assertEqual(caught.exception.net, "A")


class CellPinTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.built = {path: layout.build(spec.load(path), template.load(TEMPLATE)) for path in (HOLD, DLY4)}

    def test_every_port_has_its_landing_points(self):
        for path, builder in self.built.items():
            ports = [port for port in builder.spec["ports"] if port not in placement.RAILS]
            found = landing.points(builder.final, builder.width, builder.frame, ports)
            for port in ports:
                with self.subTest(cell=builder.spec["cell"], port=port):
                    self.assertGreaterEqual(len(found[port]), landing.LEAST_POINTS)

    def test_hold_cell_in_eight_sites(self):
        # hold repair must find upd_hold1_1 smaller than sg13g2_dlygate4sd3_1 (9 sites, 16.33 um2); its long-L
        # second and third stages take it from 7 sites to 8 (14.52 um2)
        self.assertEqual(self.built[HOLD].sites, 8)

    def test_dly4_in_nine_sites(self):
        self.assertEqual(self.built[DLY4].sites, 9)


class ScriptShapesTest(unittest.TestCase):
    def test_committed_scripts_hold_each_shape_once(self):
        scripts = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.py")))
        self.assertTrue(scripts)
        for path in scripts:
            with self.subTest(script=os.path.relpath(path, ROOT)):
                with open(path, encoding="utf-8") as handle:
                    self.assertEqual(duplicates(handle.read()), [])

    def test_fresh_script_holds_each_shape_once(self):
        text, _ = layout.script_text(spec.load(HOLD), template.load(TEMPLATE), "specs/upd_hold1_1.yaml",
                                     "specs/template.yaml")
        self.assertEqual(duplicates(text), [])

    def test_a_repeated_shape_is_found(self):
        with open(os.path.join(ROOT, "cells", "upd_dly4_1", "upd_dly4_1.py"), encoding="utf-8") as handle:
            text = handle.read()
        first = script_rows(text)[0]
        doubled = text.replace(f"    {first}\n", f"    {first}\n    {first}\n", 1)
        self.assertEqual(duplicates(doubled), [first])

    def test_a_script_without_shapes_fails(self):
        with self.assertRaises(AssertionError):
            script_rows("DEVICES = []\n")


if __name__ == "__main__":
    unittest.main()
