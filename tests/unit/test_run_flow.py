# ==============================================================================
# test_run_flow.py          Tests of the flow script's figure parsing
# ==============================================================================

import os
import subprocess
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def parse(case):
    return subprocess.run(
        ["bash", os.path.join(ROOT, "scripts", "run_flow.sh"), "--parse", os.path.join(CASES, case)],
        capture_output=True, text=True)


class Parsing(unittest.TestCase):

    def test_known_answer(self):
        result = parse("known")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "setup_slack_ns = 9.408",
            "hold_slack_ns = -0.021",
            "violations = 3",
        ])

    def test_empty_drc_report_counts_zero(self):
        result = parse("clean")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "setup_slack_ns = 9.408",
            "hold_slack_ns = 0.089",
            "violations = 0",
        ])

    def test_bad_input_fails_without_figures(self):
        for case in ("no_drc_report", "garbled_slack", "two_hold_lines", "garbled_drc", "nocase"):
            with self.subTest(case=case):
                result = parse(case)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
