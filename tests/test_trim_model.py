#------------------------------------------------------------------------------
# test_trim_model.py  Trim model figures and the search on the model
#------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import tempfile
import unittest

from meas import model_bench, trim_model
from meas.figures import BadData

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "trim_model")
KEEPER = 0.4
OUTI_HIGH = 3.0


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Scratch(unittest.TestCase):

    def scratch(self, name, *edits):
        text = case_text(name)
        for old, new in edits:
            self.assertIn(old, text)
            text = text.replace(old, new, 1)
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


# ---- comparator offsets from trim_comp.sp

class Comparator(Scratch):

    def test_known_answer(self):
        found = model_bench.comparator_parameters(os.path.join(CASES, "trim_comp.dat"))
        self.assertAlmostEqual(found["cmp_offset"], -50e-6, places=12)
        self.assertAlmostEqual(found["cmp_dynamic"], 75e-6, places=12)

    def test_failed_states(self):
        for old, new in (("trimmed 1", "trimmed 0"), ("regulated 1", "regulated 0"),
                         ("undecided 0", "undecided 1"), ("edge 0", "edge 1"),
                         ("trip_held -5E-05", "trip_held 1e30")):
            with self.subTest(new=new):
                with self.assertRaises(BadData):
                    model_bench.comparator_parameters(self.scratch("trim_comp.dat", (old, new)))

    def test_missing_or_garbled(self):
        with self.assertRaises(BadData):
            model_bench.comparator_parameters(os.path.join(CASES, "no_such.dat"))
        for old, new in (("trip_driven 2.5E-05\n", ""), ("trip_driven 2.5E-05", "trip_driven 2.5E-05 V"),
                         ("trip_driven 2.5E-05", "trip_driven 2,5E-05")):
            with self.subTest(new=new):
                with self.assertRaises(BadData):
                    model_bench.comparator_parameters(self.scratch("trim_comp.dat", (old, new)))


# ---- the search's printout and the errors

class Search(Scratch):

    def test_read_known(self):
        found = trim_model.read_search(case_text("search.txt"))
        self.assertEqual(found["code"], 41)
        self.assertEqual(found["clip"], 0)
        self.assertEqual((found["out_6p5"], found["out_7"], found["out_7p5"], found["out_mid"]),
                         (2.1, 2.01, 1.9, 2.3))

    def test_read_garbled(self):
        for old, new in (("out_mid = 2.300000000e+00\n", ""), ("code = 41", "code = 64"),
                         ("code = 41", "code = 40.5"), ("clip = 0", "clip = x"),
                         ("out_7 = 2.010000000e+00", "out_7 = 2.01 V"),
                         ("out_7 = 2.010000000e+00", "out_7 = 2.01\nout_7 = 2.02")):
            with self.subTest(new=new):
                text = case_text("search.txt")
                self.assertIn(old, text)
                with self.assertRaises(BadData):
                    trim_model.read_search(text.replace(old, new, 1))

    def test_errors_known(self):
        found = trim_model.read_search(case_text("search.txt"))
        error, pretrim, slope = trim_model.site_errors(found, KEEPER, OUTI_HIGH)
        self.assertAlmostEqual(slope, 0.2, places=12)
        self.assertAlmostEqual(error, -0.05, places=9)
        self.assertAlmostEqual(pretrim, -1.5, places=9)

    def test_error_sign_follows_out(self):
        found = trim_model.read_search(case_text("search.txt").replace("out_7 = 2.010", "out_7 = 1.990"))
        error, _, _ = trim_model.site_errors(found, KEEPER, OUTI_HIGH)
        self.assertAlmostEqual(error, 0.05, places=9)

    def test_no_reading(self):
        for name, value in (("out_7p5", KEEPER), ("out_6p5", OUTI_HIGH), ("out_6p5", 1.8)):
            with self.subTest(name=name, value=value):
                found = trim_model.read_search(case_text("search.txt"))
                found[name] = value
                error, pretrim, _ = trim_model.site_errors(found, KEEPER, OUTI_HIGH)
                self.assertEqual((error, pretrim), (trim_model.FAIL_PH, trim_model.FAIL_PH))

    def test_worst_both_orders(self):
        self.assertEqual(trim_model.worst([0.05, -0.12, 0.03]), 0.12)
        self.assertEqual(trim_model.worst([-0.03, 0.12, -0.05]), 0.12)
        self.assertEqual(trim_model.worst([0.12, -0.05]), 0.12)
        with self.assertRaises(BadData):
            trim_model.worst([])


