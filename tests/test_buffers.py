import contextlib
import io
import os
import tempfile
import unittest

from upd.model import liberty
from upd.check import buffers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "buffers")
COMMITTED = os.path.join(CASES, "delay_line.txt")
KIT = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2", "lib",
                   "sg13g2_stdcell_typ_1p20V_25C.lib")
UNPRINTED = os.path.join(CASES, "unprinted.lib")
KIT_SLOW = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2", "lib",
                        "sg13g2_stdcell_slow_1p08V_125C.lib")
PROJECT_TT = os.path.join(ROOT, "liberty", "upd_tt_1p20V_27C.lib")
PROJECT_SS = os.path.join(ROOT, "liberty", "upd_ss_1p08V_125C.lib")
LIBRARIES = [KIT, PROJECT_TT, KIT_SLOW, PROJECT_SS]


def case(name):
    return os.path.join(CASES, f"{name}.txt")


def run(report, liberty=KIT):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = buffers.main([report, "--liberty", liberty, "--buffer", "sg13g2_buf_1"])
    return status, out.getvalue(), err.getvalue()


class CommittedTest(unittest.TestCase):
    def test_committed_report(self):
        report = buffers.read(COMMITTED)
        self.assertEqual(report.hold, "sg13g2_dlygate4sd3_1")
        self.assertEqual(len(report.usable), 9)
        self.assertIn(("upd_hold1_1", "DLYHOLD4"), report.usable)
        self.assertEqual([cell for cell, _ in report.filtered],
                         ["sg13g2_buf_16", "sg13g2_buf_8", "sg13g2_buf_4", "sg13g2_buf_2", "sg13g2_buf_1"])
        self.assertEqual(buffers.check(report, "BU"), [])
        status, out, err = run(COMMITTED)
        self.assertEqual(status, 0, err)
        self.assertIn("hold buffer: sg13g2_dlygate4sd3_1", out)


class ReportTest(unittest.TestCase):
    def test_delay_cell_in_filtered_list(self):
        failures = buffers.check(buffers.read(case("delay_filtered")), "BU")
        self.assertEqual(len(failures), 1)
        self.assertIn("upd_dly4_1 has the footprint DLY4, not BU", failures[0])
        status, out, err = run(case("delay_filtered"))
        self.assertEqual(status, 1)
        self.assertIn("upd_dly4_1", out)
        self.assertEqual(err.count("error: "), 1)

    def test_no_filtered_section(self):
        with self.assertRaisesRegex(buffers.BufferError, "unfiltered.txt: no Filtered Buffer Report section"):
            buffers.read(case("unfiltered"))
        self.assertEqual(run(case("unfiltered"))[0], 1)

    def test_garbled_row(self):
        with self.assertRaisesRegex(buffers.BufferError, "garbled.txt: line 42: 6 fields where a buffer row has 7"):
            buffers.read(case("garbled"))

    def test_garbled_text_in_memory(self):
        with open(COMMITTED, encoding="utf-8") as handle:
            text = handle.read()
        row = "sg13g2_buf_2                               3139.6 7.9e-12 8.8e-10 3780 BU      -\n"
        first = text.index("sg13g2_buf_16", text.index("Filtered Buffer Report:"))
        last = text.index("\n\nHold Buffer Report:")
        edits = {"'fast' is not a number": text.replace(row, row.replace("8.8e-10", "fast")),
                 "5 fields where a buffer row has 7": text.replace(row, row + "stray words in the table\n"),
                 "Filtered Buffer Report table has no rows": text[:first] + text[last + 1:]}
        for message, edited in edits.items():
            with self.subTest(message=message):
                with self.assertRaisesRegex(buffers.BufferError, message):
                    buffers.parse(edited, "edited")

    def test_no_hold_line(self):
        with self.assertRaisesRegex(buffers.BufferError, "no line names the buffer chosen for hold fixing"):
            buffers.read(case("unheld"))

    def test_empty_report(self):
        with self.assertRaisesRegex(buffers.BufferError, "the report is empty"):
            buffers.read(case("empty"))
        self.assertEqual(run(case("empty"))[0], 1)

    def test_missing_report(self):
        status, out, err = run(case("absent"))
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("no such buffer report", err)


class FootprintTest(unittest.TestCase):
    def test_kit_buffer(self):
        self.assertEqual(buffers.footprint(KIT, "sg13g2_buf_1"), "BU")

    def test_cell_without_footprint(self):
        with self.assertRaisesRegex(buffers.BufferError, "cell upd_case_1 has no cell_footprint"):
            buffers.footprint(UNPRINTED, "upd_case_1")

    def test_cell_not_in_file(self):
        with self.assertRaisesRegex(buffers.BufferError, "0 cells named sg13g2_buf_1"):
            buffers.footprint(UNPRINTED, "sg13g2_buf_1")
        self.assertEqual(run(COMMITTED, UNPRINTED)[0], 1)

    def test_missing_liberty(self):
        with self.assertRaisesRegex(buffers.BufferError, "no such Liberty file"):
            buffers.footprint(os.path.join(CASES, "absent.lib"), "sg13g2_buf_1")


def libraries(paths=LIBRARIES):
    return [(path, liberty.read(path)) for path in paths]


