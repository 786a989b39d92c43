import contextlib
import glob
import io
import os
import shutil
import tempfile
import unittest

from upd.check import recipe

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPECS = sorted(path for path in glob.glob(os.path.join(ROOT, "specs", "*.yaml"))
               if os.path.basename(path) != "template.yaml")
# a temperature-compensated delay cell of the next release, named outside the dont_use patterns
OUTSIDE = os.path.join(ROOT, "tests", "cases", "recipe", "upd_tcdly4_1.yaml")


class Copy:
    """A scratch copy of the README and the block folder, edited by a test."""

    def __init__(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name
        shutil.copy(os.path.join(ROOT, "README.md"), self.root)
        shutil.copytree(os.path.join(ROOT, "block"), os.path.join(self.root, "block"))

    def path(self, name):
        return os.path.join(self.root, name)

    def replace(self, name, old, new):
        with open(self.path(name), encoding="utf-8") as handle:
            text = handle.read()
        assert old in text, old
        with open(self.path(name), "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new, 1))

    def run(self, specs=SPECS):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = recipe.main([*specs, "--readme", self.path("README.md"),
                                  "--common", self.path("block/common.mk"),
                                  "--design", self.path("block/hold_chain.mk"), "--root", self.root])
        return status, out.getvalue() + err.getvalue()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.scratch.cleanup()


class CommittedTest(unittest.TestCase):
    def test_committed_recipe(self):
        with Copy() as copy:
            status, out = copy.run()
        self.assertEqual(status, 0, out)
        self.assertIn("11 settings", out)

    def test_patterns(self):
        table = recipe.settings(os.path.join(ROOT, "README.md"))
        self.assertEqual(table["DONT_USE_CELLS"].split(), ["upd_dly*", "upd_pdly*", "upd_dom*"])


class TableTest(unittest.TestCase):
    def fails(self, name, old, new, message):
        with Copy() as copy:
            copy.replace(name, old, new)
            status, out = copy.run()
        self.assertEqual(status, 1, out)
        self.assertIn(message, out)

    def test_export_missing_from_the_table(self):
        self.fails("block/common.mk", "export CORNERS = slow typ\n",
                   "export CORNERS = slow typ\nexport UPD_TEMPLATE = $(UPD)/specs/template.yaml\n",
                   "block/common.mk exports UPD_TEMPLATE, which the README's table lacks")

    def test_hook_reads_a_variable_missing_from_the_table(self):
        self.fails("block/make_tracks.tcl", "make_tracks Metal1",
                   "set template $::env(UPD_TEMPLATE)\nmake_tracks Metal1",
                   "reads UPD_TEMPLATE, which the README's table lacks")

    def test_sourced_hook_reads_a_variable(self):
        self.fails("block/dont_touch.tcl", "proc upd_set_dont_touch",
                   "set prefix $::env(UPD_PREFIX)\nproc upd_set_dont_touch",
                   "dont_touch.tcl reads UPD_PREFIX, which the README's table lacks")

    def test_row_that_nothing_sets(self):
        self.fails("README.md", "| CORNERS | `slow typ` |",
                   "| FILL_CELLS | `sg13g2_fill_1 sg13g2_fill_2` | fill |\n| CORNERS | `slow typ` |",
                   "the README's table lists FILL_CELLS, which block/common.mk does not export")

    def test_value_differs(self):
        self.fails("README.md", "| CORNERS | `slow typ` |", "| CORNERS | `slow` |",
                   "CORNERS: the README's table gives 'slow' and block/common.mk 'slow typ'")

    def test_garbled_row(self):
        self.fails("README.md", "| CORNERS | `slow typ` |", "| CORNERS | slow typ |",
                   "the value of CORNERS is not one `...` span")

    def test_no_table(self):
        self.fails("README.md", "| setting | value | reason |", "| name | value | reason |",
                   "no table '| setting | value | reason |'")

    def test_garbled_configuration(self):
        self.fails("block/common.mk", "export CORNERS = slow typ", "export CORNERS slow typ",
                   "common.mk: line")

    def test_missing_readme(self):
        with Copy() as copy:
            os.unlink(copy.path("README.md"))
            status, out = copy.run()
        self.assertEqual(status, 1)
        self.assertIn("no such README", out)


class DesignTest(unittest.TestCase):
    def fails(self, old, new, message):
        with Copy() as copy:
            copy.replace("block/hold_chain.mk", old, new)
            status, out = copy.run()
        self.assertEqual(status, 1, out)
        self.assertIn(message, out)

    def test_setting_of_its_own(self):
        self.fails("export CORNERS = slow typ\n", "export CORNERS = slow typ\nexport FILL_CELLS = sg13g2_fill_1\n",
                   "sets FILL_CELLS, which is neither in the README's table nor the design's own")

    def test_setting_left_out(self):
        self.fails("export CORNERS = slow typ\n", "", "does not set CORNERS of the README's table")

    def test_setting_with_another_value(self):
        self.fails("export DONT_USE_CELLS = upd_dly* upd_pdly* upd_dom*",
                   "export DONT_USE_CELLS = upd_dly4_1 upd_pdly4_1 upd_domor4_1",
                   "DONT_USE_CELLS = 'upd_dly4_1 upd_pdly4_1 upd_domor4_1' is not the table's")


class CoverTest(unittest.TestCase):
    def test_cell_outside_the_patterns(self):
        with Copy() as copy:
            status, out = copy.run(SPECS + [OUTSIDE])
        self.assertEqual(status, 1)
        self.assertIn("upd_tcdly4_1 (class delay) is under no dont_use pattern", out)

    def test_hold_cell_under_a_pattern(self):
        faults = recipe.cover_faults(["upd_dly*", "upd_pdly*", "upd_dom*", "upd_hold*"], SPECS)
        self.assertEqual(len(faults), 1, faults)
        self.assertIn("the hold cell upd_hold1_1 is under the dont_use pattern upd_hold*", faults[0])

    def test_each_pattern_covers_its_cells(self):
        self.assertEqual(recipe.cover_faults(["upd_dly*", "upd_pdly*", "upd_dom*"], SPECS), [])
        self.assertEqual(len(recipe.cover_faults(["upd_dly*", "upd_pdly*"], SPECS)), 1)

    def test_garbled_spec(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = os.path.join(scratch, "upd_dly2_1.yaml")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write("cell: [upd_dly2_1\n")
            with self.assertRaises(recipe.RecipeError):
                recipe.cover_faults(["upd_dly*"], [path])


if __name__ == "__main__":
    unittest.main()
