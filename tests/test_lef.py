import glob
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from upd import circuit, spec
from upd.draw import lef

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = os.path.join(CASES, "lef_probe.spice")
TEMPLATE = os.path.join(CASES, "lef_template.yaml")

BOUNDARY = (189, 4)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
VIA1 = (19, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)

# probe cell in nm; each rail's pin holds the rail and the stub that touches it
SIGNAL_PINS = {"A": [(310, 1520, 625, 1850)], "X": [(855, 610, 1085, 3175)]}
SIGNAL_METAL = SIGNAL_PINS["A"] + SIGNAL_PINS["X"]
STUB_METAL = [(330, -220, 590, 1210), (330, 2235, 590, 4000)]
LABELS = {"VSS": (720, 0), "VDD": (720, 3780), "A": (470, 1685), "X": (970, 1900), "DYN": (750, 2650)}
DYN_METAL = (650, 2400, 800, 2900)
LOOSE_METAL = (1200, 1000, 1330, 1400)
METAL2_SHAPE = (100, 2600, 300, 3000)
# A's gate is a 0.13 um strip over 0.15 um of Activ (0.0195 um2), and X contacts 0.3 by 0.24 um of diffusion
# (0.072 um2)
GATE_STRIP = (405, 950, 535, 1780)
GATE_ACTIV = (200, 1050, 750, 1200)
DRAIN_ACTIV = (820, 660, 1120, 900)
GATE = [(GATPOLY, (370, 1580, 570, 1780)), (GATPOLY, GATE_STRIP), (CONT, (390, 1600, 550, 1760)),
        (ACTIV, GATE_ACTIV)]
DRAIN = [(CONT, (890, 700, 1050, 860)), (ACTIV, DRAIN_ACTIV)]

# the library cell of the hand calculation; its GDS is built by make views, which make unit runs first
HAND_CELL = "upd_dly4_1"
# a one-finger drain runs 0.34 um past its gate, the PCell's Cnt_f 0.11 to the contact, Cnt_a 0.16 and Cnt_c 0.07
DRAIN_LENGTH = 0.34


def rail_metal(width=1440):
    return [(0, -220, width, 220), (0, 3560, width, 4000)]


def probe_pins(width=1440):
    vss, vdd = rail_metal(width)
    return dict(SIGNAL_PINS, VSS=[vss, STUB_METAL[0]], VDD=[vdd, STUB_METAL[1]])


def probe_metal(width=1440):
    return rail_metal(width) + STUB_METAL + SIGNAL_METAL + [DYN_METAL, LOOSE_METAL]


def build_gds(path, boundary=(0, 0, 1440, 3780), labels=None, pins=None, rail_width=1440, extra=(),
              devices=GATE + DRAIN):
    """devices holds the shapes of A's gate and X's drain, and extra (layer, box) pairs drawn over the probe."""
    labels = LABELS if labels is None else labels
    pins = probe_pins(rail_width) if pins is None else pins
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(os.path.splitext(os.path.basename(path))[0])

    def draw(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))

    draw(BOUNDARY, boundary)
    for box in probe_metal(rail_width):
        draw(METAL1, box)
    for boxes in pins.values():
        for box in boxes:
            draw(METAL1_PIN, box)
    for text, (x, y) in labels.items():
        cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.Text(text, db.Trans(db.Point(x, y))))
    draw(METAL2, METAL2_SHAPE)
    for layer, box in list(devices) + list(extra):
        draw(layer, box)
    layout.write(path)
    return path


def parse_lef(text):
    pins = {}
    obs = {}
    pin = rects = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "PIN":
            pin = pins[words[1]] = {"rects": [], "words": []}
            rects = pin["rects"]
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER" and pin is None:
            rects = obs.setdefault(words[1], [])
        elif words[0] == "RECT":
            rects.append(tuple(round(float(word) * 1000) for word in words[1:5]))
        elif pin is not None and words[0] in ("DIRECTION", "USE", "SHAPE"):
            pin["words"].append(" ".join(words[:2]))
    return pins, obs


def pin_blocks(text):
    """The lines of each PIN block up to its PORT, by pin name."""
    return {match.group(1): match.group(2).splitlines()
            for match in re.finditer(r"^  PIN (\S+)\n(.*?)^    PORT$", text, re.M | re.S)}


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result


def area(boxes):
    return sum((right - left) * (top - bottom) for left, bottom, right, top in boxes)


class LefTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.out = os.path.join(self.folder.name, "lef_probe.lef")

    def gds(self, **changes):
        return build_gds(os.path.join(self.folder.name, "lef_probe.gds"), **changes)

    def write(self, gds, netlist=NETLIST):
        lef.write_lef(gds, netlist, TEMPLATE, self.out)
        with open(self.out, encoding="utf-8") as handle:
            return handle.read()

    def assert_fails(self, gds, netlist=NETLIST, *words):
        with open(self.out, "w", encoding="utf-8") as handle:
            handle.write("stale\n")
        with self.assertRaises(lef.LefError) as caught:
            lef.write_lef(gds, netlist, TEMPLATE, self.out)
        for word in words:
            self.assertIn(word, str(caught.exception))
        self.assertFalse(os.path.exists(self.out))
        self.assertEqual([name for name in os.listdir(self.folder.name) if name.endswith(".tmp")], [])
        return str(caught.exception)

    def test_pins_follow_netlist_ports(self):
        pins, obs = parse_lef(self.write(self.gds()))
        self.assertEqual(list(pins), ["X", "A", "VDD", "VSS"])
        self.assertNotIn("DYN", pins)
        self.assertTrue((region([DYN_METAL]) - region(obs["Metal1"])).is_empty())
        self.assertEqual(pins["X"]["words"], ["DIRECTION OUTPUT", "USE SIGNAL"])
        self.assertEqual(pins["A"]["words"], ["DIRECTION INPUT", "USE SIGNAL"])
        self.assertEqual(pins["VDD"]["words"], ["DIRECTION INOUT", "USE POWER", "SHAPE ABUTMENT"])
        self.assertEqual(pins["VSS"]["words"], ["DIRECTION INOUT", "USE GROUND", "SHAPE ABUTMENT"])
        self.assertEqual(obs["Metal2"], [METAL2_SHAPE])

    def test_obs_and_pins_cover_metal1_exactly(self):
        pins, obs = parse_lef(self.write(self.gds()))
        boxes = obs["Metal1"] + [box for pin in pins.values() for box in pin["rects"]]
        metal1 = region(probe_metal()).merged()
        self.assertEqual(area(boxes), metal1.area())
        self.assertTrue((region(boxes) ^ metal1).is_empty())
        drawn = probe_pins()
        self.assertTrue((region(obs["Metal1"]) & region(drawn["VDD"] + drawn["VSS"])).is_empty())
        self.assertEqual(area(pins["VSS"]["rects"]), region(drawn["VSS"]).merged().area())

    def test_header_and_repeatability(self):
        gds = self.gds()
        text = self.write(gds)
        lines = text.splitlines()
        self.assertEqual(lines[0], f"# generated by python3 -m upd.draw.lef from {os.path.relpath(gds)}")
        self.assertEqual(lines[1:4], ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;'])
        for line in ("  FOREIGN lef_probe 0 0 ;", "  SIZE 1.44 BY 3.78 ;", "  SITE CoreSite ;",
                     "        RECT 0.31 1.52 0.625 1.85 ;", "        RECT 0 -0.22 1.44 0.22 ;"):
            self.assertIn(line, lines)
        self.assertEqual(lines[-1], "END LIBRARY")
        self.assertEqual(self.write(gds), text)

    def test_port_without_label_fails(self):
        labels = {name: point for name, point in LABELS.items() if name != "X"}
        self.assert_fails(self.gds(labels=labels), NETLIST, "lef_probe", "port X has no label")

    def test_label_on_no_pin_shape_fails(self):
        labels = dict(LABELS, A=(470, 1300))
        self.assert_fails(self.gds(labels=labels), NETLIST, "lef_probe", "port A", "on no pin shape")

    def test_pin_shape_under_no_label_fails(self):
        pins = dict(probe_pins(), DYN=[DYN_METAL])
        self.assert_fails(self.gds(pins=pins), NETLIST, "is on no port's net")

    # a piece of a port's Metal1 outside its pin shape, joined to it in each of the ways a net can be
    def test_touching_metal_outside_the_pin_fails(self):
        extra = [(METAL1, (1085, 2000, 1140, 2160))]
        self.assert_fails(self.gds(extra=extra), NETLIST, "lef_probe: Metal1 of port X at (1.085 2 1.14 2.16)",
                          "outside its pin shape")

    def test_metal_joined_through_metal2_outside_the_pin_fails(self):
        island = (1200, 2600, 1360, 2900)
        extra = [(METAL1, island), (VIA1, (880, 2650, 1060, 2830)), (VIA1, (1190, 2660, 1370, 2840)),
                 (METAL2, (870, 2640, 1380, 2840))]
        self.assert_fails(self.gds(extra=extra), NETLIST, "Metal1 of port X at (1.2 2.6 1.36 2.9)")

    def test_metal_joined_through_gatpoly_outside_the_pin_fails(self):
        island = (1200, 2600, 1360, 2900)
        extra = [(METAL1, island), (CONT, (890, 2670, 1050, 2830)), (CONT, (1200, 2670, 1360, 2830)),
                 (GATPOLY, (850, 2630, 1400, 2870))]
        self.assert_fails(self.gds(extra=extra), NETLIST, "Metal1 of port X at (1.2 2.6 1.36 2.9)")

    def test_metal_joined_through_diffusion_outside_the_pin_fails(self):
        island = (1200, 2600, 1360, 2900)
        extra = [(METAL1, island), (CONT, (890, 2670, 1050, 2830)), (CONT, (1200, 2670, 1360, 2830)),
                 (ACTIV, (850, 2630, 1400, 2870))]
        self.assert_fails(self.gds(extra=extra), NETLIST, "Metal1 of port X at (1.2 2.6 1.36 2.9)")

    def test_diffusion_cut_by_a_gate_joins_nothing(self):
        # the same diffusion under a gate strip between the two contacts is two nets, so the island is OBS
        island = (1200, 2600, 1360, 2900)
        extra = [(METAL1, island), (CONT, (890, 2670, 1050, 2830)), (CONT, (1200, 2670, 1360, 2830)),
                 (ACTIV, (850, 2630, 1400, 2870)), (GATPOLY, (1090, 2500, 1160, 3000))]
        _, obs = parse_lef(self.write(self.gds(extra=extra)))
        self.assertIn(island, obs["Metal1"])

    def test_pin_shapes_on_two_pieces_of_one_net(self):
        # the island joined through Metal2 carries a pin shape of its own, with no label on it
        island = (1200, 2600, 1360, 2900)
        extra = [(METAL1, island), (VIA1, (880, 2650, 1060, 2830)), (VIA1, (1190, 2660, 1370, 2840)),
                 (METAL2, (870, 2640, 1380, 2840))]
        pins = dict(probe_pins(), X=SIGNAL_PINS["X"] + [island])
        found, _ = parse_lef(self.write(self.gds(extra=extra, pins=pins)))
        self.assertIn(island, found["X"]["rects"])

    def test_missing_gds_fails(self):
        self.assert_fails(os.path.join(self.folder.name, "lef_probe.gds"), NETLIST, "no such file")

    def test_missing_netlist_fails(self):
        self.assert_fails(self.gds(), os.path.join(self.folder.name, "lef_probe.spice"), "no such file")

    def test_garbled_netlist_fails(self):
        netlist = os.path.join(self.folder.name, "lef_probe.spice")
        with open(netlist, "w", encoding="utf-8") as handle:
            handle.write("** lef_probe\n*.PININFO X:O A:I VDD:B VSS:B\nXMN0 DYN A VSS VSS sg13_lv_nmos\n.ends\n")
        self.assert_fails(self.gds(), netlist, "no .subckt line for lef_probe")

    def test_pininfo_short_of_a_port_fails(self):
        netlist = os.path.join(self.folder.name, "lef_probe.spice")
        with open(netlist, "w", encoding="utf-8") as handle:
            handle.write(".subckt lef_probe X A VDD VSS\n*.PININFO X:O A:I VDD:B\n.ends\n")
        self.assert_fails(self.gds(), netlist, "does not list port VSS")

    def test_boundary_off_site_grid_fails(self):
        self.assert_fails(self.gds(boundary=(0, 0, 1441, 3780)), NETLIST, "not a whole number of 0.48 sites")
        self.assert_fails(self.gds(boundary=(0, 0, 1500, 3780)), NETLIST, "boundary width 1.5")

    def test_boundary_two_sites_wider_passes(self):
        pins, _ = parse_lef(self.write(self.gds(boundary=(0, 0, 1920, 3780), rail_width=1920)))
        self.assertIn((0, 3560, 1920, 4000), pins["VDD"]["rects"])

    def test_rail_pin_short_of_the_rail_fails(self):
        pins = dict(probe_pins(), VDD=[(0, 3560, 1439, 4000)])
        self.assert_fails(self.gds(pins=pins), NETLIST, "pin shape of VDD does not cover its rail")

    def test_boundary_height_and_origin_fail(self):
        self.assert_fails(self.gds(boundary=(0, 0, 1440, 3781)), NETLIST, "boundary height is 3.781")
        self.assert_fails(self.gds(boundary=(1, 0, 1441, 3780)), NETLIST, "boundary origin is 0.001 0")

    def test_antenna_areas_in_the_kit_form(self):
        blocks = pin_blocks(self.write(self.gds()))
        self.assertEqual(blocks["A"], ["    DIRECTION INPUT ;", "    USE SIGNAL ;", "    ANTENNAMODEL OXIDE1 ;",
                                       "      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;"])
        self.assertEqual(blocks["X"], ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;",
                                       "    ANTENNADIFFAREA 0.072 LAYER Metal1 ;"])
        for rail in ("VDD", "VSS"):
            self.assertFalse([line for line in blocks[rail] if "ANTENNA" in line])

    def test_area_rounding(self):
        self.assertEqual([lef.um2(area) for area in (19500, 632400, 149, 150, 49, 2_000_000)],
                         ["0.0195", "0.6324", "0.0001", "0.0002", "0", "2"])

    def test_inout_signal_pin_has_no_area(self):
        netlist = os.path.join(self.folder.name, "lef_probe.spice")
        with open(NETLIST, encoding="utf-8") as handle:
            text = handle.read().replace("A:I", "A:B")
        with open(netlist, "w", encoding="utf-8") as handle:
            handle.write(text)
        blocks = pin_blocks(self.write(self.gds(), netlist))
        self.assertEqual(blocks["A"], ["    DIRECTION INOUT ;", "    USE SIGNAL ;"])

    def test_input_reaching_no_gate_fails(self):
        self.assert_fails(self.gds(devices=DRAIN), NETLIST, "lef_probe: input pin A reaches no gate")
        # Activ that ends on the end of the strip makes no gate, and 1 nm more of it makes 0.00013 um2
        bottom = GATE_STRIP[1]
        touching = GATE[:3] + [(ACTIV, (200, 800, 750, bottom))] + DRAIN
        self.assert_fails(self.gds(devices=touching), NETLIST, "input pin A reaches no gate")
        overlapping = GATE[:3] + [(ACTIV, (200, 800, 750, bottom + 1))] + DRAIN
        blocks = pin_blocks(self.write(self.gds(devices=overlapping)))
        self.assertIn("      ANTENNAGATEAREA 0.0001 LAYER Metal1 ;", blocks["A"])

    def test_output_reaching_no_diffusion_fails(self):
        self.assert_fails(self.gds(devices=GATE), NETLIST, "lef_probe: output pin X reaches no source/drain")
        # the diffusion 1 nm clear of X's contact
        beside = GATE + [DRAIN[0], (ACTIV, (1051, 660, 1120, 900))]
        self.assert_fails(self.gds(devices=beside), NETLIST, "output pin X reaches no source/drain diffusion")

    def test_library_cell_by_hand(self):
        devices = circuit.devices(spec.load(os.path.join(ROOT, "specs", f"{HAND_CELL}.yaml")))
        drains = [device for device in devices if device.drain == "X"]
        self.assertEqual([device.fingers for device in drains], [1, 1])
        expected = {"A": sum(device.w * device.l * device.fingers for device in devices if device.gate == "A"),
                    "X": sum(device.w * DRAIN_LENGTH for device in drains)}
        self.assertAlmostEqual(expected["A"], 0.3 * 0.13 + 0.15 * 0.13, places=9)
        self.assertAlmostEqual(expected["X"], (1.12 + 0.74) * 0.34, places=9)

        gds = os.path.join(ROOT, "build", "gds", f"{HAND_CELL}.gds")
        self.assertTrue(os.path.isfile(gds), f"{gds} is missing; make views builds it")
        netlist = os.path.join(ROOT, "cells", HAND_CELL, f"{HAND_CELL}.spice")
        lef.write_lef(gds, netlist, os.path.join(ROOT, "specs", "template.yaml"), self.out)
        for path in (self.out, os.path.join(ROOT, "cells", HAND_CELL, f"{HAND_CELL}.lef")):
            with open(path, encoding="utf-8") as handle:
                blocks = pin_blocks(handle.read())
            for pin, key in (("A", "ANTENNAGATEAREA"), ("X", "ANTENNADIFFAREA")):
                with self.subTest(lef=path, pin=pin):
                    figures = [float(line.split()[1]) for line in blocks[pin] if line.split()[0] == key]
                    self.assertEqual(len(figures), 1)
                    self.assertLessEqual(abs(figures[0] - expected[pin]), 1e-4)

    def test_committed_pins_have_their_areas(self):
        paths = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.lef")))
        self.assertTrue(paths)
        wanted = {"INPUT": ["ANTENNAMODEL", "ANTENNAGATEAREA"], "OUTPUT": ["ANTENNADIFFAREA"], "INOUT": []}
        for path in paths:
            with open(path, encoding="utf-8") as handle:
                blocks = pin_blocks(handle.read())
            self.assertTrue(blocks, path)
            for pin, lines in blocks.items():
                with self.subTest(lef=os.path.basename(path), pin=pin):
                    direction = lines[0].split()[1]
                    found = [line.split()[0] for line in lines if line.split()[0].startswith("ANTENNA")]
                    self.assertEqual(found, wanted[direction])

    def test_command_line_error(self):
        missing = os.path.join(self.folder.name, "lef_probe.gds")
        result = subprocess.run(
            [sys.executable, "-m", "upd.draw.lef", "--gds", missing, "--netlist", NETLIST,
             "--template", TEMPLATE, "--out", self.out],
            cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stderr, f"error: {missing}: no such file\n")
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
