# ==============================================================================
# test_half_counts.py       Tests of the ones counted in each half
# ==============================================================================

import os
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

CYCLE = 500e-9
T_REV = 5e-6


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def pulses(windows, level=1.2, edge=1e-9):
    """Piecewise-linear waveform, high over each (start, stop) window."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + edge, level), (stop, level), (stop + edge, 0.0)]
    return pwl(points)


def run_counts(b_windows, t_rev=T_REV, t_valid=T_REV + 3e-6, half=4):
    """Counts and ok flag from step_times.inc and half_counts.inc."""
    rev = pulses([(t_rev, 11e-6)]) if t_rev is not None else "0"
    valid = pulses([(t_valid, 12e-6)]) if t_valid is not None else "0"
    deck = f"""half counts of a known B pattern
vvdd vdd 0 1.2
vhalf halfnum 0 {half}
vrev rev 0 {rev}
vvalid valid 0 {valid}
vb b 0 {pulses(b_windows)}
rb b 0 1k
.tran 1n 12u 0 10n
.control
run
.endc
.include benches/step_times.inc
.include benches/half_counts.inc
.control
echo "result $&count_forward $&count_second $ok"
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "counts.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=ROOT, capture_output=True,
                                text=True, timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith("result "):
            forward, second, ok = line.split()[1:]
            return float(forward), float(second), int(ok)
    raise AssertionError("no result line:\n" + result.stdout + result.stderr)


class HalfCounts(unittest.TestCase):

    def test_known_pattern(self):
        # two whole cycles high before the reversal, three after it
        windows = [(T_REV - 3 * CYCLE, T_REV - CYCLE), (T_REV + CYCLE, T_REV + 4 * CYCLE)]
        self.assertEqual(run_counts(windows), (2.0, 3.0, 1))

    def test_halves_are_not_swapped(self):
        windows = [(T_REV - 4 * CYCLE, T_REV - CYCLE), (T_REV + CYCLE, T_REV + 2 * CYCLE)]
        self.assertEqual(run_counts(windows), (3.0, 1.0, 1))

    def test_no_reversal_fails(self):
        self.assertEqual(run_counts([], t_rev=None)[2], 0)

    def test_reversal_after_valid_fails(self):
        self.assertEqual(run_counts([], t_rev=9e-6, t_valid=7e-6)[2], 0)


if __name__ == "__main__":
    unittest.main()
