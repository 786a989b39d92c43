import os
import re
import unittest

from upd import circuit, spec as specs
from upd.draw import placement

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = "upd_dom2_1"
SPEC = os.path.join(ROOT, "tests", "cases", "layout", f"{CASE}.yaml")
EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{CASE}.spice")
NETLIST = os.path.join(ROOT, "build", "cases", "cells", CASE, f"{CASE}.spice")
LEF = os.path.join(ROOT, "build", "cases", "cells", CASE, f"{CASE}.lef")


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def device_nets(text):
    """Every net on a device line of a flat netlist, in lower case, as SPICE does not tell case apart."""
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5:
            nets.update(field.lower() for field in fields[1:5])
    return nets


class CircuitTest(unittest.TestCase):
    def setUp(self):
        self.spec = specs.load(SPEC)
        self.devices = {device.name: device for device in circuit.devices(self.spec)}

    def test_connections(self):
        expected = {"MP1": ("DYN", "CLK", "VDD"), "MP2": ("DYN", "X", "VDD"), "MA": ("DYN", "A", "NFOOT"),
                    "MB": ("DYN", "B", "NFOOT"), "MN1": ("NFOOT", "FOOT", "VSS"), "MN2": ("DYN", "GMN2", "VSS"),
                    "MP3": ("GMN2", "X", "NFOOT"), "MN3": ("GMN2", "X", "VSS"), "MPO": ("X", "DYN", "VDD"),
                    "MNO": ("X", "DYN", "VSS")}
        for name, (drain, gate, source) in expected.items():
            with self.subTest(device=name):
                device = self.devices[name]
                self.assertEqual((device.drain, device.gate, device.source), (drain, gate, source))
        self.assertEqual(self.devices["MP3"].bulk, "VDD")
        self.assertEqual(self.devices["MP2"].w, 0.15)

    def test_delay_element(self):
        chain = [(device.gate, device.drain) for name, device in self.devices.items() if name.startswith("MNF")]
        self.assertEqual(chain, [("CLK", "f1"), ("f1", "f2"), ("f2", "f3"), ("f3", "FOOT")])

    def test_pairs(self):
        # MP2 comes before MP3 in the list, and both have gate X, but only MP3 shares MN3's drain
        pairs = {(p.name if p else None, n.name if n else None)
                 for p, n in placement._pair(list(self.devices.values()))}
        self.assertIn(("MP3", "MN3"), pairs)
        self.assertIn(("MP2", None), pairs)
        self.assertIn(("MP1", None), pairs)
        self.assertIn((None, "MA"), pairs)


class ColumnTest(unittest.TestCase):
    def columns(self, names):
        spec = specs.load(SPEC)
        every = {column.name: column for column in placement.columns(circuit.devices(spec))}
        return [every[name] for name in names]

    def test_one_row_columns_share_their_row(self):
        first, second = self.columns(["MA", "MB"])
        second.mirror(True)
        self.assertTrue(placement.shares(first, second))
        second.mirror(False)
        self.assertFalse(placement.shares(first, second))

    def test_no_common_row(self):
        precharge, footer = self.columns(["MP1", "MN1"])
        for mirrored in (False, True):
            footer.mirror(mirrored)
            self.assertFalse(placement.shares(precharge, footer))

    def test_fingers_of_a_one_row_column_are_joined(self):
        footer, = self.columns(["MN1"])
        bars = placement.strips(footer, (1.0, 2.0))
        self.assertEqual(len(bars), 1)
        gates = footer.down.gates()
        layer, net, x0, y0, x1, y1 = bars[0]
        self.assertEqual((layer, net), ("poly", "FOOT"))
        self.assertLessEqual(x0, gates[0][0])
        self.assertGreaterEqual(x1, gates[-1][1])
        self.assertGreaterEqual(y0, footer.down.activ_y()[1] + 0.07 - 1e-9)


# built by `make unit` before the tests run
class ExtractedTest(unittest.TestCase):
    def test_probe_nets_by_name(self):
        nets = device_nets(read(EXTRACTED))
        for name in circuit.PROBES:
            with self.subTest(net=name):
                self.assertIn(name.lower(), nets)

    def test_lef_pins_are_the_ports(self):
        ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", read(NETLIST), re.MULTILINE | re.IGNORECASE).group(1).split()
        pins = re.findall(r"^\s*PIN\s+(\S+)", read(LEF), re.MULTILINE)
        self.assertEqual(pins, ports)
        for name in circuit.PROBES:
            self.assertNotIn(name, pins)


if __name__ == "__main__":
    unittest.main()
