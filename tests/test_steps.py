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
# the pdly4 bench with its output transitions, and its ngspice output at ss on the upd_pdly4_1 of the even steps,
# from `signoff sim signoff/upd.toml pdly4 --corner ss`
SLEW_DECK = os.path.join(CASES, "pdly4_slew.sp")
SLEW_LOG = os.path.join(CASES, "pdly4_slew_ss.log")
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


def steps_of(rise, fall):
    """Measure names and values of one member whose delays rise by the given steps from 100 ps, in group order."""
    table = {}
    for edge, found in (("rise", rise), ("fall", fall)):
        delays = [100.0]
        for step in found:
            delays.append(delays[-1] + step)
        table[edge] = [(group, {"p": delay}) for group, delay in enumerate(delays)]
    return names_of(table)


class RatioTest(unittest.TestCase):
    def test_just_below_and_just_above_the_row_limit(self):
        for least, expected in ((79.9, 0.799), (80.1, 0.801)):
            with self.subTest(least=least):
                names, values = steps_of([100.0, least], [100.0, 100.0])
                ratio, _, _ = steps.step_ratio(names, values, "case")
                self.assertAlmostEqual(ratio, expected, places=9)

    def test_least_and_greatest_steps_in_both_orders(self):
        for rise in ([90.0, 120.0, 100.0], [120.0, 100.0, 90.0]):
            with self.subTest(rise=rise):
                names, values = steps_of(rise, [100.0, 100.0, 100.0])
                ratio, least, greatest = steps.step_ratio(names, values, "case")
                self.assertAlmostEqual(ratio, 0.75, places=9)
                self.assertAlmostEqual(least[0], 90.0, places=9)
                self.assertAlmostEqual(greatest[0], 120.0, places=9)

    def test_least_and_greatest_on_either_edge(self):
        for rise, fall in (([90.0, 100.0], [100.0, 120.0]), ([100.0, 120.0], [90.0, 100.0])):
            with self.subTest(rise=rise, fall=fall):
                names, values = steps_of(rise, fall)
                ratio, least, greatest = steps.step_ratio(names, values, "case")
                self.assertAlmostEqual(ratio, 0.75, places=9)
                self.assertEqual(least[1], "rise" if rise[0] == 90.0 else "fall")
                self.assertEqual(greatest[1], "fall" if rise[0] == 90.0 else "rise")

    def test_negative_step_gives_a_negative_ratio(self):
        names, values = steps_of([100.0, -50.0], [100.0, 100.0])
        ratio, _, _ = steps.step_ratio(names, values, "case")
        self.assertAlmostEqual(ratio, -0.5, places=9)

    def test_no_step_above_zero_fails(self):
        names, values = steps_of([0.0, -10.0], [-5.0, 0.0])
        with self.assertRaises(steps.StepsError):
            steps.step_ratio(names, values, "case")

    def test_one_group_fails(self):
        names, values = steps_of([], [])
        with self.assertRaises(steps.StepsError):
            steps.step_ratio(names, values, "case")


class TransitionTest(unittest.TestCase):
    def test_greatest_in_both_orders(self):
        for order in ((110.0, 150.0, 120.0), (150.0, 120.0, 110.0)):
            with self.subTest(order=order):
                names = {f"s{code}_p_rise": (code, "p", "rise") for code in range(3)}
                values = {f"s{code}_p_rise": order[code] * 1e-12 for code in range(3)}
                transition, place = steps.greatest_transition(names, values, "case")
                self.assertAlmostEqual(transition, 150.0, places=6)
                self.assertEqual(place, (order.index(150.0), "p", "rise"))

    def test_no_transition_or_none_above_zero_fails(self):
        with self.assertRaises(steps.StepsError):
            steps.greatest_transition({}, {}, "case")
        with self.assertRaises(steps.StepsError):
            steps.greatest_transition({"s0_p_rise": (0, "p", "rise")}, {"s0_p_rise": -1e-12}, "case")

    def test_reference_of_each_corner(self):
        self.assertEqual(steps.reference_transition("tt"), 112.279)
        self.assertEqual(steps.reference_transition("ss"), 173.716)
        for corner in ("", None, "ff", "nokit"):
            with self.subTest(corner=corner):
                with self.assertRaises(steps.StepsError):
                    steps.reference_transition(corner)

    def test_reference_is_the_kits_liberty_entry(self):
        # a second reading of the kit's own files, so that a figure copied wrong or taken from another arc fails
        from upd import stimulus
        from upd.model import liberty
        folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
        transition, load = stimulus.comparison_point()
        files = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
        self.assertEqual(set(files), set(steps.REFERENCE_TRANSITION_PS))
        for corner, name in files.items():
            with self.subTest(corner=corner):
                path = os.path.join(folder, name)
                cell = liberty.cell(liberty.read(path), steps.REFERENCE_CELL, path)
                arc = liberty.arc(cell, "X", "A0", path)
                entry = liberty.lookup(arc.one("rise_transition", where=path), transition, load, path)
                self.assertAlmostEqual(steps.REFERENCE_TRANSITION_PS[corner], entry * 1000, places=3)

    def test_bench_transition_against_the_characterised_one(self):
        # a second simulation: code 0's rising transition at the comparison point in the committed ss Liberty,
        # characterised on its own transients, against the bench's s0 rise of 165.1338 ps; a swapped edge
        # (142.0 ps falling) or a factor of 2 lies well outside 3%
        from upd import stimulus
        from upd.model import liberty
        path = os.path.join(ROOT, "liberty", "upd_ss_1p08V_125C.lib")
        cell = liberty.cell(liberty.read(path), "upd_pdly4_1", path)
        arc = liberty.arc(cell, "X", "A", path, "!S1&!S0")
        transition, load = stimulus.comparison_point()
        entry = liberty.lookup(arc.one("rise_transition", where=path), transition, load, path) * 1000
        self.assertLess(abs(entry - 165.1338) / entry, 0.03, f"{entry:.1f} ps in the Liberty")


