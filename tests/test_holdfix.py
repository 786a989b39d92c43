import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from upd.check import holdfix

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "holdfix")
TT = os.path.join(ROOT, "liberty", "upd_tt_1p20V_27C.lib")
SS = os.path.join(ROOT, "liberty", "upd_ss_1p08V_125C.lib")

# The capture flip-flop's hold time in the kit's typical Liberty falls by about 0.32 ns for each ns of D
# transition near its first table point, and the ss tables of upd_hold1_1 lengthen that transition by about
# 15 ps, which adds about 5 ps of slack beyond the arrival. The operating point (15 ps in, 1.4 fF out) sits
# next to the first table point, which moves the delay difference by under 1 ps.
SLACK_TOLERANCE_NS = 0.010


def case(name):
    return os.path.join(CASES, name)


class CheckTest(unittest.TestCase):
    def assertPasses(self, early, late, count):
        problems, compared = holdfix.check(early, late)
        self.assertEqual(problems, [])
        self.assertEqual(compared, count)

    def assertFailsWith(self, early, late, *patterns):
        problems, _ = holdfix.check(early, late)
        self.assertEqual(len(problems), len(patterns), problems)
        for problem, pattern in zip(problems, patterns):
            self.assertRegex(problem, pattern)

    # passing pairs
    def test_committed_pair(self):
        self.assertPasses(TT, SS, 4 * 7 * 7)

    def test_case_pair(self):
        self.assertPasses(case("early.lib"), case("late.lib"), 4 * 2 * 2)

    def test_just_below(self):
        self.assertPasses(case("early_just_below.lib"), case("late.lib"), 4 * 2 * 2)

    # entries at and past the limit
    def test_equal_entry(self):
        self.assertFailsWith(case("early_equal.lib"), case("late.lib"),
                             r"^upd_hold1_1: cell_fall \(1, 0\) at 0.0966, 0.001: early 0.336 is not below late 0.336$")

    def test_early_above(self):
        self.assertFailsWith(case("early_above.lib"), case("late.lib"),
                             r"^upd_hold1_1: rise_transition \(0, 1\) .*early 0.166 is not below late 0.1657$")

    def test_late_below(self):
        self.assertFailsWith(case("early.lib"), case("late_below.lib"),
                             r"^upd_hold1_1: cell_rise \(1, 1\) .*early 0.259 is not below late 0.258$")

    def test_committed_pair_swapped(self):
        problems, _ = holdfix.check(SS, TT)
        self.assertEqual(len(problems), 4 * 7 * 7)

    # missing and garbled inputs
    def test_missing_early_table(self):
        self.assertFailsWith(case("early_no_rise_transition.lib"), case("late.lib"),
                             r"^upd_hold1_1: rise_transition: missing from .*early_no_rise_transition.lib$")

    def test_missing_late_table(self):
        self.assertFailsWith(case("early.lib"), case("late_no_cell_fall.lib"),
                             r"^upd_hold1_1: cell_fall: missing from .*late_no_cell_fall.lib$")

    def test_empty_table(self):
        self.assertFailsWith(case("early_empty.lib"), case("late.lib"),
                             r"^upd_hold1_1: cell_rise: no entry in .*early_empty.lib$")

    def test_missing_cell(self):
        self.assertFailsWith(case("early.lib"), case("late_no_cell.lib"), r"late_no_cell.lib: no cell upd_hold1_1$")

    def test_garbled_file(self):
        self.assertFailsWith(case("early_garbled.lib"), case("late.lib"), r"early_garbled.lib: line \d+: ")

    def test_garbled_number(self):
        self.assertFailsWith(case("early.lib"), case("late_garbled_number.lib"),
                             r"late_garbled_number.lib: upd_hold1_1: cell_rise values: .* is not a list of numbers")

    def test_missing_file(self):
        self.assertFailsWith(case("nokit.lib"), case("late.lib"), r"nokit.lib: no such Liberty file$")

    def test_index_differs(self):
        self.assertFailsWith(case("early.lib"), case("late_index.lib"),
                             r"^upd_hold1_1: cell_rise: index_1 or index_2 differs between ")

    def test_time_unit_differs(self):
        self.assertFailsWith(case("early.lib"), case("late_ps.lib"), r"^upd_hold1_1: time_unit is 1ns in .* and 1ps in ")


