#------------------------------------------------------------------------------
# test_post.py  Bench figures from the synthetic cases
#------------------------------------------------------------------------------
import contextlib
import io
import os
import shutil
import tempfile
import unittest

from meas import post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def run(bench, folder):
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = post.main(["post", bench, folder])
    figures = {}
    for line in printed.getvalue().splitlines():
        if " = " in line and not line.startswith("note:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


class Copy:
    """A scratch copy of one case folder."""

    def __init__(self, bench):
        self.folder = tempfile.mkdtemp()
        for name in os.listdir(os.path.join(CASES, bench)):
            shutil.copy(os.path.join(CASES, bench, name), self.folder)

    def edit(self, name, old, new):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            text = handle.read()
        assert old in text, (name, old)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, 1))

    def remove(self, name):
        os.unlink(os.path.join(self.folder, name))

    def close(self):
        shutil.rmtree(self.folder)


class Case(unittest.TestCase):

    def copy(self, bench):
        copy = Copy(bench)
        self.addCleanup(copy.close)
        return copy

    def assertFails(self, bench, folder):
        status, _ = run(bench, folder)
        self.assertEqual(status, 1)

    def assertEditFails(self, bench, name, old, new):
        copy = self.copy(bench)
        copy.edit(name, old, new)
        self.assertFails(bench, copy.folder)

    def assertLostPointFails(self, bench, name):
        """NODE 20 mV off VDSREF at one point prints the failing gain and nonlinearity."""
        copy = self.copy(bench)
        copy.edit(name, "7.500000000e-01", "7.700000000e-01")
        status, found = run(bench, copy.folder)
        self.assertEqual(status, 0)
        self.assertEqual((found["gain_vv"], found["inl_pct"]), (0.0, 100.0))


