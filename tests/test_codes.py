import contextlib
import io
import os
import unittest

from upd.model import liberty
from upd.check import codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "codes")
COMMITTED = [os.path.join(ROOT, "liberty", name) for name in ("upd_tt_1p20V_27C.lib", "upd_ss_1p08V_125C.lib")]


def case(name):
    return os.path.join(CASES, f"{name}.lib")


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = codes.main(list(argv))
    return status, out.getvalue(), err.getvalue()


class CommittedTest(unittest.TestCase):
    def test_committed_liberty(self):
        for path in COMMITTED:
            with self.subTest(path=os.path.basename(path)):
                names, found = codes.check(path, ["upd_pdly4_1"])
                self.assertEqual(names, ["upd_pdly4_1"])
                self.assertEqual(found, [])
        status, out, err = run(*COMMITTED)
        self.assertEqual(status, 0, err)
        self.assertIn("upd_pdly4_1", out)


class CaseTest(unittest.TestCase):
    def test_increasing_codes_in_any_order(self):
        # code 3 is only 0.1 ps above code 2 at one point, and the arcs are not listed in code order
        names, found = codes.check(case("increasing"))
        self.assertEqual((names, found), (["upd_case_1"], []))
        self.assertEqual(run(case("increasing"))[0], 0)

    def test_swapped_codes(self):
        _, found = codes.check(case("swapped"))
        self.assertEqual(len(found), 4)
        self.assertIn("cell upd_case_1: A to X: cell_rise at index (0.1 ns, 0.01 pF): code 2 (S1&!S0) gives 0.7 ns, "
                      "not more than code 1 (!S1&S0) at 0.9 ns", found[0])
        status, _, err = run(case("swapped"))
        self.assertEqual(status, 1)
        self.assertEqual(err.count("error: "), 4)

    def test_equal_entry(self):
        _, found = codes.check(case("equal"))
        self.assertEqual(len(found), 1)
        self.assertIn("cell_fall at index (0.2 ns, 0.01 pF): code 2 (S1&!S0) gives 0.7 ns, not more than code 1 "
                      "(!S1&S0) at 0.7 ns", found[0])

    def test_missing_code(self):
        _, found = codes.check(case("missing"))
        self.assertEqual(len(found), 1)
        self.assertIn("upd_case_1: A to X: no arc of code 3 (S1&S0)", found[0])
        self.assertEqual(run(case("missing"))[0], 1)

    def test_missing_table(self):
        _, found = codes.check(case("untabled"))
        self.assertEqual(found, [f"{case('untabled')}: cell upd_case_1: A to X: code 1 (!S1&S0) has 0 cell_fall "
                                 f"tables where one was expected"])

    def test_when_of_another_pin(self):
        with self.assertRaisesRegex(codes.CodeError, "when '!S1&!A' is not a select code of S1, S0"):
            codes.check(case("foreign"))
        self.assertEqual(run(case("foreign"))[0], 1)

    def test_garbled_file(self):
        with self.assertRaisesRegex(liberty.LibertyError, "ends inside a string"):
            codes.check(case("garbled"))
        status, out, err = run(case("garbled"))
        self.assertEqual(status, 1)
        self.assertTrue(err.startswith("error: "), err)
        self.assertEqual(out, "")

    def test_missing_file(self):
        status, _, err = run(case("absent"))
        self.assertEqual(status, 1)
        self.assertIn("no such Liberty file", err)

    def test_no_programmable_cell(self):
        with self.assertRaisesRegex(codes.CodeError, "no programmable cell"):
            codes.check(case("chain"))

    def test_named_cell_without_selects(self):
        with self.assertRaisesRegex(codes.CodeError, "no select pin S0"):
            codes.check(case("chain"), ["upd_case_1"])

    def test_named_cell_missing(self):
        with self.assertRaisesRegex(liberty.LibertyError, r"0 groups cell \(upd_pdly4_1\)"):
            codes.check(case("increasing"), ["upd_pdly4_1"])

    def test_one_failing_file_fails_the_run(self):
        status, out, _ = run(case("increasing"), case("equal"))
        self.assertEqual(status, 1)
        self.assertIn("increasing.lib", out)


if __name__ == "__main__":
    unittest.main()
