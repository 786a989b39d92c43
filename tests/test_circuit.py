import os
import unittest

from upd import circuit, spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(path):
    return spec.load(os.path.join(ROOT, path))


def by_name(devices):
    return {device.name: device for device in devices}


class ProgrammableTest(unittest.TestCase):
    def setUp(self):
        self.two = load("tests/cases/layout/upd_ptap2_1.yaml")
        self.eight = load("tests/cases/layout/upd_ptap8_1.yaml")

    def test_two_taps_count(self):
        devices = circuit.devices(self.two)
        self.assertEqual(len(devices), 20)
        groups = {"chain": 0, "transmission gate": 0, "select inverter": 0, "drive": 0}
        for device in devices:
            if device.name.startswith(("MPT", "MNT")):
                groups["transmission gate"] += 1
            elif device.name.startswith(("MPS", "MNS")):
                groups["select inverter"] += 1
            elif device.name.startswith(("MPD", "MND")):
                groups["drive"] += 1
            else:
                groups["chain"] += 1
        self.assertEqual(groups, {"chain": 10, "transmission gate": 4, "select inverter": 2, "drive": 4})

    def test_every_gate_driven(self):
        for loaded in (self.two, self.eight):
            devices = circuit.devices(loaded)
            driven = {device.drain for device in devices} | set(loaded["ports"])
            with self.subTest(cell=loaded["cell"]):
                for device in devices:
                    self.assertIn(device.gate, driven, device.name)

    def test_names_unique(self):
        for loaded in (self.two, self.eight):
            names = [device.name for device in circuit.devices(loaded)]
            with self.subTest(cell=loaded["cell"]):
                self.assertEqual(len(names), len(set(names)))

    def test_last_tap_on_input_one(self):
        devices = by_name(circuit.devices(self.two))
        for name, gate in (("MPT0_0_1", "sb0"), ("MNT0_0_1", "S0")):
            with self.subTest(device=name):
                self.assertEqual(devices[name].source, "t1")
                self.assertEqual(devices[name].drain, "m0_0")
                self.assertEqual(devices[name].gate, gate)
        for name, gate in (("MPT0_0_0", "S0"), ("MNT0_0_0", "sb0")):
            with self.subTest(device=name):
                self.assertEqual(devices[name].source, "t0")
                self.assertEqual(devices[name].gate, gate)

    def test_order(self):
        names = [device.name for device in circuit.devices(self.two)]
        self.assertEqual(names, ["MP0", "MN0", "MP1", "MN1", "MP2", "MN2", "MP3", "MN3", "MP4", "MN4",
                                 "MPT0_0_1", "MNT0_0_1", "MPT0_0_0", "MNT0_0_0",
                                 "MPS0", "MNS0", "MPD0", "MND0", "MPD1", "MND1"])

    def test_last_tap_loaded_as_the_others(self):
        # the first stage of one more element hangs on the last tap, so that every tap drives the same stage input
        for loaded in (self.two, self.eight, load("specs/upd_pdly4_1.yaml")):
            devices = circuit.devices(loaded)
            last = f"t{loaded['taps'] - 1}"
            with self.subTest(cell=loaded["cell"]):
                for tap in range(loaded["taps"]):
                    stages = [device for device in devices if device.gate == f"t{tap}"
                              and not device.name.startswith(("MPT", "MNT"))]
                    self.assertEqual(sorted((d.kind, d.w, d.l) for d in stages),
                                     [("nmos", loaded["element"][0]["wn"], loaded["element"][0]["l"]),
                                      ("pmos", loaded["element"][0]["wp"], loaded["element"][0]["l"])])
                dummy = [device for device in devices if device.gate == last and device.drain == f"h{loaded['taps']}"]
                self.assertEqual(len(dummy), 2)
                self.assertFalse(any(device.gate == f"h{loaded['taps']}" for device in devices),
                                 "the dummy stage's output drives nothing")

    def test_first_level_from_the_last_taps(self):
        # the multiplexer of the last taps sits next to the chain, so it comes first in circuit order
        names = [device.name for device in circuit.devices(load("specs/upd_pdly4_1.yaml"))
                 if device.name.startswith("MPT0_")]
        self.assertEqual(names, ["MPT0_1_1", "MPT0_1_0", "MPT0_0_1", "MPT0_0_0"])

    def test_chain_nets(self):
        devices = by_name(circuit.devices(self.two))
        for index, (gate, drain) in enumerate((("A", "h0"), ("h0", "t0"), ("t0", "h1"), ("h1", "t1"))):
            for kind in ("MP", "MN"):
                with self.subTest(device=f"{kind}{index}"):
                    self.assertEqual(devices[f"{kind}{index}"].gate, gate)
                    self.assertEqual(devices[f"{kind}{index}"].drain, drain)

    def test_eight_taps(self):
        devices = circuit.devices(self.eight)
        self.assertEqual(len(devices), 72)
        named = by_name(devices)
        self.assertEqual(named["MPD0"].gate, "m2_0")
        self.assertEqual(named["MND0"].gate, "m2_0")
        outputs = {device.drain for device in devices if device.name.startswith(("MPT", "MNT"))}
        self.assertNotIn("m3_0", outputs)
        self.assertEqual({device.gate for device in devices if device.name.startswith("MNT2_")}, {"S2", "sb2"})

    def test_sizes(self):
        devices = by_name(circuit.devices(self.two))
        self.assertEqual((devices["MNT0_0_0"].w, devices["MPT0_0_0"].w), (0.30, 0.30))
        self.assertEqual((devices["MND1"].w, devices["MPD1"].w), (0.74, 1.12))
        self.assertEqual((devices["MNS0"].w, devices["MPS0"].w), (0.15, 0.30))
        self.assertEqual({device.bulk for device in devices.values() if device.kind == "pmos"}, {"VDD"})
        self.assertEqual({device.bulk for device in devices.values() if device.kind == "nmos"}, {"VSS"})


class ChainTest(unittest.TestCase):
    def test_dly4_unchanged(self):
        loaded = load("specs/upd_dly4_1.yaml")
        sizes = ((0.15, 0.30, 0.13), (0.15, 0.20, 0.40), (0.15, 0.30, 0.60), (0.74, 1.12, 0.13))
        nets = ["A", "n1", "n2", "n3", "X"]
        expected = []
        for index, (wn, wp, length) in enumerate(sizes):
            gate, drain = nets[index], nets[index + 1]
            expected.append(circuit.Device(f"MP{index}", "pmos", drain, gate, "VDD", "VDD", wp, length, 1))
            expected.append(circuit.Device(f"MN{index}", "nmos", drain, gate, "VSS", "VSS", wn, length, 1))
        self.assertEqual(circuit.devices(loaded), expected)

    def test_dly4_stages(self):
        loaded = load("specs/upd_dly4_1.yaml")
        flattened = [device for stage in circuit.stages(loaded) for device in stage.pull_up + stage.pull_down]
        self.assertEqual(circuit.devices(loaded), flattened)


if __name__ == "__main__":
    unittest.main()
