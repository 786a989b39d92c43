import json
import os
import re
import subprocess
import tempfile
import unittest

from tests import test_liberty
from upd import stimulus
from upd.model import liberty, verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "specs", "upd_dly4_1.yaml")
PROGRAMMABLE = os.path.join(ROOT, "specs", "upd_pdly4_1.yaml")
COMMITTED_TT = os.path.join(ROOT, "liberty", "upd_tt_1p20V_27C.lib")
COMMITTED_SS = os.path.join(ROOT, "liberty", "upd_ss_1p08V_125C.lib")
CODES = (("!S1&!S0", "!S1 && !S0"), ("!S1&S0", "!S1 && S0"), ("S1&!S0", "S1 && !S0"), ("S1&S0", "S1 && S0"))
PATH = re.compile(r"^\s*(?:if \((.*)\)|(ifnone))?\s*\(A => X\) = \(([\d.]+), ([\d.]+)\);$", re.M)


def comparison(path, name, when=None):
    timing = liberty.arc(liberty.cell(liberty.read(path), name, path), "X", "A", path, when)
    transition = stimulus.TRANSITIONS_NS[stimulus.COMPARISON[0]]
    load = stimulus.LOADS_PF[stimulus.COMPARISON[1]]
    return tuple(liberty.lookup(timing.one(key), transition, load, path) for key in ("cell_rise", "cell_fall"))


def compiles(test, folder, *sources):
    result = subprocess.run(["iverilog", "-gspecify", "-Wall", "-o", os.path.join(folder, "model.vvp"), *sources],
                            capture_output=True, text=True, timeout=120)
    test.assertEqual(result.returncode, 0, result.stdout + result.stderr)
    test.assertEqual(result.stdout + result.stderr, "")
    return os.path.join(folder, "model.vvp")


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
        transition = stimulus.TRANSITIONS_NS[stimulus.COMPARISON[0]]
        load = stimulus.LOADS_PF[stimulus.COMPARISON[1]]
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


# edges of A under each code, and with the select code unknown
BENCH = """`timescale 1ns/1ps
module bench;
  reg a = 0;
  reg [1:0] code = 0;
  wire x;
  realtime start;
  integer k;
  upd_pdly4_1 dut (.X(x), .A(a), .S0(code[0]), .S1(code[1]));
  initial begin
    for (k = 0; k < 5; k = k + 1) begin
      code = k < 4 ? k : 2'bx0;
      #5 a = 1;
      start = $realtime;
      @(posedge x) $display("rise %0d %0.3f", k, $realtime - start);
      #5 a = 0;
      start = $realtime;
      @(negedge x) $display("fall %0d %0.3f", k, $realtime - start);
    end
    $finish;
  end
endmodule
"""


class ProgrammableTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def written(self, liberty_path):
        out = os.path.join(self.folder, "upd_pdly4_1.v")
        verilog.write(PROGRAMMABLE, liberty_path, out)
        with open(out, encoding="utf-8") as handle:
            return out, handle.read()

    def synthetic_liberty(self):
        paths = []
        for name, data in (("upd_dly4_1.json", test_liberty.characterisation()),
                           ("upd_pdly4_1.json", test_liberty.programmable())):
            paths.append(os.path.join(self.folder, name))
            with open(paths[-1], "w", encoding="utf-8") as handle:
                json.dump(data, handle)
        out = os.path.join(self.folder, "upd_tt_1p20V_27C.lib")
        liberty.write("tt", paths, ROOT, out, test_liberty.LIMITS)
        return out

    def test_a_path_for_each_code(self):
        _, text = self.written(self.synthetic_liberty())
        self.assertIn("  input A, S0, S1;\n", text)
        self.assertIn("  buf (X, A);\n", text)
        found = PATH.findall(text)
        self.assertEqual([(condition or other) for condition, other, _, _ in found],
                         [condition for _, condition in CODES] + ["ifnone"])
        for code, (_, _, rise, fall) in enumerate(found[:4]):
            self.assertEqual((float(rise), float(fall)), (round(0.5 + 0.2 * code, 3),) * 2)
        self.assertEqual((found[4][2], found[4][3]), ("1.100", "1.100"))

    def test_missing_code_in_liberty(self):
        path = self.synthetic_liberty()
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text.replace('when : "S1&!S0";', 'when : "S1&!S0&A";'))
        with self.assertRaisesRegex(liberty.LibertyError, "no timing arc from A to X when S1&!S0"):
            self.written(path)
        self.assertEqual(sorted(os.listdir(self.folder)),
                         ["upd_dly4_1.json", "upd_pdly4_1.json", "upd_tt_1p20V_27C.lib"])

    def test_committed_model(self):
        out, text = self.written(COMMITTED_TT)
        found = {condition or other: (float(rise), float(fall)) for condition, other, rise, fall in PATH.findall(text)}
        self.assertEqual(len(found), 5)
        for when, condition in CODES:
            with self.subTest(when=when):
                rise, fall = comparison(COMMITTED_TT, "upd_pdly4_1", when)
                self.assertEqual(found[condition], (round(rise, 3), round(fall, 3)))
        self.assertEqual(found["ifnone"], tuple(round(value, 3) for value in comparison(COMMITTED_TT, "upd_pdly4_1")))

        # signoff's liberty check holds each specify delay within the range of the cell's tables at both corners
        values = []
        for path in (COMMITTED_TT, COMMITTED_SS):
            for timing in liberty.cell(liberty.read(path), "upd_pdly4_1", path).one("pin", "X").find("timing"):
                for key in ("cell_rise", "cell_fall"):
                    values += [value for row in liberty.table(timing.one(key), path)[2] for value in row]
        for delay in [value for pair in found.values() for value in pair]:
            self.assertTrue(min(values) <= delay <= max(values), delay)

        # Icarus takes the model, and each code gives its own delay
        bench = os.path.join(self.folder, "bench.v")
        with open(bench, "w", encoding="utf-8") as handle:
            handle.write(BENCH)
        model = compiles(self, self.folder, out, bench)
        result = subprocess.run(["vvp", "-n", model], capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stderr)
        seen = {(edge, int(code)): float(delay) for edge, code, delay in re.findall(r"^(rise|fall) (\d) ([\d.]+)$",
                                                                                  result.stdout, re.M)}
        for code, (_, condition) in enumerate(CODES):
            self.assertEqual((seen[("rise", code)], seen[("fall", code)]), found[condition])
        self.assertEqual((seen[("rise", 4)], seen[("fall", 4)]), found["ifnone"])


if __name__ == "__main__":
    unittest.main()
