import unittest

from upd.draw.rules import Board, Shape, clash_within


def wire(net, x0, y0, x1, y1, layer="m1"):
    return Shape(layer, net, x0, y0, x1, y1)


class SpacingTest(unittest.TestCase):
    def test_metal1_at_and_past_space(self):
        board = Board([wire("a", 0.0, 0.0, 1.0, 0.16)])
        self.assertIsNone(board.conflict(wire("b", 0.0, 0.34, 1.0, 0.50)))
        self.assertIsNotNone(board.conflict(wire("b", 0.0, 0.335, 1.0, 0.495)))

    def test_wide_rail_over_a_long_run(self):
        # M1.e: 0.22 um beside a 0.44 um rail where the two run side by side for more than 1 um
        board = Board([wire("VSS", -1.0, -0.22, 20.0, 0.22)])
        self.assertIsNone(board.conflict(wire("b", 0.0, 0.44, 1.2, 0.60)))
        self.assertIsNotNone(board.conflict(wire("b", 0.0, 0.435, 1.2, 0.595)))
        # a short piece keeps only M1.b
        self.assertIsNone(board.conflict(wire("b", 0.0, 0.40, 0.5, 0.56)))
        self.assertIsNotNone(board.conflict(wire("b", 0.0, 0.395, 0.5, 0.555)))

    def test_same_net_notch(self):
        board = Board([wire("a", 0.0, 0.0, 1.0, 0.16)])
        self.assertIsNotNone(board.conflict(wire("a", 0.0, 0.30, 1.0, 0.46)))
        self.assertIsNone(board.conflict(wire("a", 0.0, 0.16, 1.0, 0.32)))
        # a third piece that joins the two at one end leaves a notch 0.14 um wide between them (M1.b)
        joined = Board([wire("a", 0.0, 0.0, 1.0, 0.16), wire("a", 0.0, 0.0, 0.16, 0.46)])
        self.assertIsNotNone(joined.conflict(wire("a", 0.0, 0.30, 1.0, 0.46)))
        # a third piece that fills the gap makes one polygon
        filled = Board([wire("a", 0.0, 0.0, 1.0, 0.16), wire("a", 0.0, 0.1, 1.0, 0.35)])
        self.assertIsNone(filled.conflict(wire("a", 0.0, 0.30, 1.0, 0.46)))

    def test_same_net_cuts_keep_their_spacing(self):
        # V1.b holds between cuts of one net too; a cut drawn twice in one place is one cut
        board = Board([wire("a", 0.0, 0.0, 0.19, 0.19, "via"), wire("a", -0.1, -0.1, 1.0, 0.3, "m2")])
        self.assertIsNone(board.conflict(wire("a", 0.41, 0.0, 0.60, 0.19, "via")))
        self.assertIsNotNone(board.conflict(wire("a", 0.405, 0.0, 0.595, 0.19, "via")))
        self.assertIsNone(board.conflict(wire("a", 0.0, 0.0, 0.19, 0.19, "via")))

    def test_shapes_of_one_candidate_among_themselves(self):
        # two drops of one net 0.05 um apart under one wire, and two vias 0.06 um apart, as a Metal2 route drew them
        drops = [wire("a", 8.89, 2.37, 9.09, 3.62, "m2"), wire("a", 9.14, 2.37, 9.34, 3.62, "m2"),
                 wire("a", 8.845, 3.42, 13.5, 3.62, "m2")]
        self.assertIsNotNone(clash_within(drops))
        vias = [wire("a", 8.895, 2.42, 9.085, 2.61, "via"), wire("a", 9.145, 2.42, 9.335, 2.61, "via")]
        self.assertIsNotNone(clash_within(vias))
        self.assertIsNone(clash_within([vias[0], wire("a", 9.305, 2.42, 9.495, 2.61, "via")]))
        self.assertIsNotNone(clash_within([wire("a", 0.0, 0.0, 1.0, 0.16), wire("b", 0.0, 0.335, 1.0, 0.495)]))
        self.assertIsNone(clash_within([wire("a", 0.0, 0.0, 1.0, 0.16), wire("b", 0.0, 0.34, 1.0, 0.5)]))

    def test_poly_to_diffusion(self):
        board = Board([Shape("activ", "MN0", 0.0, 0.0, 1.0, 0.30)])
        self.assertIsNone(board.conflict(wire("g", 0.0, 0.37, 1.0, 0.67, "poly")))
        self.assertIsNotNone(board.conflict(wire("g", 0.0, 0.365, 1.0, 0.665, "poly")))

    def test_gate_contact_to_diffusion(self):
        board = Board([Shape("activ", "MN0", 0.0, 0.0, 1.0, 0.30)])
        self.assertIsNone(board.conflict(wire("g", 0.2, 0.44, 0.36, 0.60, "cont")))
        self.assertIsNotNone(board.conflict(wire("g", 0.2, 0.435, 0.36, 0.595, "cont")))

    def test_metal2_and_via(self):
        board = Board([wire("a", 0.0, 0.0, 1.0, 0.20, "m2"), wire("a", 0.0, 0.0, 0.19, 0.19, "via")])
        self.assertIsNone(board.conflict(wire("b", 0.0, 0.41, 1.0, 0.61, "m2")))
        self.assertIsNotNone(board.conflict(wire("b", 0.0, 0.405, 1.0, 0.605, "m2")))
        self.assertIsNone(board.conflict(wire("b", 0.41, 0.0, 0.60, 0.19, "via")))
        self.assertIsNotNone(board.conflict(wire("b", 0.405, 0.0, 0.595, 0.19, "via")))

    def test_long_shape_found_far_from_its_left_edge(self):
        board = Board([wire("VDD", -1.0, 3.56, 50.0, 4.0)])
        self.assertIsNotNone(board.conflict(wire("b", 30.0, 3.30, 30.5, 3.46)))
        board.remove(board.every()[0])
        self.assertIsNone(board.conflict(wire("b", 30.0, 3.30, 30.5, 3.46)))


if __name__ == "__main__":
    unittest.main()
