import io
import os
import subprocess
import unittest
from contextlib import redirect_stderr, redirect_stdout

from upd.check import steps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "steps")
# the deck and ngspice output of `signoff sim signoff/upd.toml pdly4 --corner ss`
PDLY4_DECK = os.path.join(CASES, "pdly4.sp")
PDLY4_LOG = os.path.join(CASES, "pdly4_ss.log")
# the same for the order bench while it held upd_dly4_1 and upd_hold1_1
ORDER_DECK = os.path.join(CASES, "order_two_cells.sp")
ORDER_LOG = os.path.join(CASES, "order_ss.log")


def case(name):
    return os.path.join(CASES, name)


def text(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = steps.main(list(argv))
    return status, out.getvalue(), err.getvalue()


def printed(output):
    """{name: value} of the lines 'name = number', as signoff reads them."""
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def names_of(table):
    """Measure names for {edge: [(group, {member: ps})]}, with the values in seconds."""
    names, values = {}, {}
    for edge, ordered in table.items():
        for group, members in ordered:
            for member, delay in members.items():
                name = f"d{group}_{member}_{edge}"
                names[name] = (group, member, edge)
                values[name] = delay * 1e-12
    return names, values


class MarginTest(unittest.TestCase):
    def test_slowest_of_the_earlier_group_in_both_orders(self):
        for before in ({"a": 100.0, "b": 130.0}, {"b": 130.0, "a": 100.0}):
            with self.subTest(before=list(before)):
                margin, early, late = steps.least_margin([(2, before), (4, {"c": 200.0})])
                self.assertAlmostEqual(margin, 70.0)
                self.assertEqual(early, (2, "b"))
                self.assertEqual(late, (4, "c"))

    def test_fastest_of_the_later_group_in_both_orders(self):
        for after in ({"c": 200.0, "d": 170.0}, {"d": 170.0, "c": 200.0}):
            with self.subTest(after=list(after)):
                margin, _, late = steps.least_margin([(2, {"a": 100.0}), (4, after)])
                self.assertAlmostEqual(margin, 70.0)
                self.assertEqual(late, (4, "d"))

    def test_least_pair_in_both_orders(self):
        first = [(2, {"a": 100.0}), (4, {"b": 110.0}), (8, {"c": 300.0})]
        second = [(2, {"a": 100.0}), (4, {"b": 290.0}), (8, {"c": 300.0})]
        self.assertAlmostEqual(steps.least_margin(first)[0], 10.0)
        self.assertEqual(steps.least_margin(first)[1], (2, "a"))
        self.assertAlmostEqual(steps.least_margin(second)[0], 10.0)
        self.assertEqual(steps.least_margin(second)[1], (4, "b"))

    def test_misordered_groups_give_a_negative_margin(self):
        margin, early, late = steps.least_margin([(4, {"a": 500.0}), (5, {"b": 450.0})])
        self.assertAlmostEqual(margin, -50.0)
        self.assertEqual((early, late), ((4, "a"), (5, "b")))

    def test_one_group_has_no_margin(self):
        with self.assertRaises(steps.StepsError):
            steps.least_margin([(4, {"a": 500.0, "b": 250.0})])
        with self.assertRaises(steps.StepsError):
            steps.least_margin([])

    def test_input_leads_one_group(self):
        names, values = names_of({"rise": [(4, {"a": 590.0, "b": 259.0})],
                                  "fall": [(4, {"a": 561.0, "b": 267.0})]})
        with self.assertRaises(steps.StepsError):
            steps.figures(names, values, False, "case")
        result = steps.figures(names, values, True, "case")
        self.assertAlmostEqual(result["rise"][0], 259.0)
        self.assertEqual(result["rise"][1], (-1, steps.INPUT))
        self.assertAlmostEqual(result["fall"][0], 267.0)

    def test_least_edge_in_both_orders(self):
        for rise, fall in ((30.0, 20.0), (20.0, 30.0)):
            with self.subTest(rise=rise, fall=fall):
                names, values = names_of({"rise": [(0, {"p": 100.0}), (1, {"p": 100.0 + rise})],
                                          "fall": [(0, {"p": 100.0}), (1, {"p": 100.0 + fall})]})
                figures = printed(steps.report(steps.figures(names, values, False, "case"), "step"))
                self.assertAlmostEqual(figures["step_ps"], 20.0, places=6)
                self.assertAlmostEqual(figures["step_rise_ps"], rise, places=6)
                self.assertAlmostEqual(figures["step_fall_ps"], fall, places=6)

    def test_just_below_the_row_limit_is_not_rounded_up(self):
        # the row's bound is 1 ps, so a margin of 0.9995 ps must not print as 1.000
        names, values = names_of({"rise": [(0, {"p": 500.0}), (1, {"p": 500.9995})],
                                  "fall": [(0, {"p": 500.0}), (1, {"p": 502.0})]})
        figures = printed(steps.report(steps.figures(names, values, False, "case"), "step"))
        self.assertLess(figures["step_ps"], 1.0)
        names, values = names_of({"rise": [(0, {"p": 500.0}), (1, {"p": 501.0005})],
                                  "fall": [(0, {"p": 500.0}), (1, {"p": 502.0})]})
        figures = printed(steps.report(steps.figures(names, values, False, "case"), "step"))
        self.assertGreater(figures["step_ps"], 1.0)

    def test_member_with_one_edge_fails(self):
        names, values = names_of({"rise": [(0, {"p": 100.0}), (1, {"p": 200.0})],
                                  "fall": [(0, {"p": 100.0})]})
        with self.assertRaises(steps.StepsError):
            steps.figures(names, values, False, "case")


class DeckTest(unittest.TestCase):
    def test_measures_of_the_pdly4_bench(self):
        names = steps.measures(text(PDLY4_DECK), PDLY4_DECK)
        self.assertEqual(len(names), 8)
        self.assertEqual(names["d3_upd_pdly4_1_fall"], (3, "upd_pdly4_1", "fall"))

    def test_bad_decks_fail(self):
        for name in ("bad_name.sp", "no_measures.sp", "defined_twice.sp"):
            with self.subTest(deck=name):
                with self.assertRaises(steps.StepsError):
                    steps.measures(text(case(name)), name)


class CommandTest(unittest.TestCase):
    def test_pdly4_by_hand(self):
        # ss delays of codes 0 to 3 in ps: rise 844.2015, 1175.551, 1544.217, 1766.929 gives steps of
        # 331.3495, 368.666 and 222.712; fall 767.9356, 1081.375, 1439.623, 1670.616 gives 313.4394,
        # 358.248 and 230.993
        status, out, err = run(PDLY4_DECK, "--log", PDLY4_LOG)
        self.assertEqual(status, 0, err)
        figures = printed(out)
        self.assertAlmostEqual(figures["step_rise_ps"], 222.712, places=3)
        self.assertAlmostEqual(figures["step_fall_ps"], 230.993, places=3)
        self.assertAlmostEqual(figures["step_ps"], 222.712, places=3)

    def test_swapped_codes_give_a_negative_step(self):
        # codes 1 and 2 exchanged, as a select swap measures them: 1175.551 - 1544.217 ps on the rise
        status, out, err = run(PDLY4_DECK, "--log", case("pdly4_ss_swapped.log"))
        self.assertEqual(status, 0, err)
        self.assertAlmostEqual(printed(out)["step_ps"], -368.666, places=3)

    def test_order_from_the_input(self):
        # one group of 4 stages: the figure is the fastest delay, upd_hold1_1's rise of 411.1338 ps
        status, out, err = run(ORDER_DECK, "--log", ORDER_LOG, "--from-input")
        self.assertEqual(status, 0, err)
        figures = printed(out)
        self.assertAlmostEqual(figures["step_ps"], 411.1338, places=3)
        self.assertAlmostEqual(figures["step_fall_ps"], 424.76, places=3)
        self.assertIn("upd_hold1_1", out)

    def test_order_without_the_input_fails(self):
        status, out, _ = run(ORDER_DECK, "--log", ORDER_LOG)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")

    def test_bad_output_fails(self):
        for name in ("pdly4_ss_failed.log", "pdly4_ss_failed_value.log", "pdly4_ss_garbled.log",
                     "pdly4_ss_missing.log", "pdly4_ss_twice.log", "no_such.log"):
            with self.subTest(log=name):
                status, out, err = run(PDLY4_DECK, "--log", case(name))
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertIn("upd.check.steps:", err)

    def test_bad_deck_fails(self):
        for name in ("one_edge.sp", "bad_name.sp", "no_such.sp"):
            with self.subTest(deck=name):
                status, out, _ = run(case(name), "--log", PDLY4_LOG)
                self.assertEqual(status, 1)
                self.assertEqual(out, "")

    def test_log_from_the_signoff_folder(self):
        folder = os.environ.pop("SIGNOFF_DIR", None)
        try:
            status, out, _ = run(PDLY4_DECK)
            self.assertEqual(status, 1)
            self.assertEqual(out, "")
            os.environ["SIGNOFF_DIR"] = CASES
            status, out, _ = run(PDLY4_DECK)
            self.assertEqual(status, 1, "run.log is not among the cases, so nothing must be read")
        finally:
            os.environ.pop("SIGNOFF_DIR", None)
            if folder is not None:
                os.environ["SIGNOFF_DIR"] = folder

    def test_plain_python3_without_site_packages(self):
        # signoff runs the post with the python3 on PATH; -S leaves out every installed package
        done = subprocess.run(["python3", "-S", "-m", "upd.check.steps", PDLY4_DECK, "--log", PDLY4_LOG],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(printed(done.stdout)["step_ps"], 222.712, places=3)
        done = subprocess.run(["python3", "-S", "-m", "upd.check.steps", PDLY4_DECK, "--log",
                               case("pdly4_ss_failed.log")], cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
