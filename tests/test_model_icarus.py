#------------------------------------------------------------------------------
# test_model_icarus.py  Channel model equations in Icarus, round numbers
#------------------------------------------------------------------------------
import contextlib
import io
import math
import os
import shutil
import subprocess
import tempfile
import unittest

from meas import model_bench
from meas.figures import BadData

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
ROUND = os.path.join(CASES, "round.params")
TGT = 2.009


def round_out(ph, code, temp_c=27.0, offset=0.0, site_open=False):
    """OUT of the round-number channel, worked out again for the test."""
    gate = 0.9735 - 0.053 * (temp_c + 273.15) / 300.15 * (ph - 7.5)
    width = 2.0 * 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    site = 0.0 if site_open else 1e-4 * (width * math.log(1.0 + math.exp((gate - 0.5) / width))) ** 2
    m2 = site - 5e-6 - (30e-6 - code * 1e-6)
    if m2 <= 0:
        return 0.4
    overdrive = math.sqrt(m2 / 1e-5)
    return min(0.3 + 0.7 + width * math.log(math.expm1(overdrive / width)), 3.0)


def round_code(temp_c=27.0, offset=0.0, site_open=False):
    code = 0
    for bit in reversed(range(6)):
        code |= 1 << bit
        if round_out(7.0, code, temp_c, site_open=site_open) > TGT + offset:
            code &= ~(1 << bit)
    return code


class Icarus(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.image = os.path.join(cls.folder, "transfer_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", cls.image] + model_bench.MODEL, check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def params(self, old=None, new=None, extra=""):
        with open(ROUND) as handle:
            text = handle.read()
        if old is not None:
            self.assertIn(old, text)
            text = text.replace(old, new, 1)
        handle = tempfile.NamedTemporaryFile("w", suffix=".params", dir=self.folder, delete=False)
        handle.write(text + extra)
        handle.close()
        return handle.name

    def run_tb(self, params, *plusargs):
        table = os.path.join(self.folder, "transfer.txt")
        if os.path.exists(table):
            os.unlink(table)
        result = subprocess.run(["vvp", "-n", self.image, f"+params={params}", f"+table={table}", *plusargs],
                                capture_output=True, text=True)
        return result, table

    def transfer(self, params, *plusargs):
        result, table = self.run_tb(params, *plusargs)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        code = int(result.stdout.split("code = ")[1].split()[0])
        with open(table) as handle:
            rows = [[float(field) for field in line.split()] for line in handle.read().splitlines()[1:]]
        return code, rows

    def assertTransfer(self, rows, code, **kwargs):
        self.assertEqual(len(rows), 25)
        for ph, gate, out in rows:
            self.assertAlmostEqual(out, round_out(ph, code, **kwargs), delta=1e-6, msg=f"pH {ph}")

    def test_round_numbers(self):
        code, rows = self.transfer(ROUND)
        self.assertEqual(code, 20)
        self.assertEqual(code, round_code())
        self.assertAlmostEqual(rows[12][1], 1.0, delta=1e-9)
        self.assertAlmostEqual(rows[12][2], 2.0, delta=1e-4)
        self.assertAlmostEqual(rows[0][2], 1.0 + math.sqrt((1e-4 * 0.659 ** 2 - 15e-6) / 1e-5), delta=1e-4)
        self.assertEqual(rows[-1][2], 0.4)
        self.assertTransfer(rows, 20)

    def test_out_falls_as_ph_rises(self):
        rows = self.transfer(ROUND)[1]
        self.assertGreater(rows[0][2], rows[12][2])
        self.assertGreater(rows[0][1], rows[-1][1])

    def test_comparator_offset_moves_the_code(self):
        code, _ = self.transfer(self.params("cmp_offset    0", "cmp_offset    0.05"))
        self.assertEqual(code, 21)
        self.assertEqual(code, round_code(offset=0.05))

    def test_dynamic_offset_adds_to_the_static_one(self):
        code, _ = self.transfer(self.params("cmp_dynamic   0", "cmp_dynamic   0.05"))
        self.assertEqual(code, 21)
        code, _ = self.transfer(self.params("cmp_dynamic   0", "cmp_dynamic   -0.06", extra="\n"))
        self.assertEqual(code, round_code(offset=-0.06))

    def test_temperature_scales_the_surface_potential(self):
        code, rows = self.transfer(self.params("temp_c        27", "temp_c        87"))
        self.assertEqual(code, round_code(temp_c=87.0))
        self.assertEqual(code, 19)
        self.assertAlmostEqual(rows[0][1], 0.9735 + 0.053 * 360.15 / 300.15 * 3.5, delta=1e-9)
        self.assertTransfer(rows, code, temp_c=87.0)

    def test_open_site_leaves_no_ph_response(self):
        code, rows = self.transfer(ROUND, "+site_open")
        self.assertEqual(code, 45)
        self.assertEqual(code, round_code(site_open=True))
        self.assertTransfer(rows, code, site_open=True)

    def test_output_clamps_at_the_ota_limit(self):
        code, rows = self.transfer(self.params("outi_high     3.0", "outi_high     2.2"))
        self.assertEqual(rows[0][2], 2.2)

    def test_sensor_offset_lowers_the_gate(self):
        code, rows = self.transfer(ROUND, "+voff=0.1")
        self.assertAlmostEqual(rows[12][1], 0.9, delta=1e-9)

    def test_bench_reads_the_testbench(self):
        with contextlib.redirect_stdout(io.StringIO()):
            code, ph, gate, out = model_bench.model_transfer(self.folder, ROUND)
        self.assertEqual(code, 20)
        self.assertEqual(ph[0], 4.0)
        self.assertAlmostEqual(out[12], 2.0, delta=1e-4)

    def assertFatal(self, params, *plusargs):
        result, table = self.run_tb(params, *plusargs)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FATAL", result.stdout + result.stderr)
        self.assertFalse(os.path.exists(table))

    def test_missing_name_is_fatal(self):
        self.assertFatal(self.params("m2_theta      0\n", ""))

    def test_unknown_name_is_fatal(self):
        self.assertFatal(self.params(extra="m3_beta 1e-5\n"))

    def test_garbled_value_is_fatal(self):
        self.assertFatal(self.params("site_vth      0.5", "site_vth      0.5x"))
        self.assertFatal(self.params("site_vth      0.5", "site_vth      half"))

    def test_name_twice_is_fatal(self):
        self.assertFatal(self.params(extra="vgp 0.3\n"))

    def test_missing_file_is_fatal(self):
        self.assertFatal(os.path.join(self.folder, "none.params"))

    def test_bench_fails_on_a_fatal_model(self):
        with self.assertRaises(model_bench.RunFailed):
            model_bench.model_transfer(self.folder, self.params(extra="bogus 1\n"))

    def test_comment_and_blank_lines_are_read(self):
        code, _ = self.transfer(self.params("vgp           0.3", "\n  # gate\nvgp           0.3   # M2 gate\n"))
        self.assertEqual(code, 20)


if __name__ == "__main__":
    unittest.main()
