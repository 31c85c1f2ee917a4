#------------------------------------------------------------------------------
# test_model_bench.py  Decks, block-bench readers and figures of the model bench
#------------------------------------------------------------------------------
import contextlib
import io
import math
import os
import shutil
import tempfile
import unittest
from unittest import mock

from meas import model_bench
from meas.figures import BadData

from tests.test_model_fit import law

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")

M1 = 2.5e-6
VGP = 0.38
VDSREF = 0.75
M2 = [5.0e-5, 0.58, 2.4, 0.6, 1.5]


def inode(outi):
    """Current into NODE of a made-up readout: M1, M2 above VDSREF, a keeper below 0.45 V."""
    current = M1
    if outi > VDSREF:
        current += law(*M2, outi - VGP)
    if outi < 0.45:
        current -= 2e-4 * (0.45 - outi) ** 2
    return current


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)
        return os.path.join(self.folder, name)


class Compose(Folder):

    def setUp(self):
        super().setUp()
        os.mkdir(os.path.join(self.folder, "cells"))
        os.mkdir(os.path.join(self.folder, "benches"))
        self.write("cells/readout.sp", ".include core.sp\n.subckt readout a b\n.ends readout\n")
        self.write("cells/top.sp", ".include readout.sp\n.subckt top a\nxr a a readout\n.ends top\n")
        self.write("benches/helper.sp", "vhelp h 0 1\n")
        self.deck = self.write("benches/deck.sp", "deck title\n.include ../cells/top.sp\n.include helper.sp\n"
                                                  "print v(xdut.xcore.vgp)\n.end\n")

    def test_cells_of_the_netlist_are_dropped_and_the_rest_inlined(self):
        netlist = self.write("cells.spice", ".subckt readout a b\nx0 a b nmos\n.ends readout\n")
        text = model_bench.compose(self.deck, "/run/header.spice", netlist)
        lines = text.splitlines()
        self.assertEqual(lines[0], "deck title")
        self.assertEqual(lines[1], '.include "/run/header.spice"')
        self.assertEqual(lines[2], f'.include "{netlist}"')
        self.assertIn(".subckt top a", lines)
        self.assertIn("vhelp h 0 1", lines)
        self.assertNotIn(".subckt readout a b", lines)
        self.assertIn("print v(xdut.xcore_vgp)", lines)

    def test_schematic_core_keeps_its_probe(self):
        netlist = self.write("cells.spice", ".subckt core a\n.ends core\n.subckt readout a b\nxc a core\n.ends readout\n")
        text = model_bench.compose(self.deck, "/run/header.spice", netlist)
        self.assertIn("print v(xdut.xcore.vgp)", text.splitlines())

    def test_parameters_follow_the_netlist(self):
        netlist = self.write("cells.spice", ".subckt readout a b\n.ends readout\n")
        lines = model_bench.compose(self.deck, "/h", netlist, [("vdsref_v", 0.7487)]).splitlines()
        self.assertEqual(lines[3], ".param vdsref_v=0.7487")

    def test_empty_netlist_fails(self):
        with self.assertRaises(BadData):
            model_bench.compose(self.deck, "/h", self.write("cells.spice", "* nothing\n"))

    def test_missing_include_fails(self):
        self.write("benches/deck.sp", "deck title\n.include nowhere.sp\n.end\n")
        with self.assertRaises(BadData):
            model_bench.compose(self.deck, "/h", self.write("cells.spice", ".subckt readout a\n.ends\n"))


