#------------------------------------------------------------------------------
# test_model_fit.py  Known answers for the channel model's fits
#------------------------------------------------------------------------------
import math
import os
import tempfile
import unittest

from meas import model_fit
from meas.figures import BadData

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
UT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def law(beta, vth, alpha, theta, n, drive, temp_c=27.0):
    """The model's drain current, written out again for the test."""
    width = 2.0 * n * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    overdrive = width * math.log(1.0 + math.exp((drive - vth) / width))
    return beta / 2.0 * overdrive ** alpha / (1.0 + theta * overdrive)


class DrainCurrent(unittest.TestCase):

    def test_square_law_far_above_threshold(self):
        self.assertAlmostEqual(model_fit.drain_current(2e-4, 0.5, 2.0, 0.0, 1.0, 1.5, 27.0), 1e-4, delta=1e-12)

    def test_mobility_reduction(self):
        self.assertAlmostEqual(model_fit.drain_current(2e-4, 0.5, 2.0, 0.5, 1.0, 1.5, 27.0), 1e-4 / 1.5,
                               delta=1e-12)

    def test_exponent(self):
        self.assertAlmostEqual(model_fit.drain_current(2e-4, 0.5, 2.5, 0.0, 1.0, 2.5, 27.0),
                               1e-4 * 2.0 ** 2.5, delta=1e-12)

    def test_weak_inversion_edge_at_threshold(self):
        width = 2.0 * 1.5 * UT_27
        expected = 1e-4 * (width * math.log(2.0)) ** 2
        self.assertAlmostEqual(model_fit.drain_current(2e-4, 0.5, 2.0, 0.0, 1.5, 0.5, 27.0), expected,
                               delta=expected * 1e-9)

    def test_thermal_voltage(self):
        self.assertAlmostEqual(model_fit.thermal_voltage(27.0), UT_27, delta=1e-12)
        self.assertAlmostEqual(model_fit.thermal_voltage(85.0) / model_fit.thermal_voltage(0.0),
                               358.15 / 273.15, places=12)


class FitDevice(unittest.TestCase):

    def check(self, truth, low, high, floor):
        drive = [low + (high - low) * step / 60 for step in range(61)]
        current = [law(*truth, x) for x in drive]
        found, rms = model_fit.fit_device(drive, current, 27.0, floor)
        self.assertLess(rms, 1e-4)
        for value, true in zip(found, truth):
            self.assertAlmostEqual(value, true, delta=1e-5 * max(abs(true), 1e-3))
        return found

    def test_site_like_curve(self):
        self.check([3.0e-4, 0.61, 2.05, 0.0, 1.8], 0.75, 1.20, 0.5e-6)

    def test_m2_like_curve(self):
        self.check([5.0e-5, 0.58, 2.4, 0.6, 1.5], 0.7, 2.7, 0.5e-6)

    def test_square_law_with_a_weak_inversion_tail(self):
        self.check([2.0e-4, 0.5, 2.0, 0.1, 1.3], 0.3, 1.2, 0.1e-6)

    def test_poor_fit_shows_in_the_error(self):
        drive = [0.75 + 0.45 * step / 60 for step in range(61)]
        current = [law(3.0e-4, 0.61, 2.05, 0.0, 1.8, x) * (1.0 + 0.05 * math.sin(20 * x)) for x in drive]
        self.assertGreater(model_fit.fit_device(drive, current, 27.0, 0.5e-6)[1], 1.0)

    def test_current_that_falls_fails(self):
        drive = [0.8 + 0.01 * step for step in range(20)]
        with self.assertRaises(BadData):
            model_fit.fit_device(drive, [law(3e-4, 0.6, 2.0, 0.0, 1.5, 1.6 - x) for x in drive], 27.0, 0.5e-6)

    def test_drive_out_of_order_fails(self):
        drive = [0.8 + 0.01 * step for step in range(20)]
        current = [law(3e-4, 0.6, 2.0, 0.0, 1.5, x) for x in drive]
        drive[5], drive[6] = drive[6], drive[5]
        with self.assertRaises(BadData):
            model_fit.fit_device(drive, current, 27.0, 0.5e-6)

    def test_too_few_points_fail(self):
        with self.assertRaises(BadData):
            model_fit.fit_device([0.8, 0.9, 1.0], [1e-6, 2e-6, 3e-6], 27.0, 0.5e-6)

    def test_unequal_lengths_fail(self):
        drive = [0.8 + 0.01 * step for step in range(20)]
        with self.assertRaises(BadData):
            model_fit.fit_device(drive, [1e-6] * 19, 27.0, 0.5e-6)


class Keeper(unittest.TestCase):

    def test_crossing(self):
        outi = [0.01 * step for step in range(100)]
        current = [2.5e-6 - (2e-4 * (0.45 - x) ** 2 if x < 0.45 else 0.0) for x in outi]
        self.assertAlmostEqual(model_fit.keeper_level(outi, current), 0.45 - math.sqrt(2.5e-6 / 2e-4), delta=1e-3)

    def test_first_rising_crossing(self):
        outi = [0.0, 0.1, 0.2, 0.3, 0.4]
        self.assertAlmostEqual(model_fit.keeper_level(outi, [-2.0, 2.0, -1.0, 1.0, 3.0]), 0.05, places=12)

    def test_falling_crossing_is_not_the_keeper(self):
        with self.assertRaises(BadData):
            model_fit.keeper_level([0.0, 0.1, 0.2], [2.0, 1.0, -1.0])

    def test_outi_out_of_order_fails(self):
        with self.assertRaises(BadData):
            model_fit.keeper_level([0.0, 0.2, 0.1], [-1.0, 1.0, 2.0])


