import io
import os
import tempfile
import unittest

from upd import characterise, corner, liberty, spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")
# made by `make unit`, which extracts the cell with signoff extract first
NETLIST = os.path.join(ROOT, "build", "extracted", "upd_dly4_1.spice")
LIMITS = os.path.join(ROOT, "signoff", "upd.limits.toml")
KIT_TT = os.path.join("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
COMPARISON = characterise.COMPARISON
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
        reference = characterised(self, points, characterise.REFERENCE_STEP_PS)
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
        points, leakage = self.parse(self.session())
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
        return characterise.tables(self.spec, self.corner, self.arcs, [COMPARISON], {(0, 1, 1): point},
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
        self.assertEqual(tuple(index_1), characterise.TRANSITIONS_NS)
        self.assertEqual(tuple(index_2), characterise.LOADS_PF)

    def test_dlygate4sd3_rise_at_comparison_point(self):
        cell = liberty.cell(self.library, "sg13g2_dlygate4sd3_1", "kit")
        timing = liberty.arc(cell, "X", "A", "kit")
        transition = characterise.TRANSITIONS_NS[COMPARISON[0]]
        load = characterise.LOADS_PF[COMPARISON[1]]
        self.assertEqual(liberty.lookup(timing.one("cell_rise"), transition, load, "kit"), 0.463611)


if __name__ == "__main__":
    unittest.main()