class Readout(Folder):

    def write_readout(self, high=2.9, dat_extra=""):
        self.write("model_readout.dat", f"vdsref {VDSREF}\nvgp {VGP}\nvk 1.1\nm1_current {M1}\n"
                                        f"outi_high {high}\n{dat_extra}")
        rows = ["outi inode"] + [f"{0.01 * step:.9e} {inode(0.01 * step):.12e}" for step in range(331)]
        self.write("model_readout_outi.txt", "\n".join(rows) + "\n")
        weights = [0.7e-6 * 2 ** bit for bit in range(6)]
        rows = ["code idac"] + [f"{code} {28e-6 - sum(weights[b] for b in range(6) if code >> b & 1):.12e}"
                                for code in range(64)]
        self.write("model_readout_dac.txt", "\n".join(rows) + "\n")

    def test_known_answer(self):
        self.write_readout()
        with contextlib.redirect_stdout(io.StringIO()):
            found, vdsref = model_bench.readout_parameters(self.folder, 27.0)
        self.assertEqual(vdsref, VDSREF)
        self.assertAlmostEqual(found["m1_current"], M1, delta=1e-15)
        self.assertAlmostEqual(found["vgp"], VGP, delta=1e-12)
        self.assertAlmostEqual(found["keeper_level"], 0.45 - math.sqrt(M1 / 2e-4), delta=1e-3)
        self.assertAlmostEqual(found["outi_high"], 2.9, delta=1e-12)
        self.assertAlmostEqual(found["m2_beta"], M2[0], delta=M2[0] * 1e-3)
        self.assertAlmostEqual(found["m2_vth"], M2[1], delta=1e-3)
        self.assertAlmostEqual(found["m2_alpha"], M2[2], delta=1e-3)
        self.assertAlmostEqual(found["dac_pedestal"], 28e-6, delta=1e-15)
        self.assertAlmostEqual(found["dac_w5"], 22.4e-6, delta=1e-15)

    def test_unrun_measure_fails(self):
        self.write_readout(high=1e30)
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(BadData):
            model_bench.readout_parameters(self.folder, 27.0)

    def test_outi_limit_below_vdsref_fails(self):
        self.write_readout(high=0.7)
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(BadData):
            model_bench.readout_parameters(self.folder, 27.0)

    def test_missing_dac_table_fails(self):
        self.write_readout()
        os.unlink(os.path.join(self.folder, "model_readout_dac.txt"))
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(BadData):
            model_bench.readout_parameters(self.folder, 27.0)

    def test_garbled_sweep_fails(self):
        self.write_readout()
        self.write("model_readout_outi.txt", "outi inode\n0.1 -1e-6\n0.2 x\n")
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(BadData):
            model_bench.readout_parameters(self.folder, 27.0)


class Site(Folder):

    TRUTH = [3.0e-4, 0.61, 2.05, 0.0, 1.8]

    def write_site(self, scale=lambda gate: 1.0):
        self.write("model_site.dat", "vref 0.945\ndrain 0.75\n")
        gates = [1.2 - 0.005 * step for step in range(91)]
        rows = ["gate isite"] + [f"{gate:.9e} {law(*self.TRUTH, gate) * scale(gate):.12e}" for gate in gates]
        self.write("model_site.txt", "\n".join(rows) + "\n")

    def test_known_answer_from_a_falling_sweep(self):
        self.write_site()
        with contextlib.redirect_stdout(io.StringIO()):
            found = model_bench.site_parameters(self.folder, 27.0)
        self.assertEqual(found["vref"], 0.945)
        self.assertAlmostEqual(found["site_vth"], 0.61, delta=1e-4)
        self.assertAlmostEqual(found["site_beta"], 3.0e-4, delta=3.0e-4 * 1e-3)

    def test_a_curve_off_the_law_fails(self):
        self.write_site(lambda gate: 1.0 + 0.05 * math.sin(40 * gate))
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(BadData):
            model_bench.site_parameters(self.folder, 27.0)


class TransistorTransfer(Folder):

    COLUMNS = " ".join(model_bench.TRANSFER)

    def write_transfer(self, node_at=lambda ph: 0.75):
        self.write("model_transfer.dat", "code 39\nvref 0.945\n")
        rows = [self.COLUMNS]
        for step in range(25):
            ph = 4.0 + 0.25 * step
            gate = 0.945 - 0.053 * (ph - 7.5)
            out = 2.0 + 3.2 * (gate - 0.9715)
            rows.append(" ".join(f"{value:.9e}" for value in (ph, out, gate, node_at(ph), 0.75, out, 3.3, 1.1)))
        self.write("model_transfer.txt", "\n".join(rows) + "\n")

    def test_known_answer(self):
        self.write_transfer()
        code, vref, ph, gate, out, flags = model_bench.transistor_transfer(self.folder)
        self.assertEqual((code, vref), (39, 0.945))
        self.assertTrue(all(flags))
        self.assertAlmostEqual((out[-1] - out[0]) / (gate[-1] - gate[0]), 3.2, places=9)

    def test_lost_regulation_is_flagged(self):
        self.write_transfer(lambda ph: 0.70 if ph > 9.5 else 0.75)
        flags = model_bench.transistor_transfer(self.folder)[5]
        self.assertEqual(flags.count(False), 2)


class Environment(unittest.TestCase):

    def test_missing_netlist_variable_fails(self):
        environment = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "/tmp/h", "SIGNOFF_TEMP": "27"}
        with mock.patch.dict(os.environ, environment, clear=True), \
                contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(model_bench.main(["model_bench"]), 1)

    def test_garbled_temperature_fails(self):
        header = tempfile.NamedTemporaryFile(delete=False)
        header.close()
        self.addCleanup(os.unlink, header.name)
        environment = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": header.name, "SIGNOFF_NETLIST": header.name,
                       "SIGNOFF_TEMP": "hot"}
        with mock.patch.dict(os.environ, environment, clear=True), \
                contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(model_bench.main(["model_bench"]), 1)


if __name__ == "__main__":
    unittest.main()
