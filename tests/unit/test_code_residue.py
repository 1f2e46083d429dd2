# ==============================================================================
# test_code_residue.py      Tests of the code-plus-residue measurement
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import code_residue  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "code_residue.py")


def convert(ratio, half, offset=0.0, vref=0.2, ci_over_ca=2.0, vcm=0.35):
    """Ideal first-order conversion with the product's sequence.

    The state is in volts at VINT. Each cycle adds the input step and the
    offset, less a reference step when the decision before the cycle asks.
    """
    q = vref / ci_over_ca
    state = -0.5 * q
    counts = []
    for sign in (1, -1):
        total = 0
        for _ in range(half):
            decision = (state > 0) if sign > 0 else (state < 0)
            state += sign * ratio * q + offset * q - sign * decision * q
            total += decision
        counts.append(total)
        if sign > 0:
            state_half = state
            state = -state
    dout_final = 1.0 if state > 0 else 0.0
    code = counts[0] + counts[1] + (1 - dout_final)
    return {
        "half": half, "code": code, "dout_final": dout_final,
        "vint_final": vcm + state, "vcm_final": vcm, "vref": vref,
        "ci_over_ca": ci_over_ca, "ratio": ratio,
        "count_forward": counts[0], "count_second": counts[1],
        "vint_half": vcm + state_half, "vcm_half": vcm,
    }


def write(values, folder, name="conversion.txt"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} {value}\n")
    return path


class KnownAnswers(unittest.TestCase):

    def test_known_residue(self):
        # code 100 with the final decision high, state 50 mV below VCM, so
        # the residue is half a step of 100 mV
        values = {"half": 128, "code": 100, "dout_final": 1, "vint_final": 0.30,
                  "vcm_final": 0.35, "vref": 0.2, "ci_over_ca": 2.0,
                  "ratio": 1}
        self.assertAlmostEqual(code_residue.residue(values), 0.5)
        self.assertAlmostEqual(code_residue.count(values), 100)
        self.assertAlmostEqual(code_residue.scaled(values), 101.0)

    def test_final_decision_removed(self):
        values = {"half": 32, "code": 10, "dout_final": 0, "vint_final": 0.35,
                  "vcm_final": 0.35, "vref": 0.2, "ci_over_ca": 2.0,
                  "ratio": 1}
        self.assertAlmostEqual(code_residue.count(values), 9)
        self.assertAlmostEqual(code_residue.scaled(values), 4 * 9.5)

    def test_ideal_code_from_ratio(self):
        values = convert(0.9, 32)
        self.assertAlmostEqual(code_residue.ideal(values), 230.4)

    def test_ideal_conversions(self):
        for ratio in (0.1, 0.37, 0.5, 0.9, 0.98):
            for half in (32, 128):
                values = convert(ratio, half)
                self.assertAlmostEqual(code_residue.scaled(values), 256 * ratio, places=6)
                self.assertLessEqual(abs(values["code"] - 2 * half * ratio), 0.5 + 1e-9)

    def test_offset_share(self):
        for offset in (-0.05, 0.0, 0.03, 0.08):
            values = convert(0.1, 32, offset=offset)
            self.assertAlmostEqual(code_residue.offset_share(values), offset, places=6)
            # the reversal cancels the offset in code plus residue
            self.assertAlmostEqual(code_residue.scaled(values), 25.6, places=6)

    def test_supply_shift_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            low = write(convert(0.80, 32), folder, "low.txt")
            high = write(convert(0.81, 32), folder, "high.txt")
            env = dict(os.environ, SIGNOFF_DIR=folder)
            forward = subprocess.run([sys.executable, SCRIPT, "supply", "low.txt", "high.txt"],
                                     capture_output=True, text=True, env=env)
            backward = subprocess.run([sys.executable, SCRIPT, "supply", "high.txt", "low.txt"],
                                      capture_output=True, text=True, env=env)
            self.assertEqual(forward.returncode, 0, forward.stderr)
            self.assertIn("shift_lsb = 2.5600", forward.stdout)
            self.assertIn("shift_lsb = -2.5600", backward.stdout)
            del low, high


class BadInputs(unittest.TestCase):

    def run_offset(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "conversion.txt"), "w") as handle:
                    handle.write(text)
            env = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, SCRIPT, "offset", "conversion.txt"],
                                  capture_output=True, text=True, env=env)

    def test_missing_file_fails(self):
        result = self.run_offset(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_value_fails(self):
        values = convert(0.1, 32)
        del values["vref"]
        text = "".join(f"{key} {value}\n" for key, value in values.items())
        self.assertNotEqual(self.run_offset(text).returncode, 0)

    def test_garbled_value_fails(self):
        values = convert(0.1, 32)
        text = "".join(f"{key} {value}\n" for key, value in values.items())
        self.assertNotEqual(self.run_offset(text.replace("half 32", "half 3x2")).returncode, 0)
        self.assertNotEqual(self.run_offset(text + "stray\n").returncode, 0)
        self.assertNotEqual(self.run_offset(text + "half 64\n").returncode, 0)
        self.assertNotEqual(self.run_offset(text.replace("vref 0.2", "vref nan")).returncode, 0)

    def test_good_file_passes(self):
        values = convert(0.1, 32)
        text = "".join(f"{key} {value}\n" for key, value in values.items())
        result = self.run_offset(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("residual_lsb = 0.0000", result.stdout)


if __name__ == "__main__":
    unittest.main()
