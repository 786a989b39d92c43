import glob
import os
import re
import unittest

from upd import template as templates
from upd.draw import routing
from upd.draw.placement import Frame
from upd.draw.rules import Board, Shape

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def router():
    frame = Frame.of(templates.load(os.path.join(ROOT, "specs", "template.yaml")))
    return routing.Router(Board([]), frame, "test")


def metal2_rects(path):
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    rects, layer = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal2":
            rects.append(tuple(float(value) for value in words[1:5]))
    return rects


class SpanTest(unittest.TestCase):
    def test_span_by_hand(self):
        # rail centres at 0 and 3.78 um, the grid's Via1 pad 0.145 um either side, Mn.e 0.24 um
        self.assertEqual(router().metal2_span(), (0.385, 3.395))

    def test_just_past_each_edge(self):
        check = router()
        inside = Shape("m2", "n", 1.0, 0.385, 2.0, 3.395)
        self.assertTrue(check.within_span([inside]))
        self.assertFalse(check.within_span([Shape("m2", "n", 1.0, 0.38, 2.0, 1.0)]))
        self.assertFalse(check.within_span([Shape("m2", "n", 1.0, 3.0, 2.0, 3.4)]))
        self.assertTrue(check.within_span([Shape("m1", "n", 1.0, 0.0, 2.0, 0.3)]))

    def test_committed_cells(self):
        low, high = router().metal2_span()
        for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.lef"))):
            for x0, y0, x1, y1 in metal2_rects(path):
                with self.subTest(cell=os.path.basename(path), rect=(x0, y0, x1, y1)):
                    self.assertGreaterEqual(y0, low - 1e-9)
                    self.assertLessEqual(y1, high + 1e-9)


if __name__ == "__main__":
    unittest.main()
