#------------------------------------------------------------------------------
# test_logic.py  Icarus driver of the logic benches, on stand-in testbenches
#------------------------------------------------------------------------------
import contextlib
import io
import os
import re
import shutil
import statistics
import tempfile
import unittest

from meas import logic

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "logic")
ROUND = os.path.join(CASES, "round.params")
FAKE = [os.path.join(CASES, "fake_bench.sv")]
UNIT = 1e-6


def values(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split("#")[0].split()
            if len(parts) == 2:
                found[parts[0]] = float(parts[1])
    return found


class Case(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def params(self, mode=0, drop=None):
        path = os.path.join(self.folder, "base.params")
        with open(ROUND) as handle:
            text = handle.read()
        text = text.replace("mode          0", f"mode          {mode}")
        if drop:
            text = re.sub(rf"(?m)^{drop} .*\n", "", text)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def bench(self, mode=0, count=3, sources=FAKE):
        return logic.bench(self.params(mode), self.folder, sources=sources, count=count)


# ---- draws ------------------------------------------------------------------------

class Draws(Case):

    def test_spread_of_each_draw(self):
        files = logic.draw(self.params(), self.folder, 200)
        self.assertEqual(len(files), 201)
        drawn = [values(path) for path in files[1:]]
        offsets = [entry["cmp_offset"] for entry in drawn]
        self.assertAlmostEqual(statistics.fmean(offsets), 1e-3, delta=0.2e-3)
        self.assertAlmostEqual(statistics.stdev(offsets), 0.9e-3, delta=0.135e-3)
        for name, units in (("dac_w0", 1), ("dac_w5", 32), ("dac_pedestal", 40)):
            spread = [entry[name] for entry in drawn]
            sigma = 0.005 * UNIT * units ** 0.5
            self.assertAlmostEqual(statistics.fmean(spread), units * UNIT, delta=0.25 * sigma)
            self.assertAlmostEqual(statistics.stdev(spread), sigma, delta=0.15 * sigma, msg=name)

    def test_other_lines_copied_once(self):
        files = logic.draw(self.params(), self.folder, 2)
        for path in files[1:]:
            entry = values(path)
            self.assertEqual(entry["vref"], 0.945)
            self.assertEqual(entry["cmp_dynamic"], 0.5e-3)
            with open(path) as handle:
                text = handle.read()
            self.assertEqual(len(re.findall(r"(?m)^dac_w3 ", text)), 1)
            self.assertEqual(len(re.findall(r"(?m)^cmp_offset ", text)), 1)

    def test_same_draws_every_run(self):
        first = [values(path) for path in logic.draw(self.params(), self.folder, 3)[1:]]
        second = [values(path) for path in logic.draw(self.params(), self.folder, 3)[1:]]
        self.assertEqual(first, second)
        self.assertNotEqual(first[0]["dac_w4"], first[1]["dac_w4"])

    def test_missing_name_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.draw(self.params(drop="dac_w2"), self.folder, 2)

    def test_missing_file_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.draw(os.path.join(self.folder, "none.params"), self.folder, 2)


# ---- logic bench ------------------------------------------------------------------

class Bench(Case):

    def test_sums_over_draws(self):
        totals, codes = self.bench()
        self.assertEqual(totals["draws"], 4)
        self.assertEqual(totals["failures"], 0 + 1 + 2 + 3)
        self.assertEqual(totals["checks"], 40)
        self.assertEqual(codes, [60, 61, 62, 63])

    def test_smallest_rise_in_both_orders(self):
        falling, _ = self.bench(mode=0)
        rising, _ = self.bench(mode=1)
        self.assertEqual(falling["rise_min_mv"], 370.0)
        self.assertEqual(rising["rise_min_mv"], 300.0)

    def test_fatal_fails(self):
        with self.assertRaises(logic.BenchError):
            self.bench(mode=2)

    def test_missing_count_fails(self):
        with self.assertRaises(logic.BenchError):
            self.bench(mode=3)

    def test_garbled_values_fail(self):
        for mode in (4, 5, 6):
            with self.subTest(mode=mode), self.assertRaises(logic.BenchError):
                self.bench(mode=mode)

    def test_compile_error_fails(self):
        with self.assertRaises(logic.BenchError):
            self.bench(sources=[os.path.join(CASES, "broken_bench.sv")])

    def test_missing_source_fails(self):
        with self.assertRaises(logic.BenchError):
            self.bench(sources=[os.path.join(CASES, "none.sv")])


# ---- reset bench and command line ----------------------------------------------------

class Reset(Case):

    def test_count(self):
        found = logic.reset(self.folder, [os.path.join(CASES, "reset_three.sv")])
        self.assertEqual(found, {"unknowns": 3, "checks": 50})

    def test_silent_bench_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.reset(self.folder, [os.path.join(CASES, "reset_silent.sv")])


class CommandLine(Case):

    def run_main(self, *arguments):
        printed, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
            status = logic.main(["logic", *arguments])
        return status, printed.getvalue()

    def test_missing_params_exits_nonzero(self):
        status, printed = self.run_main("bench", os.path.join(self.folder, "none.params"), self.folder)
        self.assertEqual(status, 1)
        self.assertNotIn("failures", printed)

    def test_missing_folder_exits_nonzero(self):
        status, _ = self.run_main("reset", os.path.join(self.folder, "none"))
        self.assertEqual(status, 1)

    def test_unknown_bench_exits_nonzero(self):
        status, _ = self.run_main("timing", self.folder)
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
