import os
import subprocess
import sys
import tempfile
import unittest

from upd import template
from upd.draw import tracks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join("specs", "template.yaml")
HOOK = os.path.join(ROOT, "block", "make_tracks.tcl")


def run(*args):
    result = subprocess.run([sys.executable, "-m", "upd.draw.tracks", *args], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    return result.returncode, result.stdout + result.stderr


class TracksTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        with open(os.path.join(ROOT, TEMPLATE), encoding="utf-8") as handle:
            self.text = handle.read()

    def copy(self, text):
        path = os.path.join(self.folder, "template.yaml")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def test_hook_holds_the_pitches_as_numbers(self):
        out = os.path.join(self.folder, "make_tracks.tcl")
        code, output = run(TEMPLATE, "--out", out)
        self.assertEqual(code, 0, output)
        with open(out, encoding="utf-8") as handle:
            text = handle.read()
        self.assertNotIn("env", text)
        self.assertIn("make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42", text.splitlines())
        self.assertEqual(len([line for line in text.splitlines() if line.startswith("make_tracks ")]),
                         len(template.TRACK_LAYERS))

    def test_committed_hook_is_the_generated_one(self):
        old = os.getcwd()
        os.chdir(ROOT)
        try:
            generated = tracks.text(TEMPLATE)
        finally:
            os.chdir(old)
        with open(HOOK, encoding="utf-8") as handle:
            self.assertEqual(handle.read(), generated)

    def test_pitch_just_past_zero_fails(self):
        for value, message in (("0", "grid.x_pitch: 0 is not a positive pitch"),
                               ("-0.48", "grid.x_pitch: -0.48 is not a positive pitch"),
                               ("true", "grid.x_pitch: True is not a positive pitch"),
                               ("'0.48'", "grid.x_pitch: '0.48' is not a positive pitch")):
            with self.subTest(value=value):
                path = self.copy(self.text.replace("x_pitch: 0.48", f"x_pitch: {value}", 1))
                code, output = run(path, "--out", os.path.join(self.folder, "out.tcl"))
                self.assertEqual(code, 1, output)
                self.assertIn(message, output)
                self.assertFalse(os.path.exists(os.path.join(self.folder, "out.tcl")))

    def test_missing_grid_fails(self):
        path = self.copy(self.text.replace("grid:", "grids:", 1))
        code, output = run(path, "--out", os.path.join(self.folder, "out.tcl"))
        self.assertEqual(code, 1, output)
        self.assertIn(f"{path}: grid: is missing or not a mapping", output)

    def test_missing_and_garbled_template_fail(self):
        code, output = run(os.path.join(self.folder, "none.yaml"), "--out", os.path.join(self.folder, "out.tcl"))
        self.assertEqual(code, 1, output)
        self.assertIn("no such template file", output)
        path = self.copy("grid: [\n")
        code, output = run(path, "--out", os.path.join(self.folder, "out.tcl"))
        self.assertEqual(code, 1, output)
        self.assertIn("garbled YAML", output)


if __name__ == "__main__":
    unittest.main()
