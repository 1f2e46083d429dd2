# ==============================================================================
# test_run_crossings.py     Tests of the crossings table script
# ==============================================================================

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import run_crossings as crossings  # noqa: E402

SUMMARY = """\
ota_loop fs_1v32_m40c: a0m=78.671..80.515, phu=-98.36..-94.714, pm_deg=81.64, ugf=1.0701e+07..2.4128e+07
row ota_phase_margin, met on the schematic: 81.6404 deg (at least 55) at fs_1v32_m40c
ota_loop tt: pm_deg=79.414
"""

PM_LIMIT = {"row": "ota_phase_margin", "min": 55, "max": None, "unit": "deg"}
WAKE_LIMIT = {"row": "wake_up", "min": None, "max": 2, "unit": "us"}


class Parsing(unittest.TestCase):

    def test_single_and_ranged_figures(self):
        figures = crossings.parse_figures(SUMMARY, "ota_loop", "fs_1v32_m40c")
        self.assertEqual(figures["pm_deg"], (81.64, 81.64))
        self.assertEqual(figures["phu"], (-98.36, -94.714))
        self.assertEqual(figures["ugf"], (1.0701e7, 2.4128e7))

    def test_other_corner_left_alone(self):
        figures = crossings.parse_figures(SUMMARY, "ota_loop", "tt")
        self.assertEqual(figures, {"pm_deg": (79.414, 79.414)})

    def test_garbled_figure_fails(self):
        for text in ("wake ss_1v08_125c: t_us=nan",
                     "wake ss_1v08_125c: t_us=0.4.5",
                     "wake ss_1v08_125c: t_us 0.45",
                     "wake ss_1v08_125c: t_us=",
                     "wake ss_1v08_125c: t_us=1e400"):
            with self.subTest(text=text):
                with self.assertRaises(crossings.FigureError):
                    crossings.parse_figures(text, "wake", "ss_1v08_125c")

    def test_missing_figure_is_empty(self):
        self.assertEqual(crossings.parse_figures(SUMMARY, "wake", "tt"), {})


class Judging(unittest.TestCase):

    def test_lower_limit(self):
        self.assertEqual(crossings.judge((81.6, 81.6), PM_LIMIT), (81.6, True))
        self.assertEqual(crossings.judge((55.0, 60.0), PM_LIMIT), (55.0, True))
        self.assertEqual(crossings.judge((54.9, 80.0), PM_LIMIT), (54.9, False))

    def test_upper_limit(self):
        self.assertEqual(crossings.judge((0.4, 0.5), WAKE_LIMIT), (0.5, True))
        self.assertEqual(crossings.judge((2.01, 2.01), WAKE_LIMIT), (2.01, False))

    def test_locked_rows_read(self):
        limits = crossings.read_limits(os.path.join(ROOT, crossings.LIMITS),
                                       crossings.FIGURES)
        self.assertEqual(limits["ota_loop.pm_deg"]["min"], 55)
        self.assertEqual(limits["wake.t_us"]["max"], 2)
        self.assertEqual(limits["leak.total_na"]["max"], 20)


class Collecting(unittest.TestCase):

    def test_missing_run_is_a_listed_failure(self):
        limits = {f"{bench}.{name}": PM_LIMIT if name == "pm_deg" else WAKE_LIMIT
                  for bench, name, _ in crossings.FIGURES}
        saved = crossings.run_bench
        crossings.run_bench = lambda config, bench, corners: (
            "ota_loop c1: pm_deg=70" if bench == "ota_loop" else "", "out")
        try:
            cells, failures = crossings.collect("config", ["c1"], limits)
        finally:
            crossings.run_bench = saved
        self.assertEqual(cells["c1"]["ota_loop"], "70, met")
        self.assertEqual(cells["c1"]["wake"], "failed")
        self.assertEqual(len(failures), len(crossings.FIGURES) - 1)


if __name__ == "__main__":
    unittest.main()
