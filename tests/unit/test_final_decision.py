# ==============================================================================
# test_final_decision.py    Tests of the final decision in conversion.inc
# ==============================================================================

import os
import shutil
import subprocess
import tempfile
import unittest

from test_half_counts import CYCLE, pulses

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

T_REV = 5e-6
T_VALID = 10.5e-6


def run_conversion(code, b_windows):
    """Result file of conversion.inc for a known code and B pattern."""
    folder = tempfile.mkdtemp()
    result_path = os.path.join(folder, "conversion.txt")
    bits = "\n".join(f"vcode{bit} code{bit} 0 {pulses([(T_VALID, 12e-6)]) if code >> bit & 1 else '0'}"
                     for bit in range(8))
    deck = f"""final decision of a known conversion
vvdd vdd 0 1.2
vcell cellnum 0 7
vhalf halfnum 0 8
varea careanum 0 1.5e-15
vrev rev 0 {pulses([(T_REV, 11.5e-6)])}
vvalid valid 0 {pulses([(T_VALID, 11.5e-6)])}
vb b 0 {pulses(b_windows)}
{bits}
vfa xcore.fa 0 0.6
vft xcore.xkm.ft 0 0.4
vct xcore.xkm.c7t 0 0.38
vcb xcore.xkm.c7b 0 0.2
vrsa xcore.rsa 0 0.6
vrsb xcore.rsb 0 0.4
vint xcore.vint 0 0.33
vcm xcore.vcm 0 0.34
.tran 1n 12u 0 10n
.control
run
set result = {result_path}
.endc
.include benches/conversion.inc
.control
echo "result $ok"
.endc
.end
"""
    path = os.path.join(folder, "conversion.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    values = {}
    if os.path.exists(result_path):
        with open(result_path) as handle:
            for line in handle.read().splitlines():
                name, _, value = line.partition(" ")
                values[name] = value
    shutil.rmtree(folder)
    for line in result.stdout.splitlines():
        if line.startswith("result "):
            return values, int(line.split()[1])
    raise AssertionError("no result line:\n" + result.stdout + result.stderr)


# two cycles high before the reversal, three after it
WINDOWS = [(T_REV - 3 * CYCLE, T_REV - CYCLE), (T_REV + CYCLE, T_REV + 4 * CYCLE)]


class FinalDecision(unittest.TestCase):

    def test_decision_that_adds_one(self):
        values, ok = run_conversion(6, WINDOWS)
        self.assertEqual((values["dout_final"], ok), ("0", 1))

    def test_decision_that_adds_nothing(self):
        values, ok = run_conversion(5, WINDOWS)
        self.assertEqual((values["dout_final"], ok), ("1", 1))

    def test_code_beyond_one_decision_fails(self):
        self.assertEqual(run_conversion(8, WINDOWS)[1], 0)