class MeasureTest(unittest.TestCase):
    def test_hand_calculation(self):
        # the rows at 96.6 ps input transition, loads 0.001 and 0.0234 pF, interpolated at the cell's own input
        # capacitance; the typical corner is the faster for both cells, and its lesser edge sets the measure:
        # sg13g2_dlygate4sd3_1 rise 0.385669 + (1.50175 - 1) / 22.4 * (0.463611 - 0.385669) = 0.387415 ns over
        # 16.3296 um2 is 23.725 ps/um2; upd_hold1_1 fall 0.352398 + (1.40876 - 1) / 22.4 * (0.434369 - 0.352398)
        # = 0.353894 ns over 14.5152 um2 is 24.381 ps/um2
        found = libraries()
        self.assertAlmostEqual(liberty.hold_measure(found, "sg13g2_dlygate4sd3_1"), 23.725, delta=0.002)
        self.assertAlmostEqual(liberty.hold_measure(found, "upd_hold1_1"), 24.381, delta=0.002)

    def test_least_corner_in_both_orders(self):
        with open(PROJECT_SS, encoding="utf-8") as handle:
            text = handle.read()
        with tempfile.TemporaryDirectory() as folder:
            # an ss library whose upd_hold1_1 is faster than the tt one
            fast = os.path.join(folder, "upd_ss_fast.lib")
            with open(fast, "w", encoding="utf-8") as handle:
                handle.write(buffers.scaled(text, "upd_hold1_1", 0.5))
            tt_only = liberty.hold_measure(libraries([PROJECT_TT]), "upd_hold1_1")
            ss_only = liberty.hold_measure(libraries([fast]), "upd_hold1_1")
            self.assertLess(ss_only, tt_only)
            for order in ([PROJECT_TT, fast], [fast, PROJECT_TT]):
                with self.subTest(first=os.path.basename(order[0])):
                    self.assertAlmostEqual(liberty.hold_measure(libraries(order), "upd_hold1_1"), ss_only)

    def test_scaled_touches_only_the_cell(self):
        with open(PROJECT_TT, encoding="utf-8") as handle:
            text = handle.read()
        changed = buffers.scaled(text, "upd_hold1_1", 0.9)
        before, after = text.splitlines(), changed.splitlines()
        self.assertEqual(len(before), len(after))
        differing = [number for number, (old, new) in enumerate(zip(before, after)) if old != new]
        self.assertEqual(len(differing), 14)
        start = text[:text.index("cell (upd_hold1_1)")].count("\n")
        end = text[:text.index("cell (upd_pdly4_1)")].count("\n")
        self.assertTrue(all(start < number < end for number in differing))

    def test_missing_cell_and_table(self):
        with self.assertRaisesRegex(liberty.LibertyError, "no library holds upd_none_1"):
            liberty.hold_measure(libraries([PROJECT_TT]), "upd_none_1")
        with self.assertRaisesRegex(buffers.BufferError, "no cell upd_none_1 to scale"):
            buffers.scaled("library (x) {\n}\n", "upd_none_1", 0.9)
        with self.assertRaisesRegex(buffers.BufferError, "has no cell_rise or cell_fall table"):
            buffers.scaled("library (x) {\n  cell (upd_none_1) {\n  }\n}\n", "upd_none_1", 0.9)


class HoldTest(unittest.TestCase):
    def report(self, folder, hold):
        with open(COMMITTED, encoding="utf-8") as handle:
            text = handle.read()
        path = os.path.join(folder, "report.txt")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text.replace("sg13g2_dlygate4sd3_1 is the buffer chosen", f"{hold} is the buffer chosen"))
        return path

    def run_hold(self, report, measure=()):
        out, err = io.StringIO(), io.StringIO()
        argv = [report, "--liberty", KIT, "--hold", "upd_hold1_1"]
        if measure:
            argv += ["--measure", *measure]
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = buffers.main(argv)
        return status, out.getvalue(), err.getvalue()

    def test_hold_buffer_must_be_the_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, err = self.run_hold(self.report(folder, "upd_hold1_1"), LIBRARIES)
            self.assertEqual(status, 0, err)
            self.assertIn("measure upd_hold1_1 = 24.381 ps/um2", out)
            self.assertIn("measure sg13g2_dlygate4sd3_1 = 23.725 ps/um2", out)
            status, _, err = self.run_hold(self.report(folder, "sg13g2_dlygate4sd3_1"))
            self.assertEqual(status, 1)
            self.assertIn("hold repair takes sg13g2_dlygate4sd3_1, not upd_hold1_1", err)

    def test_fixture_falls_just_below(self):
        with tempfile.TemporaryDirectory() as folder:
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                status = buffers.main(["fixture", "--cell", "upd_hold1_1", "--against", "sg13g2_dlygate4sd3_1",
                                       "--share", "0.95", "--libraries", *LIBRARIES, "--out", folder])
            self.assertEqual(status, 0, err.getvalue())
            self.assertEqual(sorted(os.listdir(folder)), sorted(os.path.basename(path) for path in LIBRARIES[1::2]))
            scaled = libraries([KIT, os.path.join(folder, os.path.basename(PROJECT_TT)), KIT_SLOW,
                                os.path.join(folder, os.path.basename(PROJECT_SS))])
            theirs = liberty.hold_measure(scaled, "sg13g2_dlygate4sd3_1")
            mine = liberty.hold_measure(scaled, "upd_hold1_1")
            self.assertLess(mine, 0.95 * theirs)
            self.assertGreater(mine, 0.93 * theirs)

    def test_fixture_without_project_library(self):
        with tempfile.TemporaryDirectory() as folder:
            err = io.StringIO()
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
                status = buffers.main(["fixture", "--cell", "sg13g2_dlygate4sd1_1", "--against",
                                       "sg13g2_dlygate4sd3_1", "--share", "0.95", "--libraries", KIT, KIT_SLOW,
                                       "--out", folder])
            self.assertEqual(status, 1)
            self.assertIn("no project library", err.getvalue())


if __name__ == "__main__":
    unittest.main()