# ---- trim_ctrl on the model in Icarus, against the equations worked out again

ROUND = {"vref": 0.9735, "site": (3.2e-4, 0.5), "m1": 5e-6, "vgp": 0.3, "m2": (5e-5, 0.7),
         "pedestal": 30e-6, "unit": 1e-6}


def drain(beta, vth, drive):
    width = 2.0 * 1.380649e-23 * 300.15 / 1.602176634e-19
    if drive - vth > 40.0 * width:
        overdrive = drive - vth
    else:
        overdrive = width * math.log1p(math.exp((drive - vth) / width))
    return 0.5 * beta * overdrive ** 2


def round_out(ph, code, offset):
    gate = ROUND["vref"] - 0.053 * (ph - 7.5) - offset
    current = drain(*ROUND["site"], gate) - ROUND["m1"] - (ROUND["pedestal"] - code * ROUND["unit"])
    if current <= 0:
        return KEEPER
    if current >= drain(*ROUND["m2"], OUTI_HIGH - ROUND["vgp"]):
        return OUTI_HIGH
    low, high = KEEPER - ROUND["vgp"], OUTI_HIGH - ROUND["vgp"]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if drain(*ROUND["m2"], middle) < current:
            low = middle
        else:
            high = middle
    return ROUND["vgp"] + 0.5 * (low + high)


def round_code(offset, comparator):
    code = 0
    for bit in reversed(range(6)):
        code |= 1 << bit
        if round_out(7.0, code, offset) > trim_model.V7 + trim_model.HALF_LSB + comparator:
            code &= ~(1 << bit)
    return code


class Icarus(Scratch):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.image = trim_model.compile_search(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def search(self, params, offset):
        return trim_model.run_search(self.folder, self.image, params, offset)

    def check(self, found, offset, comparator):
        code = round_code(offset, comparator)
        self.assertEqual(found["code"], code)
        self.assertEqual(found["clip"], int(code in (0, 63)))
        for name, ph in (("out_6p5", 6.5), ("out_7", 7.0), ("out_7p5", 7.5)):
            self.assertAlmostEqual(found[name], round_out(ph, code, offset), places=8)
        self.assertAlmostEqual(found["out_mid"], round_out(7.0, 32, offset), places=8)

    def test_nominal_code_20(self):
        found = self.search(os.path.join(CASES, "round.params"), 0.0)
        self.assertEqual(found["code"], 20)
        self.check(found, 0.0, 0.0)
        error, _, _ = trim_model.site_errors(found, KEEPER, OUTI_HIGH)
        self.assertLess(abs(error), 1e-3)

    def test_sensor_offsets(self):
        for offset in trim_model.OFFSETS:
            with self.subTest(offset=offset):
                self.check(self.search(os.path.join(CASES, "round.params"), offset), offset, 0.0)

    def test_comparator_offset_moves_the_code(self):
        params = self.scratch("round.params", ("cmp_offset    0", "cmp_offset    0.012"),
                              ("cmp_dynamic   0", "cmp_dynamic   0.003"))
        found = self.search(params, 0.0)
        self.assertEqual(found["code"], 21)
        self.check(found, 0.0, 0.015)

    def test_clip_at_the_bottom(self):
        found = self.search(os.path.join(CASES, "round.params"), -0.3)
        self.assertEqual((found["code"], found["clip"]), (0, 1))
        self.check(found, -0.3, 0.0)

    def test_bad_parameter_file_stops(self):
        params = self.scratch("round.params", ("vgp           0.3\n", ""))
        with self.assertRaises(trim_model.RunFailed):
            self.search(params, 0.0)


if __name__ == "__main__":
    unittest.main()
