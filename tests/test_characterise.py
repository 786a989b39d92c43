import io
import os
import tempfile
import unittest

from upd import spec, stimulus
from upd.model import characterise, corner, liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")
PROGRAMMABLE = os.path.join(ROOT, "specs", "upd_pdly4_1.yaml")
# the committed schematic netlist, which needs no extraction; the select logic is the same as after layout
PROGRAMMABLE_NETLIST = os.path.join(ROOT, "cells", "upd_pdly4_1", "upd_pdly4_1.spice")
TWO_TAPS = os.path.join(ROOT, "tests", "cases", "layout", "upd_ptap2_1.yaml")
EIGHT_TAPS = os.path.join(ROOT, "tests", "cases", "layout", "upd_ptap8_1.yaml")
# made by `make unit`, which extracts the cell with signoff extract first
NETLIST = os.path.join(ROOT, "build", "extracted", "upd_dly4_1.spice")
LIMITS = os.path.join(ROOT, "signoff", "upd.limits.toml")
KIT_TT = os.path.join("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
COMPARISON = stimulus.COMPARISON
# the point where a 20 ps step strayed furthest from the 5 ps reference in cell_rise
STEEPEST = (0, 6)


def temporary_folder(test):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    return folder.name


def characterised(test, points, step_ps, corner_name="tt"):
    if not os.path.isfile(NETLIST):
        test.fail(f"{NETLIST} is missing: run `make unit`, which extracts it first")
    out = os.path.join(temporary_folder(test), "upd_dly4_1.json")
    return characterise.run(SPEC, NETLIST, corner_name, out, LIMITS, step_ps=step_ps, points=points,
                            progress=io.StringIO())


def entry(data, key, point):
    return data["arcs"][0][key][point[0]][point[1]]


class StepTest(unittest.TestCase):
    def test_step_against_reference(self):
        points = [COMPARISON, STEEPEST]
        chosen = characterised(self, points, characterise.STEP_PS)
        reference = characterised(self, points, stimulus.REFERENCE_STEP_PS)
        for key in liberty.TABLES:
            for point in points:
                with self.subTest(table=key, point=point):
                    difference_ps = abs(entry(chosen, key, point) - entry(reference, key, point)) * 1000
                    self.assertLess(difference_ps, 1.0)


class EnergyTest(unittest.TestCase):
    def test_load_energy_leaves_the_tables(self):
        # hand calculation: going from 1 fF to 300 fF adds (0.3 - 0.001) pF * (1.2 V)^2 = 0.4306 pJ to what
        # the supply gives on the rising edge of X and nothing on the falling edge
        light, heavy = (1, 0), (1, 6)
        data = characterised(self, [light, heavy], characterise.STEP_PS)
        load_pj = (0.3 - 0.001) * 1.2 ** 2
        self.assertAlmostEqual(load_pj, 0.4306, places=4)
        for key in liberty.POWER_TABLES:
            with self.subTest(table=key):
                growth = entry(data, key, heavy) - entry(data, key, light)
                self.assertLess(abs(growth), 0.05 * load_pj)
                self.assertGreater(entry(data, key, light), 0)


class ParseTest(unittest.TestCase):
    def setUp(self):
        self.spec = spec.load(SPEC)
        self.arcs = characterise.arcs(self.spec)
        self.chosen = [COMPARISON]

    def line(self, *values):
        return "upd_point 0 1 1 " + " ".join(str(value) for value in values)

    def session(self, point=None, leakage=2, done=True):
        point = point if point is not None else self.line(*([1e-10] * len(characterise.POINT_FIELDS)))
        lines = [point, "upd_leakage A=0 -2e-10", "upd_leakage A=1 -1.9e-10"][:1 + leakage]
        if done:
            lines.append("upd_done")
        return "\n".join(lines) + "\n"

    def parse(self, text):
        return characterise.parse(text, self.spec, self.arcs, self.chosen, "session")

    def test_whole_session(self):
        points, selects, leakage = self.parse(self.session())
        self.assertEqual(selects, {})
        self.assertEqual(list(points), [(0, 1, 1)])
        self.assertEqual(sorted(leakage), [(0,), (1,)])

    def test_missing_point(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "no result for arc 0 at transition 0.0966"):
            self.parse(self.session(point="upd_point 0 1 2 " + " ".join(["1e-10"] * 10)))

    def test_garbled_point(self):
        garbled = self.line(*([1e-10] * (len(characterise.POINT_FIELDS) - 1)), "delay_second")
        with self.assertRaisesRegex(characterise.CharacteriseError, "unparsed result line"):
            self.parse(self.session(point=garbled))

    def test_missing_leakage_state(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "1 of 2 leakage states"):
            self.parse(self.session(leakage=1))

    def test_cut_session(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "did not reach its end"):
            self.parse(self.session(done=False))


class SettleTest(unittest.TestCase):
    def setUp(self):
        self.spec = spec.load(SPEC)
        self.corner = corner.load("tt", LIMITS)
        self.arcs = characterise.arcs(self.spec)

    def tables(self, level_first, level_second):
        point = dict(zip(characterise.POINT_FIELDS, (5e-10, 1e-10, 5e-10, 1e-10, -2e-14, -2e-14,
                                                      -1.8e-15, 1.8e-15, level_first, level_second)))
        leakage = {(0,): -2e-10, (1,): -1.9e-10}
        return characterise.tables(self.spec, self.corner, self.arcs, [COMPARISON], {(0, 1, 1): point}, {},
                                   leakage, "tables")

    def test_settled_just_inside(self):
        vdd = self.corner["vdd"]
        self.tables(vdd * (1 - 0.099), vdd * 0.099)

    def test_high_level_just_short(self):
        vdd = self.corner["vdd"]
        with self.assertRaisesRegex(characterise.CharacteriseError, "did not settle"):
            self.tables(vdd * (1 - 0.101), 0.0)

    def test_low_level_just_short(self):
        vdd = self.corner["vdd"]
        with self.assertRaisesRegex(characterise.CharacteriseError, "did not settle"):
            self.tables(vdd, vdd * 0.101)

    def test_capacitance_sense(self):
        # the source delivers charge into A on the rising edge as a negative current
        _, pins, _ = self.tables(self.corner["vdd"], 0.0)
        self.assertAlmostEqual(pins["A"]["rise_capacitance"][0], 1.8e-15 / 1.2 * 1e12)
        self.assertAlmostEqual(pins["A"]["fall_capacitance"][0], 1.8e-15 / 1.2 * 1e12)


class CodeArcsTest(unittest.TestCase):
    def test_one_arc_for_each_code(self):
        found = characterise.arcs(spec.load(PROGRAMMABLE))
        self.assertEqual([arc[4] for arc in found], ["!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"])
        self.assertEqual([arc[3] for arc in found], [{"S1": 0, "S0": 0}, {"S1": 0, "S0": 1},
                                                     {"S1": 1, "S0": 0}, {"S1": 1, "S0": 1}])
        self.assertEqual({arc[:3] for arc in found}, {("A", "X", "positive_unate")})

    def test_other_select_widths(self):
        self.assertEqual([arc[4] for arc in characterise.arcs(spec.load(TWO_TAPS))], ["!S0", "S0"])
        eight = characterise.arcs(spec.load(EIGHT_TAPS))
        self.assertEqual(len(eight), 8)
        self.assertEqual((eight[0][4], eight[5][4]), ("!S2&!S1&!S0", "S2&!S1&S0"))

    def test_chain_has_no_condition(self):
        self.assertEqual(characterise.arcs(spec.load(SPEC)), [("A", "X", "positive_unate", {}, "")])

    def test_verilog_condition(self):
        cell = spec.load(PROGRAMMABLE)
        self.assertEqual(characterise.condition(cell, characterise.code_levels(cell, 2), " && "), "S1 && !S0")
        self.assertEqual(characterise.condition(cell, {"A": 1, "S0": 1, "S1": 0}), "A&!S1&S0")


class CodeDeckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.spec = spec.load(PROGRAMMABLE)
        cls.text, _, _ = characterise.deck(cls.spec, PROGRAMMABLE_NETLIST, corner.load("tt", LIMITS),
                                           points=[COMPARISON])
        cls.lines = cls.text.splitlines()

    def test_saves_only_measured_nodes(self):
        self.assertIn("save i(va) i(vdd) i(vs0) i(vs1) v(A) v(X)", self.lines)

    def test_each_code_sets_its_selects_before_its_points(self):
        for code, (s1, s0) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
            with self.subTest(code=code):
                point = self.lines.index(f"* point {code} 1 1")
                self.assertEqual(self.lines[point - 2:point], [
                    f"alter @vs1[pulse] = [ {1.2 * s1:g} {1.2 * s1:g} 1n 1n 1n 1n 4n ]",
                    f"alter @vs0[pulse] = [ {1.2 * s0:g} {1.2 * s0:g} 1n 1n 1n 1n 4n ]"])

    def test_select_transients_with_a_settled(self):
        for pin in ("S0", "S1"):
            for number in range(4):
                with self.subTest(pin=pin, state=number):
                    start = self.lines.index(f"* select {pin} {number}")
                    block = self.lines[start:self.lines.index("destroy all", start)]
                    held = [line for line in block if line.startswith("alter @va[pulse]")]
                    self.assertEqual(len(held), 1)
                    self.assertRegex(held[0], r"\[ (0 0|1\.2 1\.2) ")
                    self.assertTrue(any(line.startswith(f"alter @v{pin.lower()}[pulse] = [ 0 1.2 ")
                                        for line in block))
        self.assertNotIn("* select S2 0", self.lines)

    def test_leakage_of_every_input_state(self):
        self.assertEqual(len([line for line in self.lines if line.startswith("echo \"upd_leakage ")]), 8)


class CodeParseTest(unittest.TestCase):
    def setUp(self):
        self.spec = spec.load(PROGRAMMABLE)
        self.arcs = characterise.arcs(self.spec)

    def session(self, selects=None, extra=()):
        values = " ".join(["1e-10"] * len(characterise.POINT_FIELDS))
        lines = [f"upd_point {code} 1 1 {values}" for code in range(4)]
        if selects is None:
            selects = [f"upd_select {pin} {number} -7.9e-15 7.9e-15" for pin in ("S1", "S0") for number in range(4)]
        lines += selects
        lines += [f"upd_leakage A={state & 1} S0={state >> 1 & 1} S1={state >> 2} -3e-10" for state in range(8)]
        lines += list(extra) + ["upd_done"]
        return "\n".join(lines) + "\n"

    def parse(self, text):
        return characterise.parse(text, self.spec, self.arcs, [COMPARISON], "session")

    def test_whole_session(self):
        points, selects, leakage = self.parse(self.session())
        self.assertEqual(sorted(points), [(code, 1, 1) for code in range(4)])
        self.assertEqual(sorted(selects), [(pin, number) for pin in ("S0", "S1") for number in range(4)])
        self.assertEqual(len(leakage), 8)

    def test_missing_select_transient(self):
        selects = [f"upd_select {pin} {number} -7.9e-15 7.9e-15" for pin in ("S1", "S0") for number in range(4)]
        with self.assertRaisesRegex(characterise.CharacteriseError, r"7 of 8 select transients .*select S0 3"):
            self.parse(self.session(selects=selects[:-1]))

    def test_unknown_select_transient(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "select S2 0 is missing or unknown"):
            self.parse(self.session(extra=["upd_select S2 0 -7.9e-15 7.9e-15"]))

    def test_garbled_select_line(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "unparsed result line"):
            self.parse(self.session(extra=["upd_select S0 1 -7.9e-15 charge_fall"]))

    def test_missing_code(self):
        text = self.session().replace("upd_point 2 1 1", "upd_point 2 1 2")
        with self.assertRaisesRegex(characterise.CharacteriseError, "no result for arc 2"):
            self.parse(text)


class CodeTablesTest(unittest.TestCase):
    def test_select_capacitance_and_leakage_states(self):
        cell = spec.load(PROGRAMMABLE)
        tt = corner.load("tt", LIMITS)
        arcs = characterise.arcs(cell)
        points = {}
        for code in range(4):
            delay = (5 + code) * 1e-10
            points[(code, 1, 1)] = dict(zip(characterise.POINT_FIELDS, (delay, 1e-10, delay, 1e-10, -2e-14, -2e-14,
                                                                        -3.6e-15, 3.6e-15, 1.2, 0.0)))
        # S0 delivers more charge into its rising edge in the first state than in the last
        selects = {(pin, number): (-(7.2 + number) * 1e-15 if pin == "S0" else -4.8e-15, 4.8e-15)
                   for pin in ("S0", "S1") for number in range(4)}
        leakage = {(state & 1, state >> 1 & 1, state >> 2): -(2 + state) * 1e-10 for state in range(8)}
        result_arcs, pins, states = characterise.tables(cell, tt, arcs, [COMPARISON], points, selects, leakage,
                                                        "tables")
        self.assertEqual([arc["when"] for arc in result_arcs], ["!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"])
        for arc, delay in zip(result_arcs, (0.5, 0.6, 0.7, 0.8)):
            self.assertAlmostEqual(arc["cell_rise"][1][1], delay)
        self.assertAlmostEqual(pins["S0"]["rise_capacitance"][0], 7.2e-15 / 1.2 * 1e12)
        self.assertAlmostEqual(pins["S0"]["rise_capacitance"][3], 10.2e-15 / 1.2 * 1e12)
        self.assertAlmostEqual(pins["S1"]["fall_capacitance"][2], 4.8e-15 / 1.2 * 1e12)
        self.assertEqual(len(pins["A"]["rise_capacitance"]), 4)
        self.assertEqual([state["when"] for state in states][:3], ["!A&!S1&!S0", "!A&!S1&S0", "!A&S1&!S0"])
        self.assertEqual(states[4]["when"], "A&!S1&!S0")
        # !A&!S1&S0 is state 2 of the count above, where S0 is the second bit
        self.assertAlmostEqual(states[1]["value"], 1.2 * 4e-10 * 1e12)


class CodeRunTest(unittest.TestCase):
    def test_codes_at_the_comparison_point(self):
        out = os.path.join(temporary_folder(self), "upd_pdly4_1.json")
        progress = io.StringIO()
        data = characterise.run(PROGRAMMABLE, PROGRAMMABLE_NETLIST, "tt", out, LIMITS, points=[COMPARISON],
                                progress=progress)
        self.assertIn("upd_pdly4_1 at tt: 4 points in", progress.getvalue())
        for key in ("cell_rise", "cell_fall"):
            delays = [arc[key][COMPARISON[0]][COMPARISON[1]] for arc in data["arcs"]]
            with self.subTest(table=key):
                self.assertEqual(delays, sorted(set(delays)))
        for pin in ("S0", "S1"):
            for key in ("rise_capacitance", "fall_capacitance"):
                with self.subTest(pin=pin, key=key):
                    self.assertEqual(len(data["pins"][pin][key]), 4)
                    self.assertGreater(min(data["pins"][pin][key]), 0.001)
                    self.assertLess(max(data["pins"][pin][key]), 0.02)
        self.assertEqual(len(data["leakage"]), 8)


class RunTest(unittest.TestCase):
    def test_missing_netlist(self):
        folder = temporary_folder(self)
        out = os.path.join(folder, "upd_dly4_1.json")
        with self.assertRaisesRegex(characterise.CharacteriseError, "no such extracted netlist"):
            characterise.run(SPEC, os.path.join(folder, "absent.spice"), "tt", out, LIMITS)
        self.assertEqual(os.listdir(folder), [])

    def test_unknown_corner(self):
        with self.assertRaisesRegex(corner.CornerError, "no corner named 'nokit'"):
            corner.load("nokit", LIMITS)

    def test_broken_netlist(self):
        folder = temporary_folder(self)
        netlist = os.path.join(folder, "upd_dly4_1.spice")
        with open(netlist, "w", encoding="utf-8") as handle:
            handle.write(".subckt upd_dly4_1 X A VDD VSS\n.ends upd_dly4_1\n")
        out = os.path.join(folder, "upd_dly4_1.json")
        with self.assertRaises(characterise.CharacteriseError):
            characterise.run(SPEC, netlist, "tt", out, LIMITS, points=[COMPARISON], progress=io.StringIO())
        self.assertFalse(os.path.exists(out))


class KitTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        from upd import kit

        cls.library = liberty.read(os.path.join(kit.root(), KIT_TT))

    def test_index_values_are_the_kit_template(self):
        template = self.library.one("lu_table_template", "TIMING_DELAY_7x7ds1", "kit")
        index_1 = liberty.numbers(",".join(template.complex["index_1"][0]), "kit")
        index_2 = liberty.numbers(",".join(template.complex["index_2"][0]), "kit")
        self.assertEqual(tuple(index_1), stimulus.TRANSITIONS_NS)
        self.assertEqual(tuple(index_2), stimulus.LOADS_PF)

    def test_dlygate4sd3_rise_at_comparison_point(self):
        cell = liberty.cell(self.library, "sg13g2_dlygate4sd3_1", "kit")
        timing = liberty.arc(cell, "X", "A", "kit")
        transition = stimulus.TRANSITIONS_NS[COMPARISON[0]]
        load = stimulus.LOADS_PF[COMPARISON[1]]
        self.assertEqual(liberty.lookup(timing.one("cell_rise"), transition, load, "kit"), 0.463611)


if __name__ == "__main__":
    unittest.main()