class M2Points(unittest.TestCase):

    def test_m1_taken_away_inside_the_window(self):
        outi = [1.0 + 0.1 * step for step in range(20)]
        current = [3e-6 + 1e-6 * step for step in range(20)]
        drive, m2 = model_fit.m2_points(outi, current, 0.4, 3e-6, 1.2, 2.5)
        self.assertAlmostEqual(drive[0], 0.8, places=12)
        self.assertAlmostEqual(drive[-1], 2.1, places=12)
        self.assertAlmostEqual(m2[0], 2e-6, delta=1e-15)
        self.assertEqual(len(drive), 14)

    def test_too_few_points_fail(self):
        with self.assertRaises(BadData):
            model_fit.m2_points([1.0, 1.1, 1.2], [1e-6, 2e-6, 3e-6], 0.4, 0.0, 0.0, 3.0)


class Dac(unittest.TestCase):

    def sweep(self, pedestal, weights):
        return [pedestal - sum(weights[bit] for bit in range(6) if code >> bit & 1) for code in range(64)]

    def test_known_weights(self):
        weights = [0.7e-6 * 2 ** bit * (1 + 0.01 * bit) for bit in range(6)]
        pedestal, found, worst = model_fit.dac_weights(list(range(64)), self.sweep(28e-6, weights))
        self.assertAlmostEqual(pedestal, 28e-6, delta=1e-15)
        for bit in range(6):
            self.assertAlmostEqual(found[bit], weights[bit], delta=1e-15)
        self.assertLess(worst, 1e-15)

    def test_superposition_error(self):
        current = self.sweep(28e-6, [0.7e-6 * 2 ** bit for bit in range(6)])
        current[63] += 5e-9
        self.assertAlmostEqual(model_fit.dac_weights(list(range(64)), current)[2], 5e-9, delta=1e-15)

    def test_current_that_rises_with_the_code_fails(self):
        current = self.sweep(28e-6, [-0.7e-6 * 2 ** bit for bit in range(6)])
        with self.assertRaises(BadData):
            model_fit.dac_weights(list(range(64)), current)

    def test_short_sweep_fails(self):
        with self.assertRaises(BadData):
            model_fit.dac_weights(list(range(32)), [1e-6] * 32)

    def test_codes_out_of_order_fail(self):
        codes = list(range(64))
        codes[1], codes[2] = codes[2], codes[1]
        with self.assertRaises(BadData):
            model_fit.dac_weights(codes, self.sweep(28e-6, [0.7e-6 * 2 ** bit for bit in range(6)]))


class GainError(unittest.TestCase):

    def test_both_orders(self):
        self.assertAlmostEqual(model_fit.gain_error_pct(3.09, 3.0), 3.0, places=9)
        self.assertAlmostEqual(model_fit.gain_error_pct(2.91, 3.0), 3.0, places=9)
        self.assertAlmostEqual(model_fit.gain_error_pct(3.0, 3.09), 100 * 0.09 / 3.09, places=9)

    def test_transistor_gain_must_be_positive(self):
        with self.assertRaises(BadData):
            model_fit.gain_error_pct(3.0, -3.0)


class ParameterFile(unittest.TestCase):

    def path(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".params", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def round_text(self):
        with open(os.path.join(CASES, "round.params")) as handle:
            return handle.read()

    def test_round_trip(self):
        values = model_fit.read_params(os.path.join(CASES, "round.params"))
        path = self.path("")
        model_fit.write_params(path, values, ["generated by a test"])
        self.assertEqual(model_fit.read_params(path), values)
        self.assertEqual(values["dac_w5"], 32e-6)

    def test_example_from_the_fit_reads(self):
        values = model_fit.read_params(os.path.join(CASES, "ph_channel_tt.params"))
        self.assertEqual(values["temp_c"], 27.0)

    def test_missing_name_fails(self):
        with self.assertRaises(BadData):
            model_fit.read_params(self.path(self.round_text().replace("m2_theta      0\n", "")))

    def test_unknown_name_fails(self):
        with self.assertRaises(BadData):
            model_fit.read_params(self.path(self.round_text() + "m3_beta 1e-5\n"))

    def test_garbled_value_fails(self):
        with self.assertRaises(BadData):
            model_fit.read_params(self.path(self.round_text().replace("site_vth      0.5", "site_vth      0.5x")))

    def test_name_twice_fails(self):
        with self.assertRaises(BadData):
            model_fit.read_params(self.path(self.round_text() + "vgp 0.3\n"))

    def test_write_refuses_a_missing_name(self):
        values = model_fit.read_params(os.path.join(CASES, "round.params"))
        del values["outi_high"]
        with self.assertRaises(BadData):
            model_fit.write_params(self.path(""), values, [])


if __name__ == "__main__":
    unittest.main()
