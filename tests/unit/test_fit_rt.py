# ==============================================================================
# test_fit_rt.py            Tests of the cell R(T) fit
# ==============================================================================

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import fit_rt  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "fit_rt.py")
TEMPS  = (-40, -15, 0, 27, 50, 85, 105, 125)

# R0 (ohm), TC1 (1/K), TC2 (1/K^2)
REFERENCE = (20000.0, 150e-6, 0.4e-6)
KIT = [
    (2000.0,   90e-6,   0.37e-6),
    (5600.0,  128e-6,   0.38e-6),
    (11000.0, 152e-6,   0.39e-6),
    (4700.0, -2300e-6,  2.1e-6),
    (6800.0, -2300e-6,  2.1e-6),
    (10000.0, -2300e-6, 2.1e-6),
    (13000.0, -2300e-6, 2.1e-6),
    (18000.0, 160e-6,   0.40e-6),
]

# What the converter is taken to see, unlike the kit on purpose
MEASURED = [(r0 * 1.01, tc1 + 40e-6, tc2 - 0.3e-6) for r0, tc1, tc2 in KIT]


def resistance(coefficients, temp):
    r0, tc1, tc2 = coefficients
    delta = temp - 27.0
    return r0 * (1 + tc1 * delta + tc2 * delta ** 2)


def kit_lines(temps=TEMPS):
    lines = ["# scale temp_c rref cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7"]
    for temp in temps:
        values = [resistance(REFERENCE, temp)] + [resistance(cell, temp) for cell in KIT]
        lines.append(" 0.0 %.10e " % temp + " ".join("%.10e" % value for value in values))
    return lines


def code_lines(temps=TEMPS, cells=MEASURED):
    lines = ["# temp_c cell code"]
    for temp in temps:
        for cell, coefficients in enumerate(cells):
            code = 256.0 * resistance(coefficients, temp) / resistance(REFERENCE, temp)
            lines.append(f"{temp} {cell} {code:.9f}")
    return lines


class Case(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, lines):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def run_fit(self, codes, kit=None, plot=None):
        kit = kit or self.write("kit.txt", kit_lines())
        command = [sys.executable, "-B", SCRIPT, "fit", codes, kit]
        if plot:
            command += ["--plot", plot]
        return subprocess.run(command, capture_output=True, text=True)

    def figures(self, output):
        values = {}
        for line in output.splitlines():
            name, value = line.split("=")
            values[name.strip()] = float(value)
        return values


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswer(Case):

    def test_coefficients_recovered(self):
        result = self.run_fit(self.write("codes.txt", code_lines()))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = self.figures(result.stdout)
        for cell, ((r0, tc1, tc2), kit) in enumerate(zip(MEASURED, KIT)):
            name = f"cell{cell}"
            self.assertAlmostEqual(values[f"{name}_r0_ohm"], r0, delta=0.02)
            self.assertAlmostEqual(values[f"{name}_tc1_ppm"], tc1 * 1e6, delta=0.01)
            self.assertAlmostEqual(values[f"{name}_tc2_ppm2"], tc2 * 1e6, delta=1e-4)
            self.assertAlmostEqual(values[f"{name}_kit_tc1_ppm"], kit[1] * 1e6, delta=0.01)
            self.assertAlmostEqual(values[f"{name}_dtc1_ppm"], 40.0, delta=0.01)
            self.assertAlmostEqual(values[f"{name}_dtc2_ppm2"], -0.3, delta=1e-4)
            self.assertAlmostEqual(values[f"{name}_dr0_ohm"], 0.01 * kit[0], delta=0.02)

    def test_fit_of_noisy_points(self):
        temps = [float(temp) for temp in TEMPS]
        values = [resistance((1000.0, -500e-6, 1e-6), temp) for temp in temps]
        values = [value * (1 + 1e-5 * (-1) ** index) for index, value in enumerate(values)]
        r0, tc1, tc2, rms = fit_rt.fit(temps, values)
        self.assertAlmostEqual(tc1, -500e-6, delta=1e-7)
        self.assertAlmostEqual(tc2, 1e-6, delta=2e-9)
        self.assertGreater(rms, 5e-6)

    def test_either_order(self):
        forward = self.run_fit(self.write("forward.txt", code_lines()),
                               self.write("kit_forward.txt", kit_lines()))
        backward = self.run_fit(self.write("backward.txt", code_lines(TEMPS[::-1])),
                                self.write("kit_backward.txt", kit_lines(TEMPS[::-1])))
        self.assertEqual(forward.returncode, 0, forward.stderr)
        self.assertEqual(backward.returncode, 0, backward.stderr)
        self.assertEqual(forward.stdout, backward.stdout)

    def test_plot_written(self):
        plot = os.path.join(self.folder, "cells_rt.png")
        result = self.run_fit(self.write("codes.txt", code_lines()), plot=plot)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(os.path.getsize(plot), 1000)

    def test_units_match_matrix(self):
        fit_rt.check_units(fit_rt.DECK, fit_rt.MATRIX)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

