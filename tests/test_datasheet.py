#------------------------------------------------------------------------------
# test_datasheet.py  Offset table and drift grid of the datasheet
#------------------------------------------------------------------------------
import os
import shutil
import tempfile
import unittest

from meas import datasheet
from meas.figures import BadData

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
OFFSETS = os.path.join(CASES, "datasheet")
DRIFT = os.path.join(CASES, "drift")


def result(voff, gain, inl):
    return {"voff": voff, "code": 0, "range": (4.0, 10.0) if gain is not None else (4.0, 9.0),
            "gain": gain, "inl": inl}


class Offsets(unittest.TestCase):

    def test_known_answer(self):
        results = [datasheet.offset_figures(sensor) for sensor in datasheet.read_offsets(OFFSETS)]
        self.assertEqual([r["voff"] for r in results], [-0.15, 0.0, 0.15])
        self.assertEqual(results[0]["range"], (4.0, 9.0))
        self.assertIsNone(results[0]["gain"])
        self.assertAlmostEqual(results[1]["gain"], 3.0, places=6)
        self.assertAlmostEqual(results[1]["inl"], 0.5, delta=0.01)
        self.assertAlmostEqual(results[2]["gain"], 2.0, places=6)
        self.assertEqual(datasheet.offset_window({"tt": results}), (0.0, 0.0))

    def test_window_is_the_run_around_zero(self):
        sweep = [result(-0.06, 2.9, 0.8), result(-0.03, 2.8, 0.9), result(0.0, 3.0, 0.5),
                 result(0.03, 2.75, 0.95), result(0.06, 2.6, 1.5)]
        self.assertEqual(datasheet.offset_window({"tt": sweep}), (-0.06, 0.03))

    def test_the_worst_corner_sets_the_window_in_either_order(self):
        wide = [result(-0.03, 3.0, 0.5), result(0.0, 3.0, 0.5), result(0.03, 3.0, 0.5)]
        narrow = [result(-0.03, 2.5, 0.5), result(0.0, 3.0, 0.5), result(0.03, 3.0, 1.2)]
        self.assertEqual(datasheet.offset_window({"a": wide, "b": narrow}), (0.0, 0.0))
        self.assertEqual(datasheet.offset_window({"b": narrow, "a": wide}), (0.0, 0.0))
        self.assertEqual(datasheet.offset_window({"a": list(reversed(wide))}), (-0.03, 0.03))

    def test_a_gap_ends_the_window(self):
        sweep = [result(-0.06, 3.0, 0.5), result(-0.03, None, None), result(0.0, 3.0, 0.5)]
        self.assertEqual(datasheet.offset_window({"tt": sweep}), (0.0, 0.0))

    def test_a_nominal_miss_gives_no_window(self):
        sweep = [result(-0.03, 3.0, 0.5), result(0.0, 2.6, 0.5), result(0.03, 3.0, 0.5)]
        self.assertIsNone(datasheet.offset_window({"tt": sweep}))

    def test_corners_with_other_offsets_fail(self):
        one = [result(0.0, 3.0, 0.5), result(0.03, 3.0, 0.5)]
        other = [result(0.0, 3.0, 0.5), result(0.06, 3.0, 0.5)]
        with self.assertRaises(BadData):
            datasheet.offset_window({"a": one, "b": other})

    def test_a_sweep_without_zero_fails(self):
        with self.assertRaises(BadData):
            datasheet.offset_window({"tt": [result(0.03, 3.0, 0.5)]})

    def test_a_missing_sensor_file_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(os.path.join(OFFSETS, "offsets.dat"), folder)
        shutil.copy(os.path.join(OFFSETS, "offsets_0.txt"), folder)
        with self.assertRaises(BadData):
            datasheet.read_offsets(folder)

    def test_a_garbled_list_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "offsets.dat"), "w") as handle:
            handle.write("index voff code\n0 -0.15\n")
        with self.assertRaises(BadData):
            datasheet.read_offsets(folder)


class Drift(unittest.TestCase):

    def test_known_answer(self):
        grid = {(vdd, temp): change for vdd, temp, change in datasheet.drift_grid(DRIFT)}
        self.assertEqual(len(grid), 9)
        self.assertAlmostEqual(grid[(3.3, 27)], 0.0)
        # 24 mV up at 3.6 V, 85 C is a reading 0.15 pH low at 160 mV/pH, 16 mV down at 3.0 V, 0 C 0.1 pH high
        self.assertAlmostEqual(grid[(3.6, 85)], -0.15, places=4)
        self.assertAlmostEqual(grid[(3.0, 0)], 0.10, places=4)

    def test_a_missing_grid_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(os.path.join(DRIFT, "drift_sens.txt"), folder)
        with self.assertRaises(BadData):
            datasheet.drift_grid(folder)


class Command(unittest.TestCase):

    def test_a_missing_run_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        self.assertEqual(datasheet.main(["datasheet", folder, folder, folder]), 1)


if __name__ == "__main__":
    unittest.main()
