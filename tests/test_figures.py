#------------------------------------------------------------------------------
# test_figures.py  Known answers for the readout figures
#------------------------------------------------------------------------------
import os
import tempfile
import unittest

from meas import figures
from meas.figures import BadData

PH = [4.0 + 0.25 * step for step in range(25)]


def gate_of(ph):
    return 0.945 - 0.053 * (ph - 7.5)


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Transfer(unittest.TestCase):

    def test_gain_of_a_line(self):
        gates = [gate_of(ph) for ph in PH]
        out = [2.0 + 3.0 * (gate - gate_of(7.0)) for gate in gates]
        self.assertAlmostEqual(figures.gain(PH, out, gates), 3.0, places=9)

    def test_gain_of_the_wrong_polarity_is_negative(self):
        gates = [gate_of(ph) for ph in PH]
        out = [2.0 - 3.0 * (gate - gate_of(7.0)) for gate in gates]
        self.assertAlmostEqual(figures.gain(PH, out, gates), -3.0, places=9)

    def test_sensitivity(self):
        out = [2.0 - 0.150 * (ph - 7.0) for ph in PH]
        self.assertAlmostEqual(figures.sensitivity_mv_ph(PH, out), 150.0, places=6)
        self.assertAlmostEqual(figures.sensitivity_mv_ph(PH, out[::-1]), -150.0, places=6)

    def test_endpoints_must_be_sweep_points(self):
        with self.assertRaises(BadData):
            figures.sensitivity_mv_ph([4.1, 7.0, 10.0], [2.5, 2.0, 1.5])

    def test_nonlinearity_of_a_parabola(self):
        x = [step / 24 for step in range(25)]
        y = [value + 0.04 * value * (1 - value) for value in x]
        self.assertAlmostEqual(figures.nonlinearity_pct(x, y), 1.0, places=9)
        self.assertAlmostEqual(figures.nonlinearity_pct(x, [-value for value in y]), 1.0, places=9)

    def test_nonlinearity_of_a_line_is_zero(self):
        x = [step / 24 for step in range(25)]
        self.assertAlmostEqual(figures.nonlinearity_pct(x, [3 * value + 1 for value in x]), 0.0, places=12)

    def test_nonlinearity_of_a_flat_curve_fails(self):
        with self.assertRaises(BadData):
            figures.nonlinearity_pct([0, 1, 2], [1, 1, 1])


class Regulation(unittest.TestCase):

    def test_node_within_ten_millivolts(self):
        self.assertEqual(figures.regulated([0.759, 0.761, 0.739], [0.75] * 3, [2.0] * 3, 3.3, [1.1] * 3),
                         [True, False, False])

    def test_outi_at_a_rail(self):
        self.assertEqual(figures.regulated([0.75] * 3, [0.75] * 3, [0.05, 2.0, 3.25], 3.3, [0.0] * 3),
                         [False, True, False])

    def test_keeper_holding_node(self):
        # trimmed -150 mV sensor at pH 10: NODE held by the keeper, OUTI at 0.3 V below VK
        self.assertEqual(figures.regulated([0.75] * 3, [0.75] * 3, [0.3, 1.09, 1.2], 3.3, [1.1] * 3),
                         [False, False, True])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(BadData):
            figures.regulated([0.75], [0.75, 0.75], [2.0], 3.3, [1.1])
        with self.assertRaises(BadData):
            figures.regulated([0.75], [0.75], [2.0], 3.3, [])

    def test_regulated_range_around_ph7(self):
        flags = [ph <= 9.0 for ph in PH]
        self.assertEqual(figures.regulated_range(PH, flags), (4.0, 9.0))
        self.assertEqual(figures.regulated_range(PH[::-1], flags[::-1]), (4.0, 9.0))
        self.assertIsNone(figures.regulated_range(PH, [False] * 25))


class Errors(unittest.TestCase):

    def test_error_in_ph(self):
        self.assertAlmostEqual(figures.error_ph(2.016, 2.0, 0.160), 0.1, places=9)
        self.assertAlmostEqual(figures.error_ph(1.984, 2.0, 0.160), 0.1, places=9)

    def test_worst_in_both_orders(self):
        readings = [2.001, 1.990, 2.005]
        self.assertAlmostEqual(figures.worst_error_ph(readings, 2.0, 0.1), 0.1, places=9)
        self.assertAlmostEqual(figures.worst_error_ph(readings[::-1], 2.0, 0.1), 0.1, places=9)

    def test_a_sensitivity_must_be_positive(self):
        with self.assertRaises(BadData):
            figures.error_ph(2.0, 2.0, 0.0)

    def test_margins(self):
        self.assertAlmostEqual(figures.phase_margin(-120.0), 60.0)
        self.assertAlmostEqual(figures.gain_margin(gain_at_180_db=-15.0), 15.0)
        self.assertAlmostEqual(figures.gain_margin(last_db=-40.0), 40.0)

    def test_measured_rejects_a_preset(self):
        self.assertEqual(figures.measured({"a": 1.5, "b": -2.0}, "b", "a"), [-2.0, 1.5])
        with self.assertRaises(BadData):
            figures.measured({"a": 1e30}, "a")
        with self.assertRaises(BadData):
            figures.measured({"a": 1.0}, "b")


class Reading(unittest.TestCase):

    def tearDown(self):
        for path in getattr(self, "paths", []):
            os.unlink(path)

    def file(self, text):
        self.paths = getattr(self, "paths", []) + [write(text)]
        return self.paths[-1]

    def test_table(self):
        path = self.file(" v-sweep v(out)\n 4.0 2.5\n 10.0 1.5\n")
        self.assertEqual(figures.read_table(path, ["v(out)", "v-sweep"]), {"v(out)": [2.5, 1.5], "v-sweep": [4.0, 10.0]})

    def test_table_without_a_column(self):
        with self.assertRaises(BadData):
            figures.read_table(self.file("v-sweep v(out)\n4 2.5\n"), ["v(node)"])

    def test_garbled_table(self):
        with self.assertRaises(BadData):
            figures.read_table(self.file("v-sweep v(out)\n4 2.5\n5 nan\n"), ["v(out)"])
        with self.assertRaises(BadData):
            figures.read_table(self.file("v-sweep v(out)\n4 2.5\n5\n"), ["v(out)"])
        with self.assertRaises(BadData):
            figures.read_table(self.file("v-sweep v(out)\n4 2,5\n"), ["v(out)"])

    def test_missing_file(self):
        with self.assertRaises(BadData):
            figures.read_table("/nonexistent/transfer.txt", ["v(out)"])
        with self.assertRaises(BadData):
            figures.read_values("/nonexistent/drift.dat")

    def test_values(self):
        self.assertEqual(figures.read_values(self.file("code 39\nisite 2e-05\n")), {"code": 39.0, "isite": 2e-05})
        for text in ("code\n", "code 39\ncode 40\n", "", "code thirty\n"):
            with self.assertRaises(BadData):
                figures.read_values(self.file(text))

    def test_rows(self):
        rows = figures.read_rows(self.file("vdd temp\n3.0 0\n3.6 85\n"), ["vdd", "temp"])
        self.assertEqual(rows, [{"vdd": 3.0, "temp": 0.0}, {"vdd": 3.6, "temp": 85.0}])
        for text in ("temp vdd\n3.0 0\n", "vdd temp\n", "vdd temp\n3.0\n"):
            with self.assertRaises(BadData):
                figures.read_rows(self.file(text), ["vdd", "temp"])


if __name__ == "__main__":
    unittest.main()
