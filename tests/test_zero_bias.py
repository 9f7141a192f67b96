import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khudel import zero_bias  # noqa: E402

FREQ = 1.975e9 + 25e6 * np.arange(83)
PS = 1e-12


def write_run(folder, forward_ps=300.0, reverse_ps=297.5, error_code=None, skip=None):
    """Ideal steps of 3.125 ps, S12 shorter by a fixed delay at +1 mV and longer at -1 mV.

    Code error_code is 1 ps long in S21.
    """
    omega = 2 * np.pi * FREQ
    for polarity, (forward, reverse) in (("plus", (forward_ps, reverse_ps)), ("minus", (reverse_ps, forward_ps))):
        for code in range(64):
            if (polarity, code) == skip:
                continue
            extra = 1.0 if code == error_code else 0.0
            s21 = 0.3 * np.exp(-1j * omega * (forward + 3.125 * code + extra) * PS)
            s12 = 0.3 * np.exp(-1j * omega * (reverse + 3.125 * code) * PS)
            s11 = 0.05 + 0 * FREQ
            s22 = -0.04 + 0 * FREQ
            columns = [FREQ]
            for vector in (s11, s21, s12, s22):
                columns += [vector.real, vector.imag]
            header = "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"
            np.savetxt(Path(folder) / f"sp_{polarity}_{code:02d}.dat", np.column_stack(columns),
                       header=header, comments="", fmt="%.16e")


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = zero_bias.main([str(folder)])
    values = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return status, values, err.getvalue()


class ZeroBiasTest(unittest.TestCase):
    def test_known_delays(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, error_code=40)
            status, values, error = run(folder)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(values["code0_delay_s21_plus_ps"], 300.0, places=3)
        self.assertAlmostEqual(values["code0_delay_s12_plus_ps"], 297.5, places=3)
        self.assertAlmostEqual(values["code0_delay_s21_minus_ps"], 297.5, places=3)
        self.assertAlmostEqual(values["code0_delay_s12_minus_ps"], 300.0, places=3)
        # one code 1 ps off among 64 gives 1 / 8 ps RMS, in S21 only
        self.assertAlmostEqual(values["rms_error_s21_plus_ps"], 0.125, places=4)
        self.assertAlmostEqual(values["rms_error_s12_plus_ps"], 0.0, places=4)
        self.assertAlmostEqual(values["rms_error_s21_minus_ps"], 0.125, places=4)
        self.assertAlmostEqual(values["rms_error_s12_minus_ps"], 0.0, places=4)
        # 2.5 ps of lead is 1.8 deg at 2 GHz, and code 40's 3.5 ps is 5.04 deg at 4 GHz
        self.assertAlmostEqual(values["s12_lead_min_plus_deg"], 1.8, places=3)
        self.assertAlmostEqual(values["s12_lead_max_plus_deg"], 5.04, places=3)
        # at -1 mV S12 lags by 2.5 ps, by 1.5 ps in code 40 (-1.08 deg at 2 GHz)
        self.assertAlmostEqual(values["s12_lead_min_minus_deg"], -3.6, places=3)
        self.assertAlmostEqual(values["s12_lead_max_minus_deg"], -1.08, places=3)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, skip=("minus", 17))
            status, values, error = run(folder)
        self.assertEqual(status, 1)
        self.assertIn("sp_minus_17.dat", error)
        self.assertEqual(values, {})

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            path = Path(folder) / "sp_plus_05.dat"
            path.write_text(path.read_text().replace("e-01", "e-0x", 1))
            status, _, error = run(folder)
        self.assertEqual(status, 1)
        self.assertIn("sp_plus_05.dat", error)

    def test_no_folder_fails(self):
        status, _, error = run("/nonexistent/run")
        self.assertEqual(status, 1)
        self.assertIn("no run folder", error)


if __name__ == "__main__":
    unittest.main()
