#------------------------------------------------------------------------------
# test_kit_rules.py  Drawn cases for LU.b and wide-metal spacing
#------------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "kit_rules.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.tech", "klayout", "tech")

spec = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rules)


class Drawing:

    def __init__(self, top="readout"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*kit_rules.LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def write(self, folder, name="case.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def run(*args):
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = kit_rules.main(list(args))
    figures, violations = {}, []
    for line in printed.getvalue().splitlines():
        if line.startswith("violation "):
            violations.append(line)
        else:
            name, value = line.split(" = ")
            figures[name] = value
    return status, figures, violations


class Case(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name

    def measure(self, drawing, *top):
        return run(drawing.write(self.folder), *top)

    def assertFigure(self, figures, name, expected, places=3):
        self.assertAlmostEqual(float(figures[name]), expected, places=places)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def corner_case(distance, degrees):
    """N+ square whose far corner lies at distance from the tie's corner."""
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    x = 1 + distance * math.cos(math.radians(degrees))
    y = 1 + distance * math.sin(math.radians(degrees))
    drawing.box("Activ", x - 0.2, y - 0.2, x, y)
    return drawing


class Latchup(Case):

    def test_straight_inside_and_outside(self):
        for far_edge, status in ((19.9, 0), (20.1, 1)):
            drawing = Drawing()
            drawing.tie(0, 0, 1, 1)
            drawing.box("Activ", 15, 0, 1 + far_edge, 1)
            code, figures, violations = self.measure(drawing)
            self.assertEqual(code, status)
            self.assertFigure(figures, "lu_b_max_distance_um", far_edge)
            self.assertEqual(int(figures["lu_b_violations"]), status)
            self.assertEqual(len(violations), status)

    def test_round_reach_at_every_angle(self):
        # 45 degrees catches a square reach and 22.5 degrees an octagon
        for degrees in (0, 22.5, 45, 67.5):
            for distance, status in ((19.9, 0), (20.1, 1)):
                code, figures, _ = self.measure(corner_case(distance, degrees))
                self.assertEqual(code, status, (degrees, distance))
                self.assertFigure(figures, "lu_b_max_distance_um", distance, places=2)

    def test_n_plus_in_nwell_is_exempt(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 40, 0, 42, 1)
        drawing.box("NWell", 39, -1, 43, 2)
        code, figures, _ = self.measure(drawing)
        self.assertEqual(code, 0)
        self.assertEqual(figures["lu_b_max_distance_um"], "none")

    def test_n_plus_under_blocks_is_exempt(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 40, 0, 42, 1)
        drawing.box("nSD.block", 39, -1, 43, 2)
        drawing.box("Activ", 0, 40, 1, 42)
        drawing.box("PWell.block", -1, 39, 2, 43)
        code, figures, _ = self.measure(drawing)
        self.assertEqual(code, 0)
        self.assertEqual(figures["lu_b_max_distance_um"], "none")

    def test_p_plus_in_nwell_is_no_tie(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 20, 0, 26, 1)
        drawing.tie(30, 0, 31, 1)
        drawing.box("NWell", 29, -1, 32, 2)
        code, figures, _ = self.measure(drawing)
        self.assertEqual(code, 1)
        self.assertFigure(figures, "lu_b_max_distance_um", 25.0)
        self.assertEqual(figures["lu_b_ties"], "1")

    def test_ring_tie_reaches_into_its_hole(self):
        for hole, status in ((39.8, 0), (40.2, 1)):
            drawing = Drawing()
            outer = hole + 2
            drawing.tie(0, 0, outer, 1)
            drawing.tie(0, outer - 1, outer, outer)
            drawing.tie(0, 0, 1, outer)
            drawing.tie(outer - 1, 0, outer, outer)
            centre = 1 + hole / 2
            drawing.box("Activ", centre - 0.5, centre - 0.5, centre + 0.5, centre + 0.5)
            code, figures, _ = self.measure(drawing)
            self.assertEqual(code, status)
            self.assertFigure(figures, "lu_b_max_distance_um", hole / 2)

    def test_worst_of_two_in_either_order(self):
        for first, second in ((22, 25), (25, 22)):
            drawing = Drawing()
            drawing.tie(0, 0, 1, 1)
            drawing.box("Activ", 1 + first - 2, 0, 1 + first, 1)
            drawing.box("Activ", -second, 0, -second + 2, 1)
            code, figures, violations = self.measure(drawing)
            self.assertEqual(code, 1)
            self.assertFigure(figures, "lu_b_max_distance_um", 25.0)
            self.assertEqual(figures["lu_b_violations"], "2")
            self.assertIn("N+ 25.000 um", violations[0])
            self.assertIn("N+ 22.000 um", violations[1])

    def test_each_area_against_its_own_ties(self):
        drawing = Drawing()
        for origin in (0, 500):
            drawing.tie(origin, 0, origin + 1, 1)
            drawing.box("Activ", origin + 10, 0, origin + 10 + 1 + (origin / 500), 1)
        drawing.box("Activ", 520, 0, 522, 1)
        code, figures, violations = self.measure(drawing)
        self.assertEqual(code, 1)
        self.assertFigure(figures, "lu_b_max_distance_um", 21.0)
        self.assertEqual(len(violations), 1)
        x, y = re.search(r"at \(([-\d.]+), ([-\d.]+)\)", violations[0]).groups()
        self.assertAlmostEqual(float(x), 522.0, places=2)
        self.assertAlmostEqual(float(y), 0.5, places=2)

    def test_n_plus_without_any_tie_fails(self):
        drawing = Drawing()
        drawing.box("Activ", 0, 0, 1, 1)
        code, figures, violations = self.measure(drawing)
        self.assertEqual(code, 1)
        self.assertEqual(figures["lu_b_max_distance_um"], "inf")
        self.assertEqual(len(violations), 1)
        self.assertIn("no substrate tie", violations[0])


# ------------------------------------------------------------------------------
# wide-metal spacing
# ------------------------------------------------------------------------------
def pair(layer, space, width=0.5, other=None, run=5.0, drawing=None, x=0.0):
    drawing = drawing or Drawing()
    drawing.box(layer, x, 0, x + width, run)
    left = x + width + space
    drawing.box(layer, left, 0, left + (other or width), run)
    return drawing


class WideMetal(Case):

    def check(self, drawing, rule, status, smallest):
        code, figures, violations = self.measure(drawing)
        name = kit_rules.key(rule)
        self.assertEqual(code, status)
        self.assertEqual(int(figures[f"{name}_violations"]), status)
        self.assertEqual(int(figures["violations"]), status)
        if smallest is None:
            self.assertEqual(figures[f"{name}_min_space_um"], "none")
        else:
            self.assertFigure(figures, f"{name}_min_space_um", smallest)
        self.assertEqual(len(violations), status)
        if status:
            self.assertTrue(violations[0].startswith(f"violation {rule} "))

    def test_metal2_space(self):
        self.check(pair("Metal2", 0.23), "M2.e", 1, 0.23)
        self.check(pair("Metal2", 0.25), "M2.e", 0, 0.25)

    def test_metal2_beside_a_narrow_line(self):
        self.check(pair("Metal2", 0.23, other=0.2), "M2.e", 1, 0.23)
        self.check(pair("Metal2", 0.25, other=0.2), "M2.e", 0, 0.25)

    def test_metal2_run(self):
        for run_length, status in ((0.99, 0), (1.01, 1)):
            drawing = Drawing()
            drawing.box("Metal2", 0, 0, 0.5, 5)
            drawing.box("Metal2", 0.73, 2, 0.93, 2 + run_length)
            code, figures, _ = self.measure(drawing)
            self.assertEqual(code, status, run_length)
            self.assertEqual(figures["m2_e_violations"], str(status))

    def test_metal2_width(self):
        self.check(pair("Metal2", 0.23, width=0.38), "M2.e", 0, None)
        self.check(pair("Metal2", 0.23, width=0.40), "M2.e", 1, 0.23)

    def test_metal2_wide_and_long(self):
        self.check(pair("Metal2", 0.55, width=10.5, run=12), "M2.f", 1, 0.55)
        self.check(pair("Metal2", 0.65, width=10.5, run=12), "M2.f", 0, 0.65)
        code, figures, _ = self.measure(pair("Metal2", 0.55, width=9.9, run=12))
        self.assertEqual(code, 0)
        code, figures, _ = self.measure(pair("Metal2", 0.55, width=10.5, run=9.9))
        self.assertEqual(code, 0)

    def test_metal1(self):
        self.check(pair("Metal1", 0.21, width=0.35), "M1.e", 1, 0.21)
        self.check(pair("Metal1", 0.23, width=0.35), "M1.e", 0, 0.23)
        code, _, _ = self.measure(pair("Metal1", 0.21, width=0.29))
        self.assertEqual(code, 0)

    def test_metal3_to_metal5(self):
        for layer, rule in (("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")):
            self.check(pair(layer, 0.23), rule, 1, 0.23)
            self.check(pair(layer, 0.25), rule, 0, 0.25)

    def test_topmetal2(self):
        self.check(pair("TopMetal2", 4.9, width=6, run=60), "TM2.bR", 1, 4.9)
        self.check(pair("TopMetal2", 5.1, width=6, run=60), "TM2.bR", 0, 5.1)
        code, _, _ = self.measure(pair("TopMetal2", 4.9, width=6, run=49))
        self.assertEqual(code, 0)

    def test_topmetal2_inductor_is_not_wide(self):
        drawing = pair("TopMetal2", 4.9, width=6, run=60)
        drawing.box("IND", -1, -1, 18, 61)
        code, _, _ = self.measure(drawing)
        self.assertEqual(code, 0)

    def test_smallest_of_two_in_either_order(self):
        for first, second in ((0.22, 0.23), (0.23, 0.22)):
            drawing = pair("Metal2", first)
            pair("Metal2", second, drawing=drawing, x=20)
            code, figures, violations = self.measure(drawing)
            self.assertEqual(code, 1)
            self.assertFigure(figures, "m2_e_min_space_um", 0.22)
            self.assertEqual(figures["m2_e_violations"], "2")
            self.assertIn("space 0.220 um", violations[0])
            self.assertIn("space 0.230 um", violations[1])

    def test_location_and_run(self):
        code, _, violations = self.measure(pair("Metal2", 0.23, run=5))
        self.assertEqual(code, 1)
        self.assertIn("at (0.615, 2.500) um", violations[0])
        self.assertIn("run of 5.000 um", violations[0])


# ------------------------------------------------------------------------------
# rule layers
# ------------------------------------------------------------------------------
# Each row of the rule table with the layer it must be measured on, and a
# case just inside the rule: width, space and run (um). The layers are written
# out here, not taken from the script, so that a row moved onto another layer
# fails.
RULE_LAYERS = [
    ("M1.e",   "Metal1",    0.35, 0.21, 5.0),
    ("M1.f",   "Metal1",    10.5, 0.55, 12.0),
    ("M2.e",   "Metal2",    0.5,  0.23, 5.0),
    ("M2.f",   "Metal2",    10.5, 0.55, 12.0),
    ("M3.e",   "Metal3",    0.5,  0.23, 5.0),
    ("M3.f",   "Metal3",    10.5, 0.55, 12.0),
    ("M4.e",   "Metal4",    0.5,  0.23, 5.0),
    ("M4.f",   "Metal4",    10.5, 0.55, 12.0),
    ("M5.e",   "Metal5",    0.5,  0.23, 5.0),
    ("M5.f",   "Metal5",    10.5, 0.55, 12.0),
    ("TM2.bR", "TopMetal2", 6.0,  4.9,  60.0),
]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleLayers(Case):

    def test_every_row_is_listed(self):
        self.assertEqual(sorted(rule for rule, *_ in kit_rules.SPACING),
                         sorted(rule for rule, *_ in RULE_LAYERS))

    def test_every_metal_has_a_wide_line_rule(self):
        wide = {layer for rule, layer, *_ in RULE_LAYERS if not rule.endswith(".e")}
        self.assertEqual(wide, set(METALS))

    def test_wide_line_on_its_own_layer(self):
        for rule, layer, width, space, run_length in RULE_LAYERS:
            with self.subTest(rule=rule):
                code, figures, violations = self.measure(pair(layer, space, width=width, run=run_length))
                self.assertEqual(code, 1)
                self.assertEqual(figures[f"{kit_rules.key(rule)}_violations"], "1")
                self.assertFigure(figures, f"{kit_rules.key(rule)}_min_space_um", space)
                mine = [line for line in violations if line.startswith(f"violation {rule} ")]
                self.assertEqual(len(mine), 1)
                self.assertIn(f"beside {layer} wider than", mine[0])

    def test_wide_line_on_another_layer_does_not_count(self):
        for rule, layer, width, space, run_length in RULE_LAYERS:
            for other in METALS:
                if other == layer:
                    continue
                with self.subTest(rule=rule, layer=other):
                    _, figures, violations = self.measure(pair(other, space, width=width, run=run_length))
                    self.assertEqual(figures[f"{kit_rules.key(rule)}_violations"], "0")
                    self.assertEqual(figures[f"{kit_rules.key(rule)}_min_space_um"], "none")
                    self.assertFalse(any(line.startswith(f"violation {rule} ") for line in violations))


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
class Inputs(Case):

    def assertCannotRun(self, *args):
        code, figures, violations = run(*args)
        self.assertEqual(code, 2)
        self.assertEqual((figures, violations), ({}, []))

    def test_clean_layout_passes(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", 5, 0, 6, 1)
        code, figures, violations = self.measure(drawing, "readout")
        self.assertEqual((code, violations), (0, []))
        self.assertEqual(figures["top_cell"], "readout")
        self.assertEqual(figures["violations"], "0")

    def test_missing_gds(self):
        self.assertCannotRun(os.path.join(self.folder, "absent.gds"))

    def test_garbled_gds(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "w") as handle:
            handle.write("this is no layout\n")
        self.assertCannotRun(path)

    def test_truncated_gds(self):
        path = pair("Metal2", 0.23).write(self.folder)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[: len(data) // 2])
        self.assertCannotRun(path)

    def test_missing_top_cell(self):
        path = pair("Metal2", 0.23).write(self.folder)
        self.assertCannotRun(path, "nokit")

    def test_two_top_cells_need_a_name(self):
        drawing = pair("Metal2", 0.23)
        drawing.layout.create_cell("spare")
        path = drawing.write(self.folder)
        self.assertCannotRun(path)
        self.assertEqual(run(path, "readout")[0], 1)

    def test_exit_status_of_the_command(self):
        clean = pair("Metal2", 0.25).write(self.folder, "clean.gds")
        failing = pair("Metal2", 0.23).write(self.folder, "failing.gds")
        absent = os.path.join(self.folder, "absent.gds")
        for path, status in ((clean, 0), (failing, 1), (absent, 2)):
            result = subprocess.run([sys.executable, SCRIPT, path, "readout"],
                                    capture_output=True, text=True, check=False)
            self.assertEqual(result.returncode, status, result.stderr)
        self.assertEqual(result.stdout, "")


# ------------------------------------------------------------------------------
# kit tables
# ------------------------------------------------------------------------------
class KitTables(unittest.TestCase):

    def test_layers_match_the_kit(self):
        with open(os.path.join(KIT, "sg13g2.lyp")) as handle:
            text = handle.read()
        sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", text))
        for name, (layer, datatype) in kit_rules.LAYERS.items():
            full = name if "." in name else f"{name}.drawing"
            self.assertEqual(sources[full], f"{layer}/{datatype}", name)

    def test_rules_match_the_kit(self):
        with open(os.path.join(KIT, "drc", "rule_decks", "sg13g2_tech_default.json")) as handle:
            rules = json.load(handle)["drc_rules"]
        self.assertEqual(rules["LU_b"], kit_rules.LU_B_REACH)
        for rule, _, space, width, run_length in kit_rules.SPACING:
            name = re.sub(r"^M[2-5]", "Mn", rule).replace(".", "_")
            self.assertEqual((rules[name], rules[f"{name}_w"], rules[f"{name}_cr"]),
                             (space, width, run_length), rule)


if __name__ == "__main__":
    unittest.main()
