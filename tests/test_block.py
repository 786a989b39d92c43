import contextlib
import io
import os
import shutil
import tempfile
import unittest

from upd import stimulus
from upd.model import liberty
from upd.check import block

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# delay_line/upd is build/block/delay_line/upd as `make block` wrote it once upd_pdly4_1 had even steps and the
# block a 14 ns clock, with the library paths of its corner lines cut to the kit file's name and the project file's
# path in the repository, so that the report reads this checkout's Liberty; hold_chain/upd is kept from an earlier run
CASES = os.path.join(ROOT, "tests", "cases", "block")
BUFFERS = os.path.join(ROOT, "tests", "cases", "buffers", "delay_line.txt")
SLOW_LIBERTY = os.path.join(ROOT, "liberty", "upd_ss_1p08V_125C.lib")


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def run(*folders, buffers=BUFFERS):
    out, err = io.StringIO(), io.StringIO()
    with tempfile.TemporaryDirectory() as scratch:
        report = os.path.join(scratch, "block.md")
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = block.main([*folders, "--buffers", buffers, "--out", report])
        text = read(report) if os.path.isfile(report) else ""
    return status, out.getvalue() + err.getvalue(), text


class Copy:
    """A scratch copy of a committed run folder, edited by a test."""

    def __init__(self, design):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = os.path.join(self.scratch.name, design)
        shutil.copytree(os.path.join(CASES, design), self.folder)

    def path(self, name):
        return os.path.join(self.folder, "upd", name)

    def replace(self, name, old, new):
        text = read(self.path(name))
        assert old in text, old
        with open(self.path(name), "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new, 1))

    def append(self, name, line):
        with open(self.path(name), "a", encoding="utf-8") as handle:
            handle.write(line + "\n")

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.scratch.cleanup()


def slack_line(design, code, corner, check):
    prefix = f"slack {code} {corner} {check} "
    with open(os.path.join(CASES, design, "upd", "timing.txt"), encoding="utf-8") as handle:
        return next(line.strip() for line in handle if line.startswith(prefix))


class CommittedTest(unittest.TestCase):
    def test_both_designs(self):
        status, out, text = run(os.path.join(CASES, "delay_line"), os.path.join(CASES, "hold_chain"))
        self.assertEqual(status, 0, out)
        self.assertIn("Worst setup slack at the slow corner: 1.769 ns (code 3)", text)
        # the Liberty columns follow the committed Liberty, which FigureTest checks on its own
        self.assertRegex(text, r"\| 3 \| slow \| 2627 \| 2486 \| [0-9.]+ \| [0-9.]+ \| 93 \| 11\.4 \|")
        self.assertIn("Hold repair inserted 14 sg13g2_dlygate4sd3_1, 228.6 um2 in all.", text)
        self.assertIn("It names sg13g2_dlygate4sd3_1 as the buffer that hold repair takes.", text)
        self.assertIn("| global placement (remove_buffers, buffer_ports) | port buffer | sg13g2_buf_1 | 7 |", text)


class SlackTest(unittest.TestCase):
    def check(self, design, code, corner, check, value):
        with Copy(design) as copy:
            line = slack_line(design, code, corner, check)
            copy.replace("timing.txt", line, f"slack {code} {corner} {check} {value}")
            return run(copy.folder)

    def test_setup_just_below_zero(self):
        status, out, _ = self.check("delay_line", "2", "slow", "setup", "-1e-12")
        self.assertEqual(status, 1)
        self.assertIn("delay_line: code 2: setup slack -0.001 ns at the slow corner", out)

    def test_setup_at_zero(self):
        status, out, _ = self.check("delay_line", "2", "slow", "setup", "0")
        self.assertEqual(status, 0, out)

    def test_hold_just_below_zero(self):
        status, out, _ = self.check("delay_line", "0", "typ", "hold", "-1e-12")
        self.assertEqual(status, 1)
        self.assertIn("delay_line: code 0: hold slack -0.001 ns at the typ corner", out)

    def test_hold_at_the_slow_corner(self):
        status, out, _ = self.check("hold_chain", "none", "slow", "hold", "-2e-12")
        self.assertEqual(status, 1)
        self.assertIn("hold_chain: code none: hold slack -0.002 ns at the slow corner", out)

    def test_no_constrained_path(self):
        status, out, _ = self.check("delay_line", "1", "typ", "setup", "1e+30")
        self.assertEqual(status, 1)
        self.assertIn("not a finite figure", out)

    def test_worst_in_both_orders(self):
        self.assertEqual(block.worst([(1.5, "0"), (0.5, "1")]), (0.5, "1"))
        self.assertEqual(block.worst([(0.5, "1"), (1.5, "0")]), (0.5, "1"))
        with self.assertRaises(block.BlockError):
            block.worst([])

    def test_worst_in_the_report(self):
        with Copy("delay_line") as copy:
            copy.replace("timing.txt", slack_line("delay_line", "0", "slow", "setup"), "slack 0 slow setup 0.5e-9")
            status, out, text = run(copy.folder)
        self.assertEqual(status, 0, out)
        self.assertIn("Worst setup slack at the slow corner: 0.500 ns (code 0)", text)


class InsertionTest(unittest.TestCase):
    def inserted(self, line):
        with Copy("delay_line") as copy:
            copy.append("instances.txt", line)
            return run(copy.folder)

    def test_dlygate_as_port_buffer(self):
        status, out, _ = self.inserted("stage 3_3_place_gp input9 sg13g2_dlygate4sd3_1 CORE 13.6080")
        self.assertEqual(status, 1)
        self.assertIn("1 sg13g2_dlygate4sd3_1 inserted as port buffer", out)

    def test_delay_cell_as_repair_buffer(self):
        status, out, _ = self.inserted("stage 4_1_cts split3 upd_dly4_1 CORE 16.3296")
        self.assertEqual(status, 1)
        self.assertIn("1 upd_dly4_1 inserted as repair", out)

    def test_delay_cell_as_hold_cell(self):
        status, out, text = self.inserted("stage 4_1_cts hold9 upd_hold1_1 CORE 14.5152")
        self.assertEqual(status, 0, out)
        self.assertIn("Hold repair inserted 1 upd_hold1_1, 14.5 um2 in all.", text)


class HoldOnlyTest(unittest.TestCase):
    def run_with(self, master, other=None, option="hold_chain=upd_hold1_1"):
        """hold_chain with every hold-repair instance made MASTER, and the first of them OTHER where given."""
        with Copy("hold_chain") as copy:
            lines = read(copy.path("instances.txt")).splitlines()
            names = sorted({line.split()[2] for line in lines if line.split()[2].startswith("hold")})
            edited = []
            for line in lines:
                fields = line.split()
                if fields[2] in names:
                    fields[3] = other if other and fields[2] == names[0] else master
                    if master is None:
                        continue
                edited.append(" ".join(fields))
            with open(copy.path("instances.txt"), "w", encoding="utf-8") as handle:
                handle.write("\n".join(edited) + "\n")
            out, err = io.StringIO(), io.StringIO()
            with tempfile.TemporaryDirectory() as scratch:
                with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                    status = block.main([copy.folder, "--buffers", BUFFERS, "--hold-only", option,
                                         "--out", os.path.join(scratch, "block.md")])
        return status, out.getvalue() + err.getvalue()

    def test_hold_cell_alone(self):
        status, out = self.run_with("upd_hold1_1")
        self.assertEqual(status, 0, out)

    def test_kit_cell_beside_it(self):
        status, out = self.run_with("upd_hold1_1", other="sg13g2_dlygate4sd3_1")
        self.assertEqual(status, 1)
        self.assertIn("hold repair inserted 1 sg13g2_dlygate4sd3_1 beside upd_hold1_1", out)

    def test_kit_cell_with_one_hold_cell(self):
        status, out = self.run_with("sg13g2_dlygate4sd3_1", other="upd_hold1_1")
        self.assertEqual(status, 1)
        self.assertRegex(out, r"hold repair inserted \d+ sg13g2_dlygate4sd3_1 beside upd_hold1_1")

    def test_nothing_inserted(self):
        status, out = self.run_with(None)
        self.assertEqual(status, 1)
        self.assertIn("hold_chain: hold repair inserted nothing, where it must insert upd_hold1_1", out)

    def test_garbled_option(self):
        status, out = self.run_with("upd_hold1_1", option="hold_chain")
        self.assertEqual(status, 1)
        self.assertIn("not DESIGN=CELL", out)

    def test_unknown_design(self):
        status, out = self.run_with("upd_hold1_1", option="hold_loop=upd_hold1_1")
        self.assertEqual(status, 1)
        self.assertIn("hold_loop, which is not among the run folders", out)


class RevisionTest(unittest.TestCase):
    def test_commit_is_named(self):
        self.assertRegex(block.revision(ROOT), r"^commit [0-9a-f]{7,}( with uncommitted changes)?$")

    def test_outside_a_checkout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(block.BlockError, r"git rev-parse failed .*names the commit it was made at"):
                block.revision(folder)


class GarbledTest(unittest.TestCase):
    def fails(self, design, name, old, new, message):
        with Copy(design) as copy:
            copy.replace(name, old, new)
            status, out, _ = run(copy.folder)
        self.assertEqual(status, 1)
        self.assertIn(message, out)

    def test_garbled_slack(self):
        line = slack_line("delay_line", "3", "slow", "setup")
        self.fails("delay_line", "timing.txt", line, "slack 3 slow setup fast", "is not a number")

    def test_unknown_line(self):
        self.fails("hold_chain", "timing.txt", "corner typ", "corners typ", "not a corner, probe, slack or arc line")

    def test_missing_corner(self):
        self.fails("hold_chain", "timing.txt", "corner typ", "corner fast", "no corner typ")

    def test_missing_arc(self):
        self.fails("delay_line", "timing.txt", "arc 2 typ fall arc_2_typ_fall.json\n", "",
                   "no fall arc of u_pdly1 for code 2 at corner typ")

    def test_arc_without_probe(self):
        self.fails("delay_line", "arc_1_slow_rise.json", '"pin": "u_pdly1/X"', '"pin": "u_pdly2/X"',
                   "no path through u_pdly1/A and u_pdly1/X")

    def test_garbled_arc(self):
        self.fails("delay_line", "arc_0_typ_rise.json", '"checks"', '"checks" [', "no path through")

    def test_garbled_instance(self):
        self.fails("hold_chain", "instances.txt", "stage 4_1_cts hold10 sg13g2_dlygate4sd3_1 CORE",
                   "stage 4_1_cts hold10 sg13g2_dlygate4sd3_1", "not 'stage STAGE INSTANCE MASTER TYPE AREA'")

    def test_missing_stage(self):
        with Copy("hold_chain") as copy:
            path = copy.path("instances.txt")
            lines = [line for line in read(path).splitlines(True) if not line.startswith("stage 5_1_grt ")]
            with open(path, "w", encoding="utf-8") as handle:
                handle.writelines(lines)
            status, out, _ = run(copy.folder)
        self.assertEqual(status, 1)
        self.assertIn("no instances for stage 5_1_grt", out)

    def test_missing_file(self):
        with Copy("hold_chain") as copy:
            os.remove(copy.path("timing.txt"))
            status, out, _ = run(copy.folder)
        self.assertEqual(status, 1)
        self.assertIn("timing.txt: no such file", out)

    def test_empty_file(self):
        with Copy("hold_chain") as copy:
            open(copy.path("instances.txt"), "w").close()
            status, out, _ = run(copy.folder)
        self.assertEqual(status, 1)
        self.assertIn("the file is empty", out)

    def test_missing_buffer_report(self):
        status, out, _ = run(os.path.join(CASES, "hold_chain"), buffers=os.path.join(CASES, "none.txt"))
        self.assertEqual(status, 1)
        self.assertIn("no such buffer report", out)


class FigureTest(unittest.TestCase):
    def test_arc_delay_by_hand(self):
        # u_pdly1/A at 4.488 ns and u_pdly1/X at 7.115 ns in the committed path
        delay, slew, load = block.arc_delay(os.path.join(CASES, "delay_line", "upd", "arc_3_slow_rise.json"),
                                            "u_pdly1")
        self.assertAlmostEqual(delay, 7.115 - 4.488, places=9)
        self.assertAlmostEqual(slew, 0.09307, places=9)
        self.assertAlmostEqual(load, 11.36, places=9)

    def test_arc_delay_against_the_table(self):
        # OpenSTA's delay of code 3, beside a bilinear reading of the same `when` table at the instance's own input
        # slew and load; the effective capacitance of the routed net keeps them a few percent apart
        group = liberty.cell(liberty.read(SLOW_LIBERTY), "upd_pdly4_1", SLOW_LIBERTY)
        for edge, key in (("rise", "cell_rise"), ("fall", "cell_fall")):
            with self.subTest(edge=edge):
                delay, slew, load = block.arc_delay(
                    os.path.join(CASES, "delay_line", "upd", f"arc_3_slow_{edge}.json"), "u_pdly1")
                timing = liberty.arc(group, "X", "A", SLOW_LIBERTY, "S1&S0")
                index_1, index_2, rows = liberty.table(timing.one(key, where=SLOW_LIBERTY), SLOW_LIBERTY)
                self.assertLess(index_1[0], slew)
                self.assertLess(slew, index_1[1])
                self.assertLess(index_2[0], load / 1000)
                self.assertLess(load / 1000, index_2[1])
                u = (slew - index_1[0]) / (index_1[1] - index_1[0])
                v = (load / 1000 - index_2[0]) / (index_2[1] - index_2[0])
                table = ((1 - u) * (1 - v) * rows[0][0] + u * (1 - v) * rows[1][0]
                         + (1 - u) * v * rows[0][1] + u * v * rows[1][1])
                self.assertAlmostEqual(delay / table, 1.0, delta=0.05)

    def test_liberty_delays_at_the_comparison_point(self):
        delays = block.liberty_delays(["sg13g2_stdcell_slow_1p08V_125C.lib", SLOW_LIBERTY], "upd_pdly4_1",
                                      os.path.join(ROOT, "specs", "upd_pdly4_1.yaml"))
        self.assertEqual(sorted(delays), ["0", "1", "2", "3"])
        group = liberty.cell(liberty.read(SLOW_LIBERTY), "upd_pdly4_1", SLOW_LIBERTY)
        timing = liberty.arc(group, "X", "A", SLOW_LIBERTY, "!S1&S0")
        index_1, index_2, rows = liberty.table(timing.one("cell_fall", where=SLOW_LIBERTY), SLOW_LIBERTY)
        point = (index_1.index(stimulus.TRANSITIONS_NS[stimulus.COMPARISON[0]]),
                 index_2.index(stimulus.LOADS_PF[stimulus.COMPARISON[1]]))
        self.assertEqual(delays["1"][1], rows[point[0]][point[1]])
        self.assertLess(delays["0"][0], delays["3"][0])


if __name__ == "__main__":
    unittest.main()
