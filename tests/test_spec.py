import os
import subprocess
import sys
import tempfile
import unittest

from upd import spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "spec")
TEMPLATE = os.path.join(ROOT, "specs", "template.yaml")

FINGER_RULE = ("under 0.3 um", "not a multiple of 10 nm")


def case(name):
    return os.path.join(CASES, name + ".yaml")


def writers(path, folder):
    return {
        "schematic": ["-m", "upd.draw.schematic", path, "--out", os.path.join(folder, "x.sch")],
        "layout": ["-m", "upd.draw.layout", path, "--template", TEMPLATE, "--out", os.path.join(folder, "x.py")],
    }


class SpecTest(unittest.TestCase):
    def folder(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        return folder.name

    def run_writers(self, path):
        for name in ("schematic", "layout"):
            folder = self.folder()
            result = subprocess.run([sys.executable, *writers(path, folder)[name]], cwd=ROOT,
                                    capture_output=True, text=True, timeout=60)
            yield name, result, sorted(os.listdir(folder))

    def assertRejected(self, name, key, *words):
        path = case(name)
        head = f"{path}: {key}: " if key else f"{path}: "
        with self.assertRaises(spec.SpecError) as caught:
            spec.load(path)
        message = str(caught.exception)
        self.assertTrue(message.startswith(head), message)
        for word in words:
            self.assertIn(word, message)

        for writer, result, left in self.run_writers(path):
            with self.subTest(writer=writer):
                self.assertNotEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertNotIn("Traceback", result.stderr)
                self.assertIn(head, result.stderr)
                for word in words:
                    self.assertIn(word, result.stderr)
                self.assertEqual(left, [])

    # least length and width
    def test_length_below_least(self):
        self.assertRejected("spec_l125_1", "stages[0].l", "0.125 um", "0.13 um")

    def test_length_at_least(self):
        path = case("spec_l130_1")
        loaded = spec.load(path)
        self.assertEqual(loaded["stages"][0]["l"], 0.13)
        outputs = {"schematic": ["x.sch"], "layout": ["x.py"]}
        for writer, result, left in self.run_writers(path):
            with self.subTest(writer=writer):
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertEqual(left, outputs[writer])

    def test_nmos_width_below_least(self):
        self.assertRejected("spec_wn145_1", "stages[0].wn", "0.145 um", "0.15 um")

    def test_pmos_width_below_least(self):
        self.assertRejected("spec_wp145_1", "stages[0].wp", "0.145 um", "0.15 um")

    # uncontacted fingers
    def test_finger_of_225_nm(self):
        self.assertRejected("spec_finger225_1", "stages[0].wp", "0.225 um", *FINGER_RULE)

    def test_finger_of_295_nm(self):
        self.assertRejected("spec_finger295_1", "stages[0].wp", "0.295 um", *FINGER_RULE)

    def test_length_off_grid(self):
        self.assertRejected("spec_offgrid_1", "stages[0].l", "0.132 um", "5 nm grid")

    # malformed files
    def test_unknown_key(self):
        self.assertRejected("spec_unknown_1", "stages[0].width", "unknown key")

    def test_missing_field(self):
        self.assertRejected("spec_missing_1", "stages[0].wp", "missing field")

    def test_garbled_yaml(self):
        self.assertRejected("spec_garbled_1", "line 9", "garbled YAML")

    def test_missing_file(self):
        self.assertFalse(os.path.exists(case("spec_absent_1")))
        self.assertRejected("spec_absent_1", None, "no such spec file")

    # programmable cells
    def test_programmable_at_least(self):
        path = case("spec_ptap2_1")
        loaded = spec.load(path)
        self.assertEqual(loaded["inputs"], ["A", "S0"])
        self.assertEqual(loaded["ports"], ["X", "A", "S0", "VDD", "VSS"])
        self.assertEqual(loaded["directions"], {"X": "O", "A": "I", "S0": "I", "VDD": "B", "VSS": "B"})
        self.assertEqual(loaded["function"], "A")
        self.assertEqual(len(loaded["element"]), 2)
        self.assertEqual(loaded["transmission_gate"]["wn"], 0.30)
        folder = self.folder()
        result = subprocess.run([sys.executable, *writers(path, folder)["schematic"]], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(sorted(os.listdir(folder)), ["x.sch"])

    def test_programmable_layout(self):
        folder = self.folder()
        result = subprocess.run([sys.executable, *writers(case("spec_ptap2_1"), folder)["layout"]], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(sorted(os.listdir(folder)), ["x.py"])

    def test_taps_not_power_of_select(self):
        self.assertRejected("spec_ptaps3_1", "taps", "3 taps", "select width of 2", "2 ** select = 4")

    def test_select_width_of_zero(self):
        self.assertRejected("spec_pselect0_1", "select", "select width of 0", "least select width of 1")

    def test_transmission_gate_width_below_least(self):
        self.assertRejected("spec_ptgwn145_1", "transmission_gate.wn", "0.145 um", "0.15 um")

    def test_programmable_unknown_key(self):
        self.assertRejected("spec_punknown_1", "select_buffer", "unknown key")

    def test_programmable_missing_field(self):
        self.assertRejected("spec_pmissing_1", "transmission_gate", "missing field")

    # domino cells
    def test_domino_loads(self):
        loaded = spec.load(case("spec_dom2_1"))
        self.assertEqual(loaded["output"], "X")
        self.assertEqual(loaded["function"], "CLK&(A|B)")
        self.assertEqual(loaded["inputs"], ["CLK", "A", "B"])
        self.assertEqual(loaded["ports"], ["X", "CLK", "A", "B", "VDD", "VSS"])
        self.assertEqual(loaded["directions"],
                         {"X": "O", "CLK": "I", "A": "I", "B": "I", "VDD": "B", "VSS": "B"})
        self.assertEqual(loaded["probes"], ["DYN", "NFOOT", "GMN2", "FOOT"])
        self.assertEqual(loaded["mn1"]["fingers"], 2)
        self.assertEqual(loaded["mn3"]["fingers"], 1)
        self.assertEqual(len(loaded["delay"]), 4)

    def test_keeper_at_least(self):
        keeper = spec.load(case("spec_dom2_1"))["keeper"]
        self.assertEqual(keeper["w"], 0.15)
        self.assertEqual(keeper["fingers"], 1)

    def test_keeper_below_least(self):
        self.assertRejected("spec_dkeeper100_1", "keeper.ratio", "ratio of 0.1", "l 0.13 um", "0.05 um wide",
                            "least width of 0.15 um")

    def test_one_input(self):
        self.assertRejected("spec_dinputs1_1", "inputs", "1 is below", "least input count of 2")

    def test_nine_inputs(self):
        self.assertRejected("spec_dinputs9_1", "inputs", "9 is above", "greatest input count of 8")

    def test_odd_delay_stage_count(self):
        self.assertRejected("spec_ddelay3_1", "delay", "3 stages", "even delay stage count of at least 2")

    def test_domino_unknown_key(self):
        self.assertRejected("spec_dunknown_1", "keeper.w", "unknown key", "allowed: ratio, l")

    def test_domino_missing_field(self):
        self.assertRejected("spec_dmissing_1", "mn3", "missing field")


if __name__ == "__main__":
    unittest.main()
