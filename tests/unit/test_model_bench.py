# ==============================================================================
# test_model_bench.py       Tests of the model bench's parsing and arithmetic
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

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

INTEGRATOR = """\
.subckt other A B
xca a b cap_cmim w=1u l=1u
.ends other
.subckt integrator VDD VSS
xca    topa   bota   cap_cmim w=5.77u l=5.77u
xcb    topb   botb   cap_cmim w=5.77u
+ l=5.77u
xci    ci1    ci2    cap_cmim w=8.16u l=8.16u
.ends integrator
"""

CAP_LIB = """\
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ
.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.include capacitors_mod.lib
.ENDL cap_bcs
"""

CAP_MODEL = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"


def force_values(r_ref=20e3, cells=None, current=10e-6, leak=1e-9, reverse=9.9e-6):
    """Printed values of a force run with known resistors and currents."""
    cells = cells or [2e3 * (cell + 1) for cell in range(8)]
    values = {}
    for cell, r_cell in enumerate(cells):
        label = f"f{cell}"
        values |= {f"ifa_{label}": current, f"ifb_{label}": -(current + leak), f"vref_{label}": r_ref * current,
                   f"vcell_{label}": r_cell * (current + leak), f"vmid_{label}": 0.5 * r_ref * current}
    values |= {"ifa_r7": -(reverse + leak), "ifb_r7": reverse, "vref_r7": -r_ref * (reverse + leak),
               "vcell_r7": -cells[7] * reverse, "vmid_r7": -0.5 * r_ref * (reverse + leak)}
    return values


class Netlist(unittest.TestCase):

    def test_mim_sizes(self):
        sizes = model_bench.mim_sizes(INTEGRATOR)
        for name, side in (("ca", 5.77), ("cb", 5.77), ("ci", 8.16)):
            self.assertAlmostEqual(sizes[name][0], side)
            self.assertAlmostEqual(sizes[name][1], side)

    def test_capacitor_missing(self):
        with self.assertRaises(BenchError):
            model_bench.mim_sizes(INTEGRATOR.replace("xci ", "xcz "))
        with self.assertRaises(BenchError):
            model_bench.mim_sizes(".subckt ota A\n.ends ota\n")

    def test_capacitance(self):
        # 100 um2 at 1.5 fF/um2 and 40 um at 40 aF/um
        self.assertAlmostEqual(model_bench.mim_capacitance(10, 10, 1.5e-15, 40e-18), 151.6e-15)

    def test_kit_constants(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, "cornerCAP.lib"), "w") as handle:
            handle.write(CAP_LIB)
        with open(os.path.join(folder, "capacitors_mod.lib"), "w") as handle:
            handle.write(CAP_MODEL)
        header = f".lib {folder}/cornerCAP.lib cap_bcs\n"
        area, perimeter = model_bench.mim_constants(header)
        self.assertAlmostEqual(area, 1.35e-15)
        self.assertAlmostEqual(perimeter, 40e-18)
        with self.assertRaises(BenchError):
            model_bench.mim_constants(f".lib {folder}/cornerCAP.lib cap_wcs\n")

    def test_spice_numbers(self):
        self.assertAlmostEqual(model_bench.spice_number("5.77u"), 5.77e-6)
        self.assertAlmostEqual(model_bench.spice_number("2Meg"), 2e6)
        with self.assertRaises(BenchError):
            model_bench.spice_number("wide")
        with self.assertRaises(BenchError):
            model_bench.arithmetic("__import__('os')")


class Measures(unittest.TestCase):

    def test_printed_values(self):
        text = "ifa_f7              =  1.002296e-05 from=  2.4e-05 to=  2.5e-05\nifa_f7 = 1.0022961234e-05\n"
        self.assertAlmostEqual(model_bench.measures(text, ["ifa_f7"])["ifa_f7"], 1.0022961234e-05)

    def test_missing_or_failed_value(self):
        with self.assertRaises(BenchError):
            model_bench.measures(" meas tran ifa_f7 avg i(vifa) failed!\n", ["ifa_f7"])
        with self.assertRaises(BenchError):
            model_bench.measures("ifa_f7 = nan\n", ["ifa_f7"])


class Force(unittest.TestCase):

    def test_known_chain(self):
        params = model_bench.force_parameters(force_values())
        self.assertAlmostEqual(params["r_ref"], 20e3)
        self.assertAlmostEqual(params["r_cell7"], 16e3)
        self.assertAlmostEqual(params["r_cell0"], 2e3)
        self.assertAlmostEqual(params["i_fwd"], 10e-6)
        self.assertAlmostEqual(params["i_rev"], 9.9e-6)
        self.assertAlmostEqual(params["i_leak"], 1e-9)
        self.assertAlmostEqual(params["preset_share"], 0.5)

    def test_wrong_direction(self):
        values = force_values()
        values["ifb_r7"] = -values["ifb_r7"]
        with self.assertRaises(BenchError):
            model_bench.force_parameters(values)


class Ota(unittest.TestCase):

    def test_known_gain_and_offset(self):
        # OUT = VCM - 5000*(vd - 0.2 mV), clipped to the rails
        vcm = 0.35
        rows = [[step * 2e-6, min(1.2, max(0.0, vcm - 5000 * (step * 2e-6 - 0.2e-3)))] for step in range(-2000, 2001)]
        params = model_bench.ota_parameters(rows, vcm)
        self.assertAlmostEqual(params["a0"], 5000, delta=1)
        self.assertAlmostEqual(params["v_ota_offset"], 0.2e-3, delta=1e-8)

    def test_no_crossing(self):
        rows = [[step * 1e-6, 0.6] for step in range(-10, 11)]
        with self.assertRaises(BenchError):
            model_bench.ota_parameters(rows, 0.35)

    def test_garbled_file(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "ota_sweep.txt")
        with open(path, "w") as handle:
            handle.write("0 0.3\n1e-6 0.2 9\n2e-6 0.1\n")
        with self.assertRaises(BenchError):
            model_bench.read_columns(path, 2)
        with open(path, "w") as handle:
            handle.write("0 0.3\n1e-6 zero\n2e-6 0.1\n")
        with self.assertRaises(ValueError):
            model_bench.read_columns(path, 2)