class DeckTest(unittest.TestCase):
    def test_measures_of_the_pdly4_bench(self):
        names = steps.measures(text(PDLY4_DECK), PDLY4_DECK)
        self.assertEqual(len(names), 8)
        self.assertEqual(names["d3_upd_pdly4_1_fall"], (3, "upd_pdly4_1", "fall"))

    def test_transitions_of_the_pdly4_bench(self):
        delays = steps.measures(text(SLEW_DECK), SLEW_DECK)
        transitions = steps.measures(text(SLEW_DECK), SLEW_DECK, steps.TRANSITION)
        self.assertEqual(len(delays), 8)
        self.assertEqual(len(transitions), 8)
        self.assertEqual(transitions["s2_upd_pdly4_1_rise"], (2, "upd_pdly4_1", "rise"))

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

    def test_pdly4_ratios_by_hand(self):
        # ss delays of codes 0 to 3 in ps: rise 1000.120, 1531.902, 2143.831, 2686.120 gives steps of 531.782,
        # 611.929 and 542.289; fall 931.0074, 1439.467, 2028.759, 2544.884 gives 508.4596, 589.292 and 516.125.
        # The least step over the greatest is 508.4596 / 611.929 = 0.830913. The greatest transition is code 2's
        # rise, 165.4109 ps, and 165.4109 / 173.716 = 0.952192.
        status, out, err = run(SLEW_DECK, "--log", SLEW_LOG, "--ratio", "--slew-ratio", "--corner", "ss")
        self.assertEqual(status, 0, err)
        figures = printed(out)
        self.assertAlmostEqual(figures["step_ps"], 508.4596, places=3)
        self.assertAlmostEqual(figures["step_ratio"], 0.830913, places=5)
        self.assertAlmostEqual(figures["slew_ps"], 165.4109, places=3)
        self.assertAlmostEqual(figures["slew_ratio"], 0.952192, places=5)

    def test_corner_from_signoff(self):
        saved = os.environ.pop("SIGNOFF_CORNER", None)
        try:
            status, out, _ = run(SLEW_DECK, "--log", SLEW_LOG, "--slew-ratio")
            self.assertEqual(status, 1)
            self.assertEqual(out, "")
            os.environ["SIGNOFF_CORNER"] = "tt"
            status, out, err = run(SLEW_DECK, "--log", SLEW_LOG, "--slew-ratio")
            self.assertEqual(status, 0, err)
            self.assertAlmostEqual(printed(out)["slew_ratio"], 165.4109 / 112.279, places=5)
        finally:
            os.environ.pop("SIGNOFF_CORNER", None)
            if saved is not None:
                os.environ["SIGNOFF_CORNER"] = saved

    def test_transitions_need_their_option(self):
        status, out, err = run(SLEW_DECK, "--log", SLEW_LOG, "--corner", "ss")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("--slew-ratio", err)
        status, out, _ = run(PDLY4_DECK, "--log", PDLY4_LOG, "--slew-ratio", "--corner", "ss")
        self.assertEqual(status, 1, "a deck without transitions has no slew ratio")
        self.assertEqual(out, "")

    def test_bad_transition_output_fails(self):
        for name in ("pdly4_slew_ss_failed.log", "pdly4_slew_ss_garbled.log", "pdly4_slew_ss_missing.log"):
            with self.subTest(log=name):
                status, out, err = run(SLEW_DECK, "--log", case(name), "--ratio", "--slew-ratio", "--corner", "ss")
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertIn("upd.check.steps:", err)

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
        done = subprocess.run(["python3", "-S", "-m", "upd.check.steps", SLEW_DECK, "--log", SLEW_LOG, "--ratio",
                               "--slew-ratio", "--corner", "ss"], cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(printed(done.stdout)["slew_ratio"], 0.952192, places=5)


if __name__ == "__main__":
    unittest.main()
