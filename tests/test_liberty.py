import copy
import json
import os
import tempfile
import unittest

from upd import characterise, corner, liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")
LIMITS = os.path.join(ROOT, "signoff", "upd.limits.toml")
GARBLED = os.path.join(ROOT, "tests", "cases", "char", "upd_dly4_1_garbled.json")
TT_NAME = "upd_tt_1p20V_27C.lib"
SIZE = (len(characterise.TRANSITIONS_NS), len(characterise.LOADS_PF))


def flat(value):
    return [[value] * SIZE[1] for _ in range(SIZE[0])]


def arc(when="", delay=0.5):
    entry = {"related_pin": "A", "pin": "X", "timing_sense": "positive_unate", "when": when, "sides": {}}
    for key in liberty.TABLES:
        entry[key] = flat(delay)
    for key in liberty.POWER_TABLES:
        entry[key] = flat(0.01)
    return entry


def characterisation(arcs=None, rise=0.0015, fall=0.0015):
    return {
        "cell": "upd_dly4_1",
        "spec": SPEC,
        "corner": corner.load("tt", LIMITS),
        "index_1": list(characterise.TRANSITIONS_NS),
        "index_2": list(characterise.LOADS_PF),
        "arcs": arcs if arcs is not None else [arc()],
        "pins": {"A": {"rise_capacitance": [rise], "fall_capacitance": [fall]}},
        "leakage": [{"when": "!A", "value": 210.0}, {"when": "A", "value": 190.0}],
    }


class WriterTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.out = os.path.join(self.folder, "out", TT_NAME)

    def save(self, data, name="upd_dly4_1.json"):
        path = os.path.join(self.folder, name)
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(data, handle)
        return path

    def write(self, *paths, out=None):
        liberty.write("tt", list(paths), ROOT, out or self.out, LIMITS)
        return liberty.read(out or self.out)

    def assertFails(self, pattern, *paths, out=None):
        with self.assertRaisesRegex(liberty.LibertyError, pattern):
            self.write(*paths, out=out)
        self.assertFalse(os.path.exists(os.path.dirname(self.out)) and os.listdir(os.path.dirname(self.out)))

    def timings(self, library):
        pin = liberty.cell(library, "upd_dly4_1", "test").one("pin", "X")
        return {timing.attributes.get("when", ""): timing for timing in pin.find("timing")}

    def test_one_arc(self):
        library = self.write(self.save(characterisation()))
        group = liberty.cell(library, "upd_dly4_1", "test")
        self.assertEqual(group.attributes["cell_footprint"], "DLY4")
        self.assertAlmostEqual(float(group.attributes["area"]), 4.32 * 3.78)
        self.assertAlmostEqual(float(group.attributes["cell_leakage_power"]), 200.0)
        timing = liberty.arc(group, "X", "A", "test")
        self.assertEqual(liberty.lookup(timing.one("cell_rise"), 0.0966, 0.0234, "test"), 0.5)

    # missing and garbled inputs
    def test_missing_table(self):
        data = characterisation()
        del data["arcs"][0]["cell_fall"]
        self.assertFails(r"arcs\[0\]\.cell_fall: missing table", self.save(data))

    def test_short_table(self):
        data = characterisation()
        data["arcs"][0]["rise_transition"].pop()
        self.assertFails(r"rise_transition: not a 7 by 7 table", self.save(data))

    def test_entry_not_a_number(self):
        data = characterisation()
        data["arcs"][0]["cell_rise"][2][3] = None
        self.assertFails(r"entry \(2, 3\) is None", self.save(data))

    def test_garbled_file(self):
        self.assertFails("garbled characterisation file", GARBLED)

    def test_missing_file(self):
        self.assertFails("no such characterisation file", os.path.join(self.folder, "absent.json"))

    def test_other_corner(self):
        data = characterisation()
        data["corner"] = corner.load("ss", LIMITS)
        self.assertFails("corner: characterised at", self.save(data))

    def test_name_of_other_corner(self):
        path = self.save(characterisation())
        wrong = os.path.join(self.folder, "out", "upd_ss_1p08V_125C.lib")
        with self.assertRaisesRegex(liberty.LibertyError, f"is named {TT_NAME}"):
            self.write(path, out=wrong)
        self.assertFalse(os.path.exists(wrong))

    # the slowest code is the unconditional arc
    def slowest_of(self, first, second):
        data = characterisation(arcs=[first, second])
        return self.timings(self.write(self.save(data)))

    def test_slowest_when_in_both_orders(self):
        early, late = arc("!S0", 0.4), arc("S0", 0.6)
        early["cell_fall"][0][0] = 0.9
        for order in ((early, late), (late, early)):
            with self.subTest(first=order[0]["when"]):
                timings = self.slowest_of(*order)
                self.assertEqual(sorted(timings), ["", "!S0", "S0"])
                plain = timings[""]
                self.assertEqual(liberty.lookup(plain.one("cell_rise"), 0.0186, 0.001, "test"), 0.6)
                self.assertEqual(liberty.lookup(plain.one("cell_fall"), 0.0186, 0.001, "test"), 0.9)
                self.assertEqual(liberty.lookup(plain.one("cell_fall"), 0.0966, 0.001, "test"), 0.6)
                self.assertEqual(liberty.lookup(timings["!S0"].one("cell_rise"), 0.0186, 0.001, "test"), 0.4)

    def test_arcs_with_and_without_when(self):
        data = characterisation(arcs=[arc(""), arc("S0")])
        self.assertFails("with and without when", self.save(data))

    # the larger edge is the pin's capacitance
    def test_capacitance_in_both_orders(self):
        for rise, fall in ((0.0015, 0.0016), (0.0016, 0.0015)):
            with self.subTest(rise=rise, fall=fall):
                library = self.write(self.save(characterisation(rise=rise, fall=fall)))
                pin = liberty.cell(library, "upd_dly4_1", "test").one("pin", "A")
                self.assertEqual(float(pin.attributes["capacitance"]), 0.0016)
                self.assertEqual(float(pin.attributes["rise_capacitance"]), rise)

    def test_capacitance_not_positive(self):
        data = characterisation(fall=0.0)
        self.assertFails(r"pins\.A\.fall_capacitance: 0.0 pF is not a capacitance", self.save(data))


class ReaderTest(unittest.TestCase):
    def test_garbled(self):
        with self.assertRaisesRegex(liberty.LibertyError, "line 2"):
            liberty.parse("library (x) {\n  cell (a) { area : ; }\n}\n", "cut.lib")

    def test_cut_short(self):
        with self.assertRaisesRegex(liberty.LibertyError, "ends inside a statement"):
            liberty.parse("library (x) {\n  cell (a) {\n", "cut.lib")

    def test_lookup_off_the_index(self):
        text = ('library (x) { cell (a) { pin (X) { timing () { related_pin : "A"; cell_rise (t) {'
                ' index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("1, 2", "3, 4"); } } } } }')
        timing = liberty.arc(liberty.cell(liberty.parse(text), "a", "t"), "X", "A", "t")
        self.assertEqual(liberty.lookup(timing.one("cell_rise"), 0.2, 0.01, "t"), 3.0)
        with self.assertRaisesRegex(liberty.LibertyError, "no index_1 point at 0.15"):
            liberty.lookup(timing.one("cell_rise"), 0.15, 0.01, "t")


if __name__ == "__main__":
    unittest.main()
