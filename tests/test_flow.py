#------------------------------------------------------------------------------
# test_flow.py  Flow figures from a synthetic run folder
#------------------------------------------------------------------------------
import contextlib
import io
import os
import shutil
import tempfile
import unittest

from meas import flow

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")
ROUTE_REPORT = os.path.join("reports", flow.STAGE, "5_route_drc.rpt")
ROUTE_METRICS = os.path.join("logs", flow.STAGE, "5_2_route.json")


def run(folder):
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = flow.main(["flow", folder])
    found = {}
    for line in printed.getvalue().splitlines():
        if " = " in line and not line.startswith("note:"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return status, found


class Flow(unittest.TestCase):

    def copy(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        shutil.copytree(CASE, folder, dirs_exist_ok=True)
        return folder

    def edit(self, folder, name, old, new):
        path = os.path.join(folder, name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def assertFails(self, folder):
        status, found = run(folder)
        self.assertEqual(status, 1)
        self.assertEqual(found, {})

    # ---- known answer

    def test_known_answer(self):
        status, found = run(CASE)
        self.assertEqual(status, 0)
        self.assertEqual(found["violations"], 2 + 1 + 1)
        self.assertAlmostEqual(found["setup_slack_ns"], 798.3558, places=4)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.1234, places=4)

    def test_clean_run(self):
        folder = self.copy()
        with open(os.path.join(folder, ROUTE_REPORT), "w"):
            pass
        self.edit(folder, ROUTE_METRICS, '"detailedroute__route__drc_errors": 2',
                  '"detailedroute__route__drc_errors": 0')
        self.edit(folder, ROUTE_METRICS, '"detailedroute__antenna__violating__nets": 1',
                  '"detailedroute__antenna__violating__nets": 0')
        self.edit(folder, "drc.lyrdb", "<category>'M1.b'</category>", "")
        path = os.path.join(folder, "drc.lyrdb")
        with open(path) as handle:
            text = handle.read()
        start, end = text.index(" <items>"), text.index(" </items>")
        with open(path, "w") as handle:
            handle.write(text[:start] + " <items>\n" + text[end:])
        status, found = run(folder)
        self.assertEqual(status, 0)
        self.assertEqual(found["violations"], 0)

    def test_negative_slack_kept(self):
        folder = self.copy()
        self.edit(folder, "sta_fast.log", "hold_slack_ns = 0.1234", "hold_slack_ns = -0.0420")
        status, found = run(folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.042, places=4)

    # ---- worst of the two corners, both orders

    def test_worst_in_other_order(self):
        folder = self.copy()
        self.edit(folder, "sta_slow.log", "setup_slack_ns = 798.3558", "setup_slack_ns = 799.9000")
        self.edit(folder, "sta_slow.log", "hold_slack_ns = 0.2945", "hold_slack_ns = 0.0500")
        status, found = run(folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(found["setup_slack_ns"], 799.5021, places=4)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.05, places=4)

    # ---- missing or garbled input

    def test_missing_files(self):
        for name in (ROUTE_REPORT, ROUTE_METRICS, "drc.lyrdb", "sta_slow.log", "sta_fast.log"):
            with self.subTest(name=name):
                folder = self.copy()
                os.unlink(os.path.join(folder, name))
                self.assertFails(folder)

    def test_garbled_slack(self):
        for old, new in (("hold_slack_ns = 0.1234", "hold_slack_ns = nan"),
                         ("hold_slack_ns = 0.1234", "hold_slack_ns = 0.12.34"),
                         ("hold_slack_ns = 0.1234", "hold_slack_ns = 1e+39"),
                         ("hold_slack_ns = 0.1234", "hold slack 0.1234"),
                         ("setup_slack_ns = 799.5021", "setup_slack_ns = 799.5021\nsetup_slack_ns = 1.0")):
            with self.subTest(new=new):
                folder = self.copy()
                self.edit(folder, "sta_fast.log", old, new)
                self.assertFails(folder)

    def test_garbled_route_report(self):
        folder = self.copy()
        self.edit(folder, ROUTE_REPORT, "violation type: Short", "violation: Short")
        self.assertFails(folder)

    def test_route_counts_disagree(self):
        folder = self.copy()
        self.edit(folder, ROUTE_METRICS, '"detailedroute__route__drc_errors": 2',
                  '"detailedroute__route__drc_errors": 0')
        self.assertFails(folder)

    def test_route_metrics_garbled(self):
        for old, new in (('"detailedroute__antenna__violating__nets": 1,', ""),
                         ('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": "1"'),
                         ("{", "[")):
            with self.subTest(new=new):
                folder = self.copy()
                self.edit(folder, ROUTE_METRICS, old, new)
                self.assertFails(folder)

    def test_drc_database_garbled(self):
        for old, new in (("</report-database>", ""),
                         ("items>", "markers>"),
                         ("report-database>", "report>")):
            with self.subTest(new=new):
                folder = self.copy()
                self.edit(folder, "drc.lyrdb", old, new)
                self.assertFails(folder)

    def test_drc_without_rules(self):
        folder = self.copy()
        path = os.path.join(folder, "drc.lyrdb")
        with open(path) as handle:
            text = handle.read()
        start, end = text.index(" <categories>"), text.index(" </categories>")
        with open(path, "w") as handle:
            handle.write(text[:start] + " <categories>\n" + text[end:])
        self.assertFails(folder)


if __name__ == "__main__":
    unittest.main()