class Refused(Case):

    def assertRefused(self, codes, kit=None):
        plot = os.path.join(self.folder, "refused.png")
        result = self.run_fit(codes, kit, plot)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith("fit_rt: "), result.stderr)
        self.assertFalse(os.path.exists(plot))

    def test_missing_file(self):
        self.assertRefused(os.path.join(self.folder, "absent.txt"))

    def test_empty_file(self):
        self.assertRefused(self.write("codes.txt", ["# nothing"]))

    def test_missing_line(self):
        lines = code_lines()
        del lines[10]
        self.assertRefused(self.write("codes.txt", lines))

    def test_missing_cell(self):
        lines = [line for line in code_lines() if not line.split()[1:2] == ["5"]]
        self.assertRefused(self.write("codes.txt", lines))

    def test_garbled_lines(self):
        for garbled in ("27 3 abc", "27 3", "27 3 60.2 1", "27 cell3 60.2", "27 8 60.2",
                        "27 3 nan", "27 3 -1", "x 3 60.2"):
            with self.subTest(garbled=garbled):
                lines = code_lines()
                lines[5] = garbled
                self.assertRefused(self.write("codes.txt", lines))

    def test_duplicate_temperature(self):
        lines = code_lines()
        lines.append(lines[3])
        self.assertRefused(self.write("codes.txt", lines))

    def test_six_temperatures(self):
        self.assertRefused(self.write("codes.txt", code_lines(TEMPS[:6])),
                           self.write("kit6.txt", kit_lines(TEMPS[:6])))
        self.assertRefused(self.write("codes6.txt", code_lines(TEMPS[:6])))

    def test_temperature_out_of_range(self):
        for temp in (-41, 126):
            with self.subTest(temp=temp):
                temps = TEMPS[:-1] + (temp,)
                self.assertRefused(self.write("codes.txt", code_lines(temps)))

    def test_temperature_not_swept(self):
        temps = TEMPS[:-1] + (120,)
        self.assertRefused(self.write("codes.txt", code_lines(temps)))

    def test_garbled_kit_table(self):
        lines = kit_lines()
        lines[2] = lines[2].rsplit(" ", 1)[0]
        self.assertRefused(self.write("codes.txt", code_lines()), self.write("kit.txt", lines))

    def test_units_differ(self):
        with open(fit_rt.DECK) as handle:
            text = handle.read()
        text = text.replace("xr7_u9 r7_8 c7b csub7 rppd w=4u l=30.55u",
                            "xr7_u9 r7_8 c7b csub7 rppd w=4u l=30.5u")
        deck = self.write("deck.sp", text.splitlines())
        with self.assertRaises(fit_rt.FitError):
            fit_rt.check_units(deck, fit_rt.MATRIX)


if __name__ == "__main__":
    unittest.main()
