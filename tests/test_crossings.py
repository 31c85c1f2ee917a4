#------------------------------------------------------------------------------
# test_crossings.py  Corner table of the crossing runs
#------------------------------------------------------------------------------
import contextlib
import io
import os
import shutil
import tempfile
import unittest

from meas import crossings

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "crossings", "values.csv")
CORNERS = "ss_cold,ff_hot_low"


def run(*argv):
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = crossings.main(["crossings", *argv])
    return status, printed.getvalue().splitlines(), errors.getvalue()


class Table(unittest.TestCase):

    def edited(self, old, new):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(CASE) as handle:
            text = handle.read()
        self.assertIn(old, text)
        path = os.path.join(folder, "values.csv")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, 1))
        return path

    def test_known_answer(self):
        status, lines, _ = run(CASE, CORNERS)
        self.assertEqual(status, 0)
        self.assertEqual(lines[0].split(), ["row", "unit", "ss_cold", "ff_hot_low"])
        self.assertEqual(lines[1].split(), ["mux_on_resistance", "ohm", "167.3", "156.4"])
        self.assertEqual(lines[2].split(), ["span_out_ph4", "V", "2.531", "2.784"])
        self.assertEqual(len(lines), 3)

    def test_a_point_of_a_row_gets_its_own_line(self):
        path = self.edited("span_out_ph4,ff_hot_low,2.7839,V,schematic",
                           "span_out_ph4,ff_hot_low,2.7839,V,schematic\n"
                           "span_out_ph4,ss_cold vbias_v=2.02,2.5,V,schematic\n"
                           "span_out_ph4,ff_hot_low vbias_v=2.02,2.8,V,schematic")
        status, lines, _ = run(path, CORNERS)
        self.assertEqual(status, 0)
        self.assertEqual(lines[3].split(), ["span_out_ph4", "vbias_v=2.02", "V", "2.5", "2.8"])

    def test_a_point_at_a_corner_not_asked_for_fails(self):
        path = self.edited("span_out_ph4,ff_hot_low,2.7839,V,schematic",
                           "span_out_ph4,ff_hot_low,2.7839,V,schematic\n"
                           "span_out_ph4,tt vbias_v=2.02,2.5,V,schematic")
        status, _, errors = run(path, CORNERS)
        self.assertEqual(status, 1)
        self.assertIn("'tt' was not asked for", errors)

    def test_corners_follow_the_order_asked(self):
        status, lines, _ = run(CASE, "ff_hot_low,ss_cold")
        self.assertEqual(status, 0)
        self.assertEqual(lines[1].split(), ["mux_on_resistance", "ohm", "156.4", "167.3"])

    def test_a_corner_with_no_value_is_shown_and_fails(self):
        status, lines, errors = run(CASE, CORNERS + ",sf_typ")
        self.assertEqual(status, 1)
        self.assertEqual(lines[1].split()[-1], crossings.MISSING)
        self.assertIn("2 cells", errors)

    def test_a_value_that_is_no_number_fails(self):
        path = self.edited("2.7839", "none")
        status, lines, _ = run(path, CORNERS)
        self.assertEqual(status, 1)
        self.assertEqual(lines[2].split()[-1], crossings.MISSING)

    def test_a_corner_not_asked_for_fails(self):
        status, lines, _ = run(CASE, "ss_cold")
        self.assertEqual(status, 1)
        self.assertEqual(lines, [])

    def test_a_value_given_twice_fails(self):
        path = self.edited("ff_hot_low,156.4", "ss_cold,156.4")
        self.assertEqual(run(path, CORNERS)[0], 1)

    def test_a_short_line_fails(self):
        path = self.edited("ohm,schematic", "ohm")
        self.assertEqual(run(path, CORNERS)[0], 1)

    def test_a_wrong_header_fails(self):
        path = self.edited("row,where", "name,where")
        self.assertEqual(run(path, CORNERS)[0], 1)

    def test_a_missing_file_fails(self):
        self.assertEqual(run(CASE + ".absent", CORNERS)[0], 1)

    def test_no_corner_is_a_usage_error(self):
        self.assertEqual(run(CASE, ",")[0], 2)


if __name__ == "__main__":
    unittest.main()
