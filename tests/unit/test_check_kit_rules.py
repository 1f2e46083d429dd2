# ==============================================================================
# test_check_kit_rules.py   Tests of the LU.b and wide-line measure
# ==============================================================================

import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import check_kit_rules as rules  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "check_kit_rules.py")
LAYERS = rules.layer_table()


def write_gds(folder, shapes, name="test.gds"):
    """GDS with one top cell; shapes are (layer name, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]


def n_plus(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1)]


def lines(layer, width_a, width_b, space, run):
    """Two parallel horizontal lines, the first at y = 0, over a common run."""
    return [(layer, 0.0, 0.0, run, width_a),
            (layer, 0.0, width_a + space, run, width_a + space + width_b)]


class Layouts(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def gds(self, shapes, name="test.gds"):
        return write_gds(self.folder.name, shapes, name)

    def distance(self, shapes):
        layout, top = rules.read_gds(self.gds(shapes))
        return rules.tie_distance(layout, top, LAYERS)

    def spaces(self, shapes, layer, wider, space, run):
        layout, top = rules.read_gds(self.gds(shapes))
        metal = rules.flat(layout, top, LAYERS[layer])
        return rules.wide_space(metal, wider, space, run, layout.dbu)

    def violations(self, shapes):
        return rules.check(self.gds(shapes), out=io.StringIO())


# ==============================================================================
# LU.b
# ==============================================================================

class LatchUp(Layouts):

    def test_known_distance(self):
        # Farthest corner of the N+ box lies 16 um to the right of the tie
        worst = self.distance(tie(0, 0, 1, 1) + n_plus(16, 0, 17, 1))
        self.assertAlmostEqual(worst, 16.0, delta=0.01)

    def test_within_reach_passes(self):
        self.assertEqual(self.violations(tie(0, 0, 1, 1) + n_plus(15, 0, 16, 1)), 0)

    def test_out_of_reach_fails(self):
        self.assertEqual(self.violations(tie(0, 0, 1, 1) + n_plus(23, 0, 24, 1)), 1)

    def test_diagonal_counts_as_euclidean(self):
        # 14.5 um along each axis, 20.5 um away: a square reach would pass it
        worst = self.distance(tie(0, 0, 1, 1) + n_plus(15, 15, 15.5, 15.5))
        self.assertAlmostEqual(worst, 14.5 * math.sqrt(2), delta=0.01)
        self.assertEqual(self.violations(tie(0, 0, 1, 1) + n_plus(15, 15, 15.5, 15.5)), 1)

    def test_worst_of_two_in_both_orders(self):
        near, far = n_plus(12, 0, 13, 1), n_plus(0, 18, 1, 19)
        for shapes in (near + far, far + near):
            self.assertAlmostEqual(self.distance(tie(0, 0, 1, 1) + shapes), 18.0, delta=0.01)

    def test_well_tie_is_no_substrate_tie(self):
        # P+ inside an N-well lies 4 um from the N+ box, the substrate tie 31 um
        shapes = (n_plus(0, 0, 1, 1) + tie(5, 0, 6, 1) + [("NWell", 4, -1, 7, 2)]
                  + tie(32, 0, 33, 1))
        self.assertAlmostEqual(self.distance(shapes), 32.0, delta=0.01)

    def test_n_plus_in_well_is_exempt(self):
        shapes = tie(0, 0, 1, 1) + n_plus(40, 0, 41, 1) + [("NWell", 39, -1, 42, 2)]
        self.assertIsNone(self.distance(shapes))
        self.assertEqual(self.violations(shapes), 0)

    def test_no_tie_fails(self):
        self.assertTrue(math.isinf(self.distance(n_plus(0, 0, 1, 1))))
        self.assertEqual(self.violations(n_plus(0, 0, 1, 1)), 1)


# ==============================================================================
# Wide-line spacing
# ==============================================================================

class WideLines(Layouts):

    def test_metal1_below_rule_fails(self):
        self.assertEqual(self.violations(lines("Metal1", 0.4, 0.16, 0.20, 3.0)), 1)

    def test_metal1_at_rule_passes(self):
        self.assertEqual(self.violations(lines("Metal1", 0.4, 0.16, 0.23, 3.0)), 0)

    def test_known_space(self):
        count, spaces = self.spaces(lines("Metal1", 0.4, 0.16, 0.20, 3.0), "Metal1", 0.3, 0.22, 1.0)
        self.assertEqual(count, 1)
        self.assertAlmostEqual(spaces[0], 0.20, places=3)

    def test_short_run_passes(self):
        self.assertEqual(self.violations(lines("Metal1", 0.4, 0.16, 0.20, 0.8)), 0)

    def test_line_of_exactly_the_width_is_not_wide(self):
        self.assertEqual(self.violations(lines("Metal1", 0.3, 0.16, 0.20, 3.0)), 0)

    def test_metal3_rule(self):
        self.assertEqual(self.violations(lines("Metal3", 0.5, 0.2, 0.22, 2.0)), 1)
        self.assertEqual(self.violations(lines("Metal3", 0.5, 0.2, 0.25, 2.0)), 0)

    def test_metal2_ten_micron_tier(self):
        self.assertEqual(self.violations(lines("Metal2", 12.0, 12.0, 0.5, 12.0)), 1)
        self.assertEqual(self.violations(lines("Metal2", 12.0, 12.0, 0.6, 12.0)), 0)
        # Too short a run for the 0.6 um tier, and 0.5 um meets the 0.24 um one
        self.assertEqual(self.violations(lines("Metal2", 12.0, 12.0, 0.5, 8.0)), 0)

    def test_top_metal2_rule(self):
        self.assertEqual(self.violations(lines("TopMetal2", 6.0, 6.0, 4.0, 60.0)), 1)
        self.assertEqual(self.violations(lines("TopMetal2", 6.0, 6.0, 5.0, 60.0)), 0)
        self.assertEqual(self.violations(lines("TopMetal2", 6.0, 6.0, 4.0, 40.0)), 0)

    def test_least_space_in_both_orders(self):
        wide = [("Metal4", 0.0, 0.0, 3.0, 0.5)]
        above = [("Metal4", 0.0, 1.0, 3.0, 1.2)]       # 0.5 um away
        below = [("Metal4", 0.0, -0.5, 3.0, -0.3)]     # 0.3 um away
        for shapes in (wide + above + below, below + above + wide):
            count, spaces = self.spaces(shapes, "Metal4", 0.39, 0.24, 1.0)
            self.assertAlmostEqual(spaces[0], 0.3, places=3)
            self.assertAlmostEqual(spaces[-1], 0.5, places=3)


# ==============================================================================
# Command line
# ==============================================================================

class CommandLine(Layouts):

    def run_script(self, path):
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)

    def test_clean_layout_exits_zero(self):
        result = self.run_script(self.gds(tie(0, 0, 1, 1) + n_plus(5, 0, 6, 1)))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("worst N+ to tie", result.stdout)

    def test_violation_exits_one(self):
        result = self.run_script(self.gds(lines("Metal5", 0.5, 0.2, 0.2, 2.0)))
        self.assertEqual(result.returncode, 1)
        self.assertIn("FAIL", result.stdout)

    def test_missing_gds_fails(self):
        result = self.run_script(os.path.join(self.folder.name, "absent.gds"))
        self.assertEqual(result.returncode, 2)
        self.assertIn("no such file", result.stderr)

    def test_garbled_gds_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)

    def test_empty_gds_fails(self):
        path = os.path.join(self.folder.name, "empty.gds")
        db.Layout().write(path)
        self.assertEqual(self.run_script(path).returncode, 2)


if __name__ == "__main__":
    unittest.main()