class Comparator(unittest.TestCase):

    def test_known_trip(self):
        # Trips at -1.05 mV going up and -1.15 mV going down
        levels = model_bench.comparator_levels(-1e-3, 2e-3, 21)
        half = len(levels) // 2
        decisions = [int(level > -1.05e-3) for level in levels[:half]] + [int(level > -1.15e-3) for level in levels[half:]]
        self.assertAlmostEqual(model_bench.comparator_offset(levels, decisions), -1.1e-3)

    def test_chatter_is_centred(self):
        levels = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 5.0, 4.0, 3.0, 2.0, 1.0, 0.0]
        decisions = [0, 1, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0]
        self.assertAlmostEqual(model_bench.comparator_offset(levels, decisions), 0.5 * (1.5 + 2.5))

    def test_trip_outside(self):
        levels = model_bench.comparator_levels(0.0, 1e-3, 5)
        with self.assertRaises(BenchError):
            model_bench.comparator_offset(levels, [1] * len(levels))


class Codes(unittest.TestCase):

    def test_worst_error_either_sign(self):
        params = {"r_ref": 20e3} | {f"r_cell{cell}": 2e3 * (cell + 1) for cell in range(8)}
        ideal = {cell: 256 * 2e3 * (cell + 1) / 20e3 for cell in range(8)}
        high = {cell: round(ideal[cell]) for cell in range(8)} | {2: round(ideal[2]) + 2}
        low = {cell: round(ideal[cell]) for cell in range(8)} | {5: round(ideal[5]) - 3}
        self.assertAlmostEqual(model_bench.worst_error(high, params), high[2] - ideal[2])
        self.assertAlmostEqual(model_bench.worst_error(low, params), low[5] - ideal[5])
        both = high | {5: low[5]}
        self.assertAlmostEqual(model_bench.worst_error(both, params), low[5] - ideal[5])

    def test_model_report(self):
        text = "".join(f"cell {cell} code {10 * cell} expected {10 * cell} value {10 * cell + 0.25}\n"
                       for cell in range(8))
        self.assertEqual(model_bench.model_codes(text)[3], (30, 30))
        self.assertAlmostEqual(model_bench.model_values(text)[3], 30.25)
        with self.assertRaises(BenchError):
            model_bench.model_codes(text.replace("cell 7", "cell x"))
        with self.assertRaises(BenchError):
            model_bench.model_values(text.replace("value 70.25", "value x"))

    def test_transistor_value(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "conversion.txt")
        lines = {"half": 16, "code": 29, "dout_final": 1, "vint_final": 0.35, "vcm_final": 0.34,
                 "vref": 0.2, "ci_over_ca": 2.0, "ratio": 0.9}
        with open(path, "w") as handle:
            handle.write("".join(f"{name} {value}\n" for name, value in lines.items()))
        # 8 * (29 + 0.5 + (0.34 - 0.35) / 0.1)
        self.assertAlmostEqual(model_bench.transistor_value_of(path), 235.2)
        with open(path, "w") as handle:
            handle.write("".join(f"{name} {value}\n" for name, value in (lines | {"half": 128}).items()))
        with self.assertRaises(BenchError):
            model_bench.transistor_value_of(path)
        with self.assertRaises(BenchError):
            model_bench.transistor_value_of(os.path.join(folder, "missing.txt"))

    def test_sweep_summary(self):
        rows = [(0.1, 26), (0.1 + 1 / 256, 27), (0.1 + 3 / 256, 29)]
        low, high, first, last, missing = model_bench.sweep_summary(rows)
        self.assertEqual((first, last, missing), (26, 29, [28]))
        self.assertAlmostEqual(high, 26 - 25.6)


class ParameterFile(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = os.path.join(self.folder, "model.params")
        self.params = {name: 1.0 + index for index, name in enumerate(model_bench.PARAM_NAMES)}

    def test_round_trip(self):
        model_bench.write_params(self.path, self.params, "test")
        self.assertEqual(model_bench.read_params(self.path), self.params)

    def test_missing_parameter(self):
        del self.params["a0"]
        with self.assertRaises(BenchError):
            model_bench.write_params(self.path, self.params, "test")

    def test_garbled_file(self):
        model_bench.write_params(self.path, self.params, "test")
        with open(self.path, "a") as handle:
            handle.write("a0\n")
        with self.assertRaises(BenchError):
            model_bench.read_params(self.path)


class ModelFile(unittest.TestCase):
    """The model refuses a parameter file that misses or garbles a value."""

    def run_model(self, params):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "model.params")
        with open(path, "w") as handle:
            handle.write(params)
        vvp = model_bench.compile_model(folder, os.path.join(ROOT, "model", "tb_lofkel_model.sv"))
        return subprocess.run(["vvp", "-n", vvp, f"+params={path}"], capture_output=True, text=True)

    def test_missing_and_garbled(self):
        good = "".join(f"{name} 1.0\n" for name in model_bench.PARAM_NAMES)
        for text in (good.replace("a0 1.0\n", ""), good.replace("a0 1.0", "a0 one"), good + "gain 2\n"):
            done = self.run_model(text)
            self.assertIn("FATAL", done.stdout + done.stderr)
            self.assertNotIn("cell 0 code", done.stdout)


if __name__ == "__main__":
    unittest.main()
