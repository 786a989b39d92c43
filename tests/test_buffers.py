import contextlib
import io
import os
import unittest

from upd import buffers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "buffers")
COMMITTED = os.path.join(CASES, "delay_line.txt")
KIT = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2", "lib",
                   "sg13g2_stdcell_typ_1p20V_25C.lib")
UNPRINTED = os.path.join(CASES, "unprinted.lib")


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


if __name__ == "__main__":
    unittest.main()