class MainTest(unittest.TestCase):
    def run_main(self, early, late):
        return subprocess.run([sys.executable, "-m", "upd.check.holdfix", "--early", early, "--late", late], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)

    def test_pass(self):
        result = self.run_main(TT, SS)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("upd_hold1_1 PASS, each of 196 early entries", result.stdout)

    def test_fail(self):
        result = self.run_main(case("early_equal.lib"), case("late.lib"))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("error: upd_hold1_1: cell_fall (1, 0)", result.stderr)
        self.assertIn("upd_hold1_1 FAIL, problems: 1", result.stderr)


def hold_report(output):
    """The worst hold slack in ns and the edge at X of upd_hold1_1 on that path, from an OpenSTA report."""
    worst = re.findall(r"(?m)^worst slack min (-?\d+\.\d+)$", output)
    path = re.findall(r"(?m)^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", output)
    edge = re.findall(r"(?m)^\s+\S+\s+\S+\s+\S+\s+\S+ ([v^]) fix/X \(upd_hold1_1\)$", output)
    if len(worst) != 1 or len(path) != 1 or len(edge) != 1:
        raise ValueError(f"no single hold path through upd_hold1_1 in the report:\n{output}")
    if float(worst[0]) != float(path[0]):
        raise ValueError(f"the worst hold slack {worst[0]} is not that of the path through upd_hold1_1 ({path[0]})")
    return float(worst[0]), "fall" if edge[0] == "v" else "rise"


class HoldReportTest(unittest.TestCase):
    REPORT = "\n".join([
        "   0.0014    0.0283    0.1706    0.3165 v fix/X (upd_hold1_1)",
        "                                 0.3577   slack (MET)",
        "worst slack min 0.3577",
    ])

    def test_parsed(self):
        self.assertEqual(hold_report(self.REPORT), (0.3577, "fall"))

    def test_no_worst_slack(self):
        with self.assertRaises(ValueError):
            hold_report(self.REPORT.replace("worst slack min 0.3577", ""))

    def test_other_path_is_worst(self):
        with self.assertRaises(ValueError):
            hold_report(self.REPORT.replace("worst slack min 0.3577", "worst slack min 0.0322"))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            hold_report(self.REPORT.replace("0.3577   slack", "0.35x7   slack"))


class StaHoldTest(unittest.TestCase):
    def run_sta(self, script):
        sta = shutil.which("sta")
        if sta is None:
            self.fail("sta (OpenSTA) is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", case(script)], cwd=folder,
                                    capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertNotRegex(output, r"(?im)^(warning|error)", output)
        try:
            return hold_report(output)
        except ValueError as error:
            self.fail(str(error))

    def test_swapped_libraries(self):
        early_slack, early_edge = self.run_sta("hold_tt_min.tcl")
        swapped_slack, swapped_edge = self.run_sta("hold_ss_min.tcl")
        self.assertEqual(early_edge, swapped_edge)

        # the ss minus tt delay of the cell at the first table point, next to the operating point
        key = f"cell_{early_edge}"
        tt_delay = holdfix.arc_tables(TT)[1][key][2][0][0]
        ss_delay = holdfix.arc_tables(SS)[1][key][2][0][0]
        expected = ss_delay - tt_delay
        self.assertGreater(expected, 2 * SLACK_TOLERANCE_NS)
        self.assertLessEqual(abs(swapped_slack - early_slack - expected), SLACK_TOLERANCE_NS,
                             f"hold slack {early_slack} ns with tt as the early library and {swapped_slack} ns "
                             f"with ss, against a {key} difference of {expected:.4f} ns")


if __name__ == "__main__":
    unittest.main()
