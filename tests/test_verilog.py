import os
import tempfile
import unittest

from upd import characterise, liberty, verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")
COMMITTED_TT = os.path.join(ROOT, "liberty", "upd_tt_1p20V_27C.lib")


class VerilogTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.out = os.path.join(self.folder, "upd_dly4_1.v")

    def test_specify_delays_from_the_comparison_point(self):
        verilog.write(SPEC, COMMITTED_TT, self.out)
        with open(self.out, encoding="utf-8") as handle:
            text = handle.read()
        timing = liberty.arc(liberty.cell(liberty.read(COMMITTED_TT), "upd_dly4_1", "tt"), "X", "A", "tt")
        transition = characterise.TRANSITIONS_NS[characterise.COMPARISON[0]]
        load = characterise.LOADS_PF[characterise.COMPARISON[1]]
        rise = liberty.lookup(timing.one("cell_rise"), transition, load, "tt")
        fall = liberty.lookup(timing.one("cell_fall"), transition, load, "tt")
        self.assertIn(f"(A => X) = ({rise:.3f}, {fall:.3f});", text)
        self.assertIn("buf (X, A);", text)

    def test_cell_missing_from_liberty(self):
        other = os.path.join(self.folder, "other.lib")
        with open(other, "w", encoding="utf-8") as handle:
            handle.write("library (other) {\n  cell (upd_other_1) {\n    area : 1;\n  }\n}\n")
        with self.assertRaisesRegex(liberty.LibertyError, "0 groups cell \\(upd_dly4_1\\)"):
            verilog.write(SPEC, other, self.out)
        self.assertFalse(os.path.exists(self.out))

    def test_missing_liberty(self):
        with self.assertRaisesRegex(liberty.LibertyError, "no such Liberty file"):
            verilog.write(SPEC, os.path.join(self.folder, "absent.lib"), self.out)
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