class Transfer(Case):

    def test_known_answer(self):
        status, found = run("transfer", os.path.join(CASES, "transfer"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["gain_vv"], 3.0, places=4)
        self.assertAlmostEqual(found["sens_mv_ph"], 159.0, places=2)
        self.assertAlmostEqual(found["inl_pct"], 0.5, places=3)
        self.assertEqual((found["phlow_m150"], found["phhigh_m150"]), (4.0, 9.0))
        self.assertEqual(found["gain_m150_vv"], 0.0)
        self.assertAlmostEqual(found["gain_p150_vv"], 2.0, places=4)
        self.assertAlmostEqual(found["half_lsb_p150_ph"], 0.010 / 0.106, places=4)

    def test_half_lsb_either_step(self):
        copy = self.copy("transfer")
        copy.edit("transfer_p150.dat", "out_other 1.984", "out_other 2.024")
        status, found = run("transfer", copy.folder)
        self.assertAlmostEqual(found["half_lsb_p150_ph"], 0.010 / 0.106, places=4)
        copy = self.copy("transfer")
        copy.edit("transfer_p150.dat", "out_other 1.984\n", "")
        self.assertFails("transfer", copy.folder)

    def test_a_lost_point_prints_failing_values(self):
        self.assertLostPointFails("transfer", "transfer_nom.txt")

    def test_garbled_or_missing_input_fails(self):
        self.assertEditFails("transfer", "transfer_nom.txt", "v(xch.node)", "v(node)")
        self.assertEditFails("transfer", "transfer_nom.dat", "code 39", "code 3g")
        copy = self.copy("transfer")
        copy.remove("transfer_p150.txt")
        self.assertFails("transfer", copy.folder)


class Transfer27(Case):

    def test_known_answer(self):
        status, found = run("transfer27", os.path.join(CASES, "transfer27"))
        self.assertEqual(status, 0)
        self.assertEqual(found["code"], 40.0)
        self.assertAlmostEqual(found["gain_vv"], 2.8, places=4)
        self.assertAlmostEqual(found["inl_pct"], 1.0, places=3)

    def test_a_lost_point_prints_failing_values(self):
        self.assertLostPointFails("transfer27", "transfer27.txt")

    def test_sweep_at_another_supply_fails(self):
        self.assertEditFails("transfer27", "transfer27.dat", "vdd 3", "vdd 3.3")

    def test_garbled_or_missing_input_fails(self):
        self.assertEditFails("transfer27", "transfer27.txt", "v(xs0.gs)", "v(gs)")
        self.assertEditFails("transfer27", "transfer27.dat", "temp 0", "temp O")
        copy = self.copy("transfer27")
        copy.remove("transfer27.dat")
        self.assertFails("transfer27", copy.folder)


class Drift(Case):

    def test_known_answer(self):
        status, found = run("drift", os.path.join(CASES, "drift"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["sens_mv_ph"], 160.0, places=3)
        self.assertAlmostEqual(found["drift_ph"], 0.15, places=6)

    def test_worst_in_the_other_order(self):
        copy = self.copy("drift")
        copy.edit("drift_grid.dat", "3.0 0 1.984000", "3.0 0 1.960000")
        status, found = run("drift", copy.folder)
        self.assertAlmostEqual(found["drift_ph"], 0.25, places=6)

    def test_incomplete_grid_fails(self):
        copy = self.copy("drift")
        copy.edit("drift_grid.dat", "3.6 85", "3.6 86")
        self.assertFails("drift", copy.folder)

    def test_offset_sensors(self):
        status, found = run("drift", os.path.join(CASES, "drift"))
        self.assertAlmostEqual(found["drift_m150_ph"], 0.2, places=6)
        self.assertAlmostEqual(found["drift_p150_ph"], 0.25, places=6)

    def test_missing_offset_grid_fails(self):
        copy = self.copy("drift")
        copy.remove("drift_grid_p150.dat")
        self.assertFails("drift", copy.folder)


class Settle(Case):

    def test_known_answer_both_orders(self):
        status, found = run("settle", os.path.join(CASES, "settle"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["err_up_ph"], 0.01, places=6)
        self.assertAlmostEqual(found["err_down_ph"], 0.02, places=6)
        self.assertAlmostEqual(found["err_ph"], 0.02, places=6)
        copy = self.copy("settle")
        copy.edit("settle.dat", "after_up 1.5216", "after_up 1.5248")
        copy.edit("settle.dat", "after_down 2.4768", "after_down 2.4784")
        status, found = run("settle", copy.folder)
        self.assertAlmostEqual(found["err_ph"], 0.03, places=6)

    def test_a_measure_that_did_not_run_fails(self):
        copy = self.copy("settle")
        copy.edit("settle.dat", "after_down 2.4768", "after_down 1e+30")
        self.assertFails("settle", copy.folder)

    def test_swapped_sites_print_a_failing_value(self):
        copy = self.copy("settle")
        copy.edit("settle.dat", "out_1 2.48", "out_1 1.40")
        status, found = run("settle", copy.folder)
        self.assertEqual(found["err_ph"], 99.0)


class Power(Case):

    def test_known_answer(self):
        status, found = run("power", os.path.join(CASES, "power"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["power_mw"], 0.41, places=6)
        copy = self.copy("power")
        copy.edit("power.dat", "power_10 3.8e-4", "power_10 4.5e-4")
        self.assertAlmostEqual(run("power", copy.folder)[1]["power_mw"], 0.45, places=6)

    def test_missing_point_fails(self):
        copy = self.copy("power")
        copy.edit("power.dat", "power_7 3.9e-4\n", "")
        self.assertFails("power", copy.folder)


class Loop(Case):

    def test_known_answer(self):
        status, found = run("loop", os.path.join(CASES, "loop"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["pm_deg"], 62.0, places=6)
        self.assertAlmostEqual(found["gm_db"], 12.0, places=6)

    def test_worst_in_the_other_order(self):
        copy = self.copy("loop")
        copy.edit("loop_states.dat", "4 39 0.75 0.75 2.5 3.3 1.1 80 1.3e5 -100 5e6 -20", "4 39 0.75 0.75 2.5 3.3 1.1 80 1.3e5 -140 5e6 -8")
        status, found = run("loop", copy.folder)
        self.assertAlmostEqual(found["pm_deg"], 40.0, places=6)
        self.assertAlmostEqual(found["gm_db"], 8.0, places=6)

    def test_a_lost_state_prints_zero(self):
        copy = self.copy("loop")
        copy.edit("loop_states.dat", "7 63 0.75 0.75 2.6", "7 63 0.80 0.75 2.6")
        status, found = run("loop", copy.folder)
        self.assertEqual((found["pm_deg"], found["gm_db"]), (0.0, 0.0))

    def test_keeper_held_state_prints_zero(self):
        copy = self.copy("loop")
        copy.edit("loop_states.dat", "7 0 0.75 0.75 1.3", "7 0 0.75 0.75 0.4")
        status, found = run("loop", copy.folder)
        self.assertEqual((found["pm_deg"], found["gm_db"]), (0.0, 0.0))

    def test_short_or_garbled_input_fails(self):
        copy = self.copy("loop")
        copy.edit("loop_states.dat", "7 63 0.75 0.75 2.6 3.3 1.1 80 1.3e5 -97 4e6 -12 -90\n", "")
        self.assertFails("loop", copy.folder)
        copy = self.copy("loop")
        copy.edit("loop_states.dat", "-95", "-9S")
        self.assertFails("loop", copy.folder)


class Operating(Case):

    def test_known_answer(self):
        status, found = run("operating", os.path.join(CASES, "operating"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["c_pct"], 15.0, places=6)
        self.assertAlmostEqual(found["site_replica"], 4.0, places=6)
        self.assertAlmostEqual(found["replica_copy"], 5.0 / 2.125, places=4)
        self.assertAlmostEqual(found["copy_m2"], 0.125, places=6)
        self.assertAlmostEqual(found["margin_mv"], 62.0, places=6)
        self.assertAlmostEqual(found["gain_vv"], 3.0, places=6)
        self.assertAlmostEqual(found["inl_pct"], 0.0, places=6)

    def test_worst_margin_in_either_place(self):
        copy = self.copy("operating")
        copy.edit("operating_margins.dat", "4 core.xm1 0.5 0.2", "4 core.xm1 0.23 0.2")
        status, found = run("operating", copy.folder)
        self.assertAlmostEqual(found["margin_mv"], 30.0, places=6)
        copy = self.copy("operating")
        copy.edit("operating_margins.dat", "10 ota.xmps 0.5 0.2", "10 ota.xmps 0.23 0.2")
        status, found = run("operating", copy.folder)
        self.assertAlmostEqual(found["margin_mv"], 30.0, places=6)

    def test_keeper_held_point_prints_failing_values(self):
        copy = self.copy("operating")
        copy.edit("operating.dat", "outi 2.0", "outi 0.4")
        status, found = run("operating", copy.folder)
        self.assertEqual(status, 0)
        self.assertEqual((found["c_pct"], found["gain_vv"], found["inl_pct"]), (100.0, 0.0, 100.0))
        self.assertLess(found["margin_mv"], 0)

    def test_short_or_garbled_input_fails(self):
        copy = self.copy("operating")
        copy.edit("operating_margins.dat", "10 ota.xmps 0.5 0.2\n", "")
        self.assertFails("operating", copy.folder)
        copy = self.copy("operating")
        copy.edit("operating.dat", "im2 1.7e-05", "im2 1.7e-O5")
        self.assertFails("operating", copy.folder)
        copy = self.copy("operating")
        copy.remove("operating_sweep.txt")
        self.assertFails("operating", copy.folder)

class Readout(Case):
    FIRST = "4.000000000e+00 2.508800000e+00 1.130500000e+00 7.490000000e-01 7.500000000e-01 3.500000000e-01"
    LAST = "1.000000000e+01 1.491200000e+00 8.125000000e-01 7.490000000e-01 7.500000000e-01 3.500000000e-01"

    def test_known_answer(self):
        status, found = run("readout", os.path.join(CASES, "readout"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["gain_vv"], 3.2, places=6)
        self.assertAlmostEqual(found["trim_ua"], -1.25, places=6)
        self.assertAlmostEqual(found["m2_margin_v"], 0.4912, places=6)

    def test_m2_off_at_either_end_prints_zero(self):
        for row, vgp, margin in ((self.FIRST, "1.800000000e+00", 0.0588), (self.LAST, "8.000000000e-01", 0.0412)):
            copy = self.copy("readout")
            copy.edit("readout.txt", row, row.replace("3.500000000e-01", vgp))
            status, found = run("readout", copy.folder)
            self.assertEqual(status, 0)
            self.assertAlmostEqual(found["m2_margin_v"], margin, places=6)
            self.assertEqual(found["gain_vv"], 0.0)

    def test_node_off_vdsref_prints_zero(self):
        copy = self.copy("readout")
        copy.edit("readout.txt", self.LAST, self.LAST.replace("7.490000000e-01", "7.350000000e-01", 1))
        status, found = run("readout", copy.folder)
        self.assertEqual((status, found["gain_vv"]), (0, 0.0))

    def test_garbled_or_missing_input_fails(self):
        copy = self.copy("readout")
        copy.remove("readout.dat")
        self.assertFails("readout", copy.folder)
        copy = self.copy("readout")
        copy.edit("readout.txt", "vgp", "v(vgp)")
        self.assertFails("readout", copy.folder)
        copy = self.copy("readout")
        copy.edit("readout.txt", "2.508800000e+00", "2.5088OOOOOe+00")
        self.assertFails("readout", copy.folder)


class Usage(unittest.TestCase):

    def test_unknown_bench_or_no_folder(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(post.main(["post", "nobench", CASES]), 2)
            self.assertEqual(post.main(["post"]), 2)


if __name__ == "__main__":
    unittest.main()
