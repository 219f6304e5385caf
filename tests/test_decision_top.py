import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SENSED = (1, 8, 15)


def instances(lines):
    """Subcircuit calls as {name: (nodes, cell)}, lower case."""
    found = {}
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("x"):
            found[words[0]] = (tuple(words[1:-1]), words[-1])
    return found


def product_top(text):
    """The rhiqcol subcircuit's calls with its vss port as the bench's ground."""
    body = re.search(r"(?ims)^\.subckt\s+rhiqcol\b.*?$(.*?)^\.ends", text).group(1)
    calls = instances(body.splitlines())
    return {name: (tuple("0" if node == "vss" else node for node in nodes), cell)
            for name, (nodes, cell) in calls.items()}


def bench_top(text):
    """The bench's leaf calls with each 0 V sense source shorted."""
    lines = text.split(".control")[0].splitlines()
    shorted = {}
    for line in lines:
        words = line.lower().split()
        if words and re.fullmatch(r"vs\d+", words[0]):
            if words[3:] != ["dc", "0"]:
                raise ValueError(f"sense source is not 0 V: {line}")
            shorted[words[2]] = words[1]
    calls = instances(lines)
    return ({name: (tuple(shorted.get(node, node) for node in nodes), cell)
             for name, (nodes, cell) in calls.items()}, shorted)


class DecisionTop(unittest.TestCase):
    def setUp(self):
        self.product = product_top((ROOT / "spice" / "rhiqcol.sp").read_text())
        self.bench_text = (ROOT / "benches" / "decision.sp").read_text()

    def test_wired_as_the_product(self):
        calls, _ = bench_top(self.bench_text)
        self.assertEqual(len(self.product), 21)
        self.assertEqual(calls, self.product)

    def test_senses_sit_at_the_timed_comparators(self):
        _, shorted = bench_top(self.bench_text)
        self.assertEqual(shorted, {f"ci{k}": f"in{k}" for k in SENSED})

    def test_swapped_nodes_differ(self):
        text = self.bench_text.replace(" t8 vcl vch ", " t9 vcl vch ", 1)
        self.assertNotEqual(text, self.bench_text)
        calls, _ = bench_top(text)
        self.assertNotEqual(calls, self.product)

    def test_sense_with_a_voltage_fails(self):
        text = self.bench_text.replace("Vs8 in8 ci8 DC 0", "Vs8 in8 ci8 DC 0.1")
        self.assertNotEqual(text, self.bench_text)
        with self.assertRaises(ValueError):
            bench_top(text)

    def test_missing_call_differs(self):
        text = self.bench_text.replace("Xcmp12 ", "* Xcmp12 ")
        self.assertNotEqual(text, self.bench_text)
        calls, _ = bench_top(text)
        self.assertNotEqual(calls, self.product)


if __name__ == "__main__":
    unittest.main()
