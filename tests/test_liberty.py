import json
import os
import re
import subprocess
import tempfile
import unittest

from upd import stimulus
from upd.model import corner, liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")
PROGRAMMABLE = os.path.join(ROOT, "specs", "upd_pdly4_1.yaml")
COMMITTED = [os.path.join(ROOT, "liberty", name) for name in ("upd_tt_1p20V_27C.lib", "upd_ss_1p08V_125C.lib")]
CODES = ("!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0")
LIMITS = os.path.join(ROOT, "signoff", "upd.limits.toml")
GARBLED = os.path.join(ROOT, "tests", "cases", "char", "upd_dly4_1_garbled.json")
TT_NAME = "upd_tt_1p20V_27C.lib"
SIZE = (len(stimulus.TRANSITIONS_NS), len(stimulus.LOADS_PF))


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
        "index_1": list(stimulus.TRANSITIONS_NS),
        "index_2": list(stimulus.LOADS_PF),
        "arcs": arcs if arcs is not None else [arc()],
        "pins": {"A": {"rise_capacitance": [rise], "fall_capacitance": [fall]}},
        "leakage": [{"when": "!A", "value": 210.0}, {"when": "A", "value": 190.0}],
    }


def programmable(arcs=None):
    """A characterisation of upd_pdly4_1 whose code k has the delay 0.5 + 0.2 k ns everywhere."""
    data = characterisation(arcs if arcs is not None else [arc(when, 0.5 + 0.2 * code)
                                                          for code, when in enumerate(CODES)])
    data["cell"] = "upd_pdly4_1"
    data["spec"] = PROGRAMMABLE
    data["pins"]["S0"] = {"rise_capacitance": [0.0066, 0.0065], "fall_capacitance": [0.0067, 0.0066]}
    data["pins"]["S1"] = {"rise_capacitance": [0.0037], "fall_capacitance": [0.0037]}
    data["leakage"] = [{"when": ("A" if state >> 2 else "!A") + "&" + CODES[state & 3], "value": 300.0 + state}
                       for state in range(8)]
    return data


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

    def timings(self, library, name="upd_dly4_1"):
        pin = liberty.cell(library, name, "test").one("pin", "X")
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
    def slowest_of(self, arcs):
        return self.timings(self.write(self.save(programmable(arcs), "upd_pdly4_1.json")), "upd_pdly4_1")

    def test_slowest_code_in_both_orders(self):
        arcs = [arc(when, 0.5 + 0.2 * code) for code, when in enumerate(CODES)]
        # code 0 is the greatest at one entry of cell_fall and code 3 everywhere else
        arcs[0]["cell_fall"][0][0] = 1.9
        arcs[2]["rise_transition"][6][6] = 2.2
        for order in (arcs, arcs[::-1]):
            with self.subTest(first=order[0]["when"]):
                timings = self.slowest_of(order)
                self.assertEqual(sorted(timings), sorted(["", *CODES]))
                plain = timings[""]
                self.assertEqual(liberty.lookup(plain.one("cell_rise"), 0.0186, 0.001, "test"), 1.1)
                self.assertEqual(liberty.lookup(plain.one("cell_fall"), 0.0186, 0.001, "test"), 1.9)
                self.assertEqual(liberty.lookup(plain.one("cell_fall"), 0.0966, 0.001, "test"), 1.1)
                self.assertEqual(liberty.lookup(plain.one("rise_transition"), 2.5074, 0.3, "test"), 2.2)
                self.assertEqual(liberty.lookup(plain.one("rise_transition"), 1.263, 0.3, "test"), 1.1)
                self.assertEqual(liberty.lookup(timings["!S1&!S0"].one("cell_rise"), 0.0186, 0.001, "test"), 0.5)

    def test_codes_in_code_order_with_sdf_conditions(self):
        library = self.write(self.save(programmable(list(reversed([arc(when, 0.5 + 0.2 * code)
                                                                    for code, when in enumerate(CODES)]))),
                                       "upd_pdly4_1.json"))
        pin = liberty.cell(library, "upd_pdly4_1", "test").one("pin", "X")
        found = [(timing.attributes.get("when", ""), timing.attributes.get("sdf_cond", ""))
                 for timing in pin.find("timing")]
        self.assertEqual(found, [("!S1&!S0", "!S1 && !S0"), ("!S1&S0", "!S1 && S0"), ("S1&!S0", "S1 && !S0"),
                                 ("S1&S0", "S1 && S0"), ("", "")])
        powers = [group.attributes.get("when", "") for group in pin.find("internal_power")]
        self.assertEqual(powers, [*CODES, ""])

    def test_select_pins_and_leakage_states(self):
        group = liberty.cell(self.write(self.save(programmable(), "upd_pdly4_1.json")), "upd_pdly4_1", "test")
        for name, capacitance in (("S0", 0.00665), ("S1", 0.0037)):
            with self.subTest(pin=name):
                pin = group.one("pin", name)
                self.assertEqual(pin.attributes["direction"], "input")
                self.assertAlmostEqual(float(pin.attributes["capacitance"]), capacitance)
                self.assertEqual(pin.find("timing"), [])
        related = {timing.attributes["related_pin"] for timing in group.one("pin", "X").find("timing")}
        self.assertEqual(related, {"A"})
        states = [state.attributes["when"] for state in group.find("leakage_power")]
        self.assertEqual(len(set(states)), 8)
        self.assertIn("A&S1&!S0", states)

    def test_programmable_footprint(self):
        group = liberty.cell(self.write(self.save(programmable(), "upd_pdly4_1.json")), "upd_pdly4_1", "test")
        footprint = group.attributes["cell_footprint"]
        self.assertEqual(footprint, "PROG4")
        # hold repair takes any footprint that contains DEL, DLY or dlygate
        self.assertNotRegex(footprint.lower(), "del|dly|dlygate")

    def test_missing_code(self):
        arcs = [arc(when, 0.5 + 0.2 * code) for code, when in enumerate(CODES) if code != 2]
        self.assertFails(r"no arc from A when S1&!S0 \(code 2\)", self.save(programmable(arcs), "upd_pdly4_1.json"))

    def test_code_twice(self):
        arcs = [arc(when, 0.5) for when in CODES] + [arc("S1&S0", 0.9)]
        self.assertFails("two arcs when S1&S0", self.save(programmable(arcs), "upd_pdly4_1.json"))

    def test_when_that_is_no_code(self):
        arcs = [arc(when, 0.5) for when in CODES] + [arc("S0&S1", 0.9)]
        self.assertFails("arc when S0&S1, which is no select code", self.save(programmable(arcs), "upd_pdly4_1.json"))

    def test_arc_from_a_select_pin(self):
        data = programmable()
        data["arcs"].append(dict(arc(), related_pin="S0"))
        self.assertFails("the select pin S0 has a timing arc", self.save(data, "upd_pdly4_1.json"))

    def test_arcs_with_and_without_when(self):
        data = programmable([arc(when, 0.5) for when in CODES] + [arc("")])
        self.assertFails("with and without when", self.save(data, "upd_pdly4_1.json"))

    def test_chain_with_a_condition(self):
        self.assertFails("where one arc without when was expected", self.save(characterisation(arcs=[arc("S0")])))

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


