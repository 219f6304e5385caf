"""The power-up bench's judgement of levels and the DAC loop bench's opening of the leaf."""
import importlib.util
import unittest
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


startup = load("startup")
dac_loop = load("dac_loop")

REFERENCE = {"x": 1.418, "d": 0.981, "gn": 0.696, "supply_current": -6.9e-4, "xref": 1.414, "dref": 0.979}


def shifted(**changes):
    levels = dict(REFERENCE)
    levels.update(changes)
    return levels


class WrongLevels(unittest.TestCase):
    def test_same_levels(self):
        self.assertEqual(startup.wrong_levels(REFERENCE, dict(REFERENCE)), [])

    def test_each_level_off(self):
        # just past each tolerance, in both directions
        cases = {"x": 0.011, "d": -0.011, "gn": 0.006}
        for level, step in cases.items():
            with self.subTest(level=level):
                self.assertEqual(startup.wrong_levels(REFERENCE, shifted(**{level: REFERENCE[level] + step})), [level])
                self.assertEqual(startup.wrong_levels(shifted(**{level: REFERENCE[level] + step}), REFERENCE), [level])

    def test_inside_tolerance(self):
        self.assertEqual(startup.wrong_levels(REFERENCE, shifted(x=1.427, gn=0.700)), [])

    def test_supply_current_share(self):
        # 3% is off and 1% is not, whichever run draws more
        self.assertEqual(startup.wrong_levels(REFERENCE, shifted(supply_current=-7.107e-4)), ["supply_current"])
        self.assertEqual(startup.wrong_levels(shifted(supply_current=-7.107e-4), REFERENCE), ["supply_current"])
        self.assertEqual(startup.wrong_levels(REFERENCE, shifted(supply_current=-6.969e-4)), [])

    def test_second_state(self):
        # d near x with the OTA dead: d, gn and the current all off, and d away from dref
        dead = shifted(d=1.40, gn=0.05, supply_current=-2.0e-4)
        wrong = startup.wrong_levels(REFERENCE, dead)
        self.assertEqual(wrong[:3], ["d", "gn", "supply_current"])

    def test_reference_itself_off(self):
        # both runs agree but x sits far from xref: still wrong
        stuck = shifted(x=1.30)
        self.assertEqual(startup.wrong_levels(stuck, stuck), ["x (reference run, against xref)", "x (power-up run, against xref)"])

    def test_missing_level_fails(self):
        partial = dict(REFERENCE)
        del partial["gn"]
        with self.assertRaises(KeyError):
            startup.wrong_levels(REFERENCE, partial)


LEAF = """* leaf
.subckt other a b
R1 a b 1k
.ends other
.subckt test_dac vdda vss x idac
XMdm dm idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2
XMcd idac vc dm vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5
XCvc vss vc vss vss sky130_fd_pr__nfet_01v8 W=8 L=8
.ends test_dac
"""


class OpenedLeaf(unittest.TestCase):
    def test_break_inserted(self):
        text = dac_loop.opened_test_dac(LEAF)
        self.assertIn("XMcd idac vcg dm vdda", text)
        self.assertIn("Vbreak vcg vc DC 0 AC 1", text)
        self.assertIn("Ibreak 0 vc DC 0 AC 0", text)
        self.assertIn(".subckt other a b", text)
        # the capacitor stays on the OTA's side
        self.assertIn("XCvc vss vc vss", text)

    def test_cascode_missing_fails(self):
        with self.assertRaises(dac_loop.BenchError):
            dac_loop.opened_test_dac(LEAF.replace("XMcd", "XMzz"))

    def test_cascode_gate_elsewhere_fails(self):
        with self.assertRaises(dac_loop.BenchError):
            dac_loop.opened_test_dac(LEAF.replace("XMcd idac vc dm", "XMcd idac vbp dm"))

    def test_two_leaves_fail(self):
        with self.assertRaises(dac_loop.BenchError):
            dac_loop.opened_test_dac(LEAF + LEAF.split("* leaf\n", 1)[1].split(".ends other\n", 1)[1])


if __name__ == "__main__":
    unittest.main()
