import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "trip_stats.py")
sys.path.insert(0, HERE)
from support import run_script  # noqa: E402


def run(*paths):
    return run_script(SCRIPT, *paths)


class Stats(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def logs(self, *texts):
        paths = []
        for n, text in enumerate(texts):
            path = os.path.join(self.folder.name, f"post_{n}.log")
            with open(path, "w") as out:
                out.write(text)
            paths.append(path)
        return paths

    def test_known_mean_and_sigma(self):
        # offsets -0.3, 0.1, 0.2: mean 0, sample sigma sqrt(0.07)
        paths = self.logs(*(f"trip_ua = 15\noffset_ua = {v}\nundecided = 0\n" for v in (-0.3, 0.1, 0.2)))
        code, figures, _ = run(*paths)
        self.assertEqual(code, 0)
        self.assertEqual(figures["samples"], 3)
        self.assertAlmostEqual(figures["offset_mean_ua"], 0.0, delta=1e-4)
        self.assertAlmostEqual(figures["offset_sigma_ua"], 0.2646, delta=1e-3)
        self.assertEqual((figures["offset_min_ua"], figures["offset_max_ua"]), (-0.3, 0.2))

    def test_order_does_not_matter(self):
        forward = self.logs(*(f"offset_ua = {v}\n" for v in (0.5, -0.1)))
        _, first, _ = run(*forward)
        _, second, _ = run(*reversed(forward))
        self.assertEqual(first, second)
        self.assertAlmostEqual(first["offset_mean_ua"], 0.2, delta=1e-4)

    def test_failed_sample_fails(self):
        paths = self.logs("offset_ua = 0.1\n", "trip_point: decisions are not monotonic\n")
        code, figures, error = run(*paths)
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("found 0", error)

    def test_garbled_value_fails(self):
        code, _, error = run(*self.logs("offset_ua = 0.1\n", "offset_ua = nan\n"))
        self.assertEqual(code, 1)
        self.assertIn("not finite", error)

    def test_single_sample_fails(self):
        code, _, error = run(*self.logs("offset_ua = 0.1\n"))
        self.assertEqual(code, 1)
        self.assertIn("at least 2", error)

    def test_missing_log_fails(self):
        code, _, error = run(os.path.join(self.folder.name, "absent.log"), *self.logs("offset_ua = 0\n"))
        self.assertEqual(code, 1)
        self.assertIn("cannot read", error)


if __name__ == "__main__":
    unittest.main()