def complaints(path):
    """What OpenSTA and Yosys say on reading a Liberty file, as signoff's liberty check reads them."""
    script = f'read_liberty "{path}"\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n'
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    try:
        sta = subprocess.run(["sta", "-no_splash", "-exit", handle.name], capture_output=True, text=True, timeout=120)
    finally:
        os.unlink(handle.name)
    said = re.findall(r"(?im)^\[?(?:warning|error).*", sta.stdout + sta.stderr)
    if sta.returncode != 0 or "CELLS 0" in sta.stdout or "CELLS " not in sta.stdout:
        said.append(f"OpenSTA exited with {sta.returncode} and printed {sta.stdout[-200:]!r}")
    yosys = subprocess.run(["yosys", "-q", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True,
                           timeout=120)
    said += re.findall(r"(?im)^.*(?:warning|error).*", yosys.stdout + yosys.stderr)
    if yosys.returncode != 0:
        said.append(f"Yosys exited with {yosys.returncode}")
    return said


class ReadersTest(unittest.TestCase):
    def test_committed_files(self):
        for path in COMMITTED:
            with self.subTest(path=os.path.basename(path)):
                self.assertEqual(complaints(path), [])

    def test_written_programmable_cell(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        paths = []
        for name, data in (("upd_dly4_1.json", characterisation()), ("upd_pdly4_1.json", programmable())):
            paths.append(os.path.join(folder.name, name))
            with open(paths[-1], "w", encoding="utf-8") as handle:
                json.dump(data, handle)
        out = os.path.join(folder.name, TT_NAME)
        liberty.write("tt", paths, ROOT, out, LIMITS)
        self.assertEqual(complaints(out), [])

    def test_case_analysis_picks_the_code(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        data = os.path.join(folder.name, "upd_pdly4_1.json")
        with open(data, "w", encoding="utf-8") as handle:
            json.dump(programmable(), handle)
        out = os.path.join(folder.name, TT_NAME)
        liberty.write("tt", [data], ROOT, out, LIMITS)
        netlist = os.path.join(ROOT, "tests", "cases", "codes", "pdly4_top.v")
        for code in (0, 1, 2, 3, None):
            held = "" if code is None else (f"set_case_analysis {code >> 1} [get_ports s1]\n"
                                            f"set_case_analysis {code & 1} [get_ports s0]\n")
            script = os.path.join(folder.name, "case.tcl")
            with open(script, "w", encoding="utf-8") as handle:
                handle.write(f'read_liberty "{out}"\nread_verilog "{netlist}"\nlink_design pdly4_top\n'
                             f"create_clock -name virtual -period 10\n{held}"
                             f"set_input_delay 0 -clock virtual [get_ports din]\n"
                             f"set_output_delay 0 -clock virtual [get_ports dout]\n"
                             f"report_checks -path_delay max -digits 4\nexit\n")
            result = subprocess.run(["sta", "-no_splash", "-exit", script], capture_output=True, text=True,
                                    timeout=120)
            arrival = re.search(r"^\s*([\d.]+)\s+[\d.]+ [v^] delay/X \(upd_pdly4_1\)", result.stdout, re.M)
            with self.subTest(code=code):
                self.assertIsNotNone(arrival, result.stdout + result.stderr)
                self.assertAlmostEqual(float(arrival.group(1)), 0.5 + 0.2 * (3 if code is None else code))

    def test_a_complaint_is_seen(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        out = os.path.join(folder.name, "broken.lib")
        with open(out, "w", encoding="utf-8") as handle:
            handle.write("library (broken) {\n  cell (a) {\n    area : 1;\n    pin (X) { direction : sideways; }\n"
                         "  }\n}\n")
        self.assertNotEqual(complaints(out), [])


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
