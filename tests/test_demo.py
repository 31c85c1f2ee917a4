#------------------------------------------------------------------------------
# test_demo.py  Site read-back of the demo table
#------------------------------------------------------------------------------
import unittest

from meas import demo
from meas.figures import BadData

# 160 mV/pH between the pH 6.5 and 7.5 sites; the pH 4 site reads 0.02 pH low
KNOWN = {"v7": 2.0, "out_239u": 2.0, "out_269u": 2.08, "out_299u": 1.92,
         "out_329u": 2.4832, "out_359u": 2.0016}


class Readings(unittest.TestCase):

    def test_known_answer(self):
        rows = demo.readings(KNOWN)
        self.assertEqual([row[0] for row in rows], [0, 1, 2, 3, 0])
        self.assertAlmostEqual(rows[1][4], 6.5, places=9)
        self.assertAlmostEqual(rows[3][4], 3.98, places=9)
        self.assertAlmostEqual(rows[3][5], -0.02, places=9)
        self.assertAlmostEqual(rows[4][5], -0.01, places=9)

    def test_swapped_sites_fail(self):
        swapped = dict(KNOWN, out_269u=1.92, out_299u=2.08)
        with self.assertRaises(BadData):
            demo.readings(swapped)

    def test_missing_and_unrun_fail(self):
        missing = {key: value for key, value in KNOWN.items() if key != "out_329u"}
        with self.assertRaises(BadData):
            demo.readings(missing)
        with self.assertRaises(BadData):
            demo.readings(dict(KNOWN, out_359u=1e30))


if __name__ == "__main__":
    unittest.main()
