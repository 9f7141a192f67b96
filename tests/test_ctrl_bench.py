import cmath
import json
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khudel import ctrl_bench, flow_figures  # noqa: E402
from khudel.ctrl_bench import BenchError  # noqa: E402
from khudel.flow_figures import FlowError  # noqa: E402


def parse_parameters(text):
    lines = text.splitlines()
    frequencies = [float(v) for v in lines[1].split()[1:]]
    s21 = {}
    for line in lines[2:]:
        fields = line.split()
        bit, state, index = (int(v) for v in fields[:3])
        values = [float(v) for v in fields[3:]]
        s21[bit, state, index] = complex(values[2], values[3])
    return lines[0], frequencies, s21


def model_delay_ps(text, code):
    """The model's delay for matched bits: phase of the product of S21 across f- and f+."""
    _, frequencies, s21 = parse_parameters(text)
    product = [1.0, 1.0]
    for bit in range(6):
        state = (code >> bit) & 1
        product[0] *= s21[bit, state, 0]
        product[1] *= s21[bit, state, 2]
    turn = product[1] * product[0].conjugate()
    return -cmath.phase(turn) / (2 * math.pi * (frequencies[2] - frequencies[0])) * 1e12


class IdealParameters(unittest.TestCase):
    def test_file_layout(self):
        tag, frequencies, s21 = parse_parameters(ctrl_bench.parameter_text())
        self.assertEqual(tag, "khudel_model 1")
        self.assertEqual(frequencies, [2.975e9, 3.0e9, 3.025e9])
        self.assertEqual(len(s21), 36)

    def test_every_code_is_base_plus_steps(self):
        text = ctrl_bench.parameter_text()
        self.assertAlmostEqual(ctrl_bench.base_ps(), 315.0)
        for code in (0, 1, 2, 21, 32, 42, 63):
            self.assertAlmostEqual(model_delay_ps(text, code), 315.0 + 3.125 * code, places=6)

    def test_bits_are_told_apart(self):
        # Code 1 and code 32 differ by 96.875 ps, so a reversed bit order cannot pass.
        text = ctrl_bench.parameter_text()
        self.assertAlmostEqual(model_delay_ps(text, 32) - model_delay_ps(text, 1), 96.875,
                               places=6)

    def test_state_one_is_longer(self):
        # A lag is a falling phase: S21 of the longer state turns further clockwise.
        _, frequencies, s21 = parse_parameters(ctrl_bench.parameter_text())
        turn = s21[3, 1, 1] / s21[3, 0, 1]
        expected = -2 * math.pi * frequencies[1] * 25e-12
        self.assertAlmostEqual(cmath.phase(turn), math.remainder(expected, 2 * math.pi),
                               places=9)


class SimulationFigures(unittest.TestCase):
    def test_figures_read(self):
        log = "FAIL at 3.0 ns: x\nreset_unknowns = 2\nfailures = 7\n"
        self.assertEqual(ctrl_bench.read_figures(log), {"failures": 7, "reset_unknowns": 2})

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            ctrl_bench.read_figures("failures = 0\n")

    def test_garbled_figure_fails(self):
        with self.assertRaises(BenchError):
            ctrl_bench.read_figures("reset_unknowns = 0\nfailures = x\n")


ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
REPORT = {"finish__timing__setup__ws": 6.5, "finish__timing__hold__ws": -0.25}


class FlowFigures(unittest.TestCase):
    def test_known_metrics(self):
        values = flow_figures.figures(ROUTE, REPORT)
        self.assertEqual(values["route_violations"], 5)
        self.assertEqual(values["setup_slack_ns"], 6.5)
        self.assertEqual(values["hold_slack_ns"], -0.25)

    def test_missing_metric_fails(self):
        for metrics, key in ((ROUTE, "detailedroute__antenna__violating__nets"),
                             (REPORT, "finish__timing__hold__ws")):
            damaged = {k: v for k, v in metrics.items() if k != key}
            with self.subTest(key=key), self.assertRaises(FlowError):
                if metrics is ROUTE:
                    flow_figures.figures(damaged, REPORT)
                else:
                    flow_figures.figures(ROUTE, damaged)

    def test_garbled_metric_fails(self):
        for value in ("N/A", float("nan"), None, True):
            with self.subTest(value=value), self.assertRaises(FlowError):
                flow_figures.figures(ROUTE, dict(REPORT, finish__timing__setup__ws=value))

    def test_unreadable_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = os.path.join(folder, "6_report.json")
            with open(broken, "w") as handle:
                handle.write('{"finish__timing__setup__ws": ')
            with self.assertRaises(FlowError):
                flow_figures.load(broken)
            with self.assertRaises(FlowError):
                flow_figures.load(os.path.join(folder, "absent.json"))
            good = os.path.join(folder, "route.json")
            with open(good, "w") as handle:
                json.dump(ROUTE, handle)
            self.assertEqual(flow_figures.load(good), ROUTE)


if __name__ == "__main__":
    unittest.main()
