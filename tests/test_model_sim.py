import math
import os
import random
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import model_sim  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")
KNOWN_OFFSET_UA = 0.4
KNOWN_ERRORS_UA = [0.2, -0.2, 0, 0.4, -0.4, 0, 0, 0.6, 0, -0.6, 0, 0.2, 0, -0.2, 0]


def case(name):
    return os.path.join(CASES, name)


def known_thresholds(offset_ua, trim=16):
    gain = (100 + trim) / 116
    return [offset_ua + (2 * k - 1) * gain + error for k, error in zip(range(1, 16), KNOWN_ERRORS_UA)]


def quantizer_codes(levels, low=0.0, high=32.0, count=1024, cycles=511):
    middle, amplitude = 0.5 * (high + low), 0.5 * (high - low)
    inputs = [middle + amplitude * math.sin(2 * math.pi * cycles * n / count + 0.3) for n in range(count)]
    return [sum(1 for level in levels if x > level) for x in inputs]


IDEAL = [2.0 * k - 1.0 for k in range(1, 16)]


def first_codes(codes):
    return [next((n for n, code in enumerate(codes) if code >= k), None) for k in range(1, 16)]


class Enob(unittest.TestCase):
    def test_sine_with_known_noise(self):
        # SINAD of a unit sine with noise of sigma 0.01 is 10 log10(0.5 / 1e-4) = 36.99 dB
        rng = random.Random(7)
        samples = [math.sin(2 * math.pi * 511 * n / 1024) + rng.gauss(0.0, 0.01) for n in range(1024)]
        self.assertAlmostEqual(model_sim.sinad_db(samples, 511), 36.99, delta=0.4)

    def test_ideal_quantizer_on_its_own_full_scale(self):
        # -1 to 31 uA spans the 16 codes exactly: quantization noise alone, a bit under 4 bits
        self.assertAlmostEqual(model_sim.enob(quantizer_codes(IDEAL, -1.0, 31.0)), 3.96, delta=0.03)

    def test_ideal_quantizer_from_0_to_32_ua(self):
        # the top uA lies past code 15's centre (30 uA), so the sine is clipped by one LSB
        self.assertAlmostEqual(model_sim.enob(quantizer_codes(IDEAL)), 3.69, delta=0.03)

    def test_missing_code_costs_bits(self):
        levels = list(IDEAL)
        levels[7] = levels[6]
        ideal = model_sim.enob(quantizer_codes(IDEAL))
        self.assertLess(model_sim.enob(quantizer_codes(levels)), ideal - 0.15)

    def test_garbled_codes_fail(self):
        codes = quantizer_codes(IDEAL)
        for bad in (16, -1, None, "7", 3.5):
            garbled = list(codes)
            garbled[100] = bad
            with self.assertRaises(model_sim.ModelError):
                model_sim.enob(garbled)

    def test_short_or_incoherent_record_fails(self):
        with self.assertRaises(model_sim.ModelError):
            model_sim.enob(quantizer_codes(IDEAL, count=512, cycles=255), 255)
        with self.assertRaises(model_sim.ModelError):
            model_sim.enob(quantizer_codes(IDEAL, cycles=512), 512)
        with self.assertRaises(model_sim.ModelError):
            model_sim.enob([], 511)


class ThresholdError(unittest.TestCase):
    def test_largest_gap_in_both_orders(self):
        reference = list(IDEAL)
        larger_second = list(IDEAL)
        larger_second[2] += 0.2
        larger_second[9] -= 0.6
        self.assertAlmostEqual(model_sim.threshold_error_lsb(larger_second, reference), 0.3)
        self.assertAlmostEqual(model_sim.threshold_error_lsb(reference, larger_second), 0.3)
        larger_first = list(IDEAL)
        larger_first[2] -= 0.6
        larger_first[9] += 0.2
        self.assertAlmostEqual(model_sim.threshold_error_lsb(larger_first, reference), 0.3)

    def test_missing_threshold_fails(self):
        with self.assertRaises(model_sim.ModelError):
            model_sim.threshold_error_lsb([None] + IDEAL[1:], IDEAL)
        with self.assertRaises(model_sim.ModelError):
            model_sim.threshold_error_lsb(IDEAL[:-1], IDEAL)


class ModelRuns(unittest.TestCase):
    def test_known_thresholds_at_trim_16(self):
        found = model_sim.model_thresholds(case("known.params"), 16)
        error = model_sim.threshold_error_lsb(found, known_thresholds(KNOWN_OFFSET_UA))
        self.assertLess(error, 0.01)

    def test_swapped_offset_is_caught(self):
        found = model_sim.model_thresholds(case("offset_swapped.params"), 16)
        error = model_sim.threshold_error_lsb(found, known_thresholds(KNOWN_OFFSET_UA))
        self.assertAlmostEqual(error, 2 * KNOWN_OFFSET_UA / 2.0, delta=0.01)

    def test_trim_law(self):
        # Off the ramp's grid: half a ramp step plus the input path's lag (10.6 ns of the
        # ramp's 0.008 uA/ns), 0.093 LSB at most.
        for trim in (0, 31):
            found = model_sim.model_thresholds(case("known.params"), trim)
            error = model_sim.threshold_error_lsb(found, known_thresholds(KNOWN_OFFSET_UA, trim))
            self.assertLess(error, 0.1, f"trim {trim}")

    def test_ideal_model_enob(self):
        self.assertAlmostEqual(model_sim.model_enob(case("ideal.params")), 3.69, delta=0.03)

    def test_test_mode_dac_law(self):
        # first DAC code whose current, n x 0.5 uA x 1.03 - 0.2 uA, exceeds (2k - 1) uA
        expected = [math.floor((2 * k - 1 + 0.2) / (0.5 * 1.03)) + 1 for k in range(1, 16)]
        stimulus = model_sim.dac_stimulus()
        codes = model_sim.run_model(case("dac_known.params"), stimulus)
        self.assertEqual(first_codes(codes), expected)
        codes = model_sim.run_model(case("dac_gain_swapped.params"), stimulus)
        self.assertNotEqual(first_codes(codes), expected)

    def test_bad_dac_codes_fail(self):
        stimulus = model_sim.dac_stimulus()
        stimulus.dac_codes = stimulus.dac_codes[:-1]
        with self.assertRaises(model_sim.ModelError):
            model_sim.run_model(case("ideal.params"), stimulus)

    def test_bad_parameter_files_fail(self):
        for name in ("garbled.params", "missing_key.params", "short_errors.params", "absent.params"):
            with self.assertRaises(model_sim.ModelError, msg=name):
                model_sim.model_thresholds(case(name), 16)

    def test_bad_trim_fails(self):
        with self.assertRaises(model_sim.ModelError):
            model_sim.model_thresholds(case("ideal.params"), 32)


if __name__ == "__main__":
    unittest.main()
