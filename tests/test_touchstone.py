import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khudel import touchstone  # noqa: E402

FREQ = 1.975e9 + 25e6 * np.arange(83)
PS = 1e-12


def known_two_port(code):
    """A lossy delay of 300 ps plus the code's steps, unequally matched at each port.

    S12 leads S21 by 0.03 rad plus 0.5 mrad a code, 1.72 to 3.52 deg.
    """
    omega = 2 * np.pi * FREQ
    delay = (300 + 3.125 * code) * PS
    s21 = 0.2 * np.exp(-1j * omega * delay)
    s12 = 0.19 * np.exp(-1j * (omega * delay - 0.03 - 0.0005 * code))
    s11 = (0.05 + 0.001 * code) * np.exp(1j * omega * 40 * PS)
    s22 = -0.03j + 0 * FREQ
    return {"s_1_1": s11, "s_2_1": s21, "s_1_2": s12, "s_2_2": s22}


def write_run(folder, codes=range(64)):
    for code in codes:
        vectors = known_two_port(code)
        header = ["frequency"]
        columns = [FREQ]
        for name, value in vectors.items():
            header += [name, name]
            columns += [value.real, value.imag]
        np.savetxt(Path(folder) / f"sp_{code:02d}.dat", np.column_stack(columns),
                   header=" ".join(header), comments="", fmt="%.16e")


def run(folder, out, revision="0123abc"):
    err = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
        status = touchstone.main([str(folder), str(out), "--corner", "tt", "--revision", revision])
    return status, err.getvalue()


class TouchstoneTest(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            out = Path(folder) / "out"
            status, error = run(folder, out)
            self.assertEqual(status, 0, error)
            self.assertEqual(len(list(out.glob("khudel_code_*.s2p"))), 64)
            for code in (0, 37, 63):
                network = skrf.Network(str(out / f"khudel_code_{code:02d}.s2p"))
                vectors = known_two_port(code)
                np.testing.assert_allclose(network.f, FREQ, rtol=1e-12)
                np.testing.assert_allclose(network.z0, 50.0)
                np.testing.assert_allclose(network.s[:, 0, 0], vectors["s_1_1"], atol=1e-12)
                np.testing.assert_allclose(network.s[:, 1, 0], vectors["s_2_1"], atol=1e-12)
                np.testing.assert_allclose(network.s[:, 0, 1], vectors["s_1_2"], atol=1e-12)
                np.testing.assert_allclose(network.s[:, 1, 1], vectors["s_2_2"], atol=1e-12)
                self.assertIn(f"code {code},", network.comments)

            # the delay read back is the code's own
            network = skrf.Network(str(out / "khudel_code_08.s2p"))
            phase = np.unwrap(np.angle(network.s[:, 1, 0]))
            delay = -np.polyfit(2 * np.pi * network.f, phase, 1)[0]
            self.assertAlmostEqual(delay / PS, 325.0, places=6)

    def test_caveats_in_every_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            out = Path(folder) / "out"
            status, error = run(folder, out)
            self.assertEqual(status, 0, error)
            for code in (0, 8, 63):
                comments = skrf.Network(str(out / f"khudel_code_{code:02d}.s2p")).comments
                self.assertIn("Source revision 0123abc", comments)
                self.assertIn("leads that of S21 by 1.72 to 3.52 deg", comments)
                self.assertIn("No DC point: the sweep starts at 1.975 GHz", comments)
            # code 8 leads by 34 mrad (1.95 deg) at 3 GHz, 1.8 ps of reverse delay
            comments = skrf.Network(str(out / "khudel_code_08.s2p")).comments
            self.assertIn("by 1.95 deg in this code at 3.000 GHz", comments)
            self.assertIn("reverse delay is 1.8 ps shorter", comments)

    def test_empty_revision_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            status, error = run(folder, Path(folder) / "out", revision=" ")
            self.assertEqual(status, 1)
            self.assertIn("revision", error)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, codes=range(63))
            status, error = run(folder, Path(folder) / "out")
            self.assertEqual(status, 1)
            self.assertIn("sp_63.dat", error)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            path = Path(folder) / "sp_12.dat"
            lines = path.read_text().splitlines()
            lines[20] = lines[20][: len(lines[20]) // 2]
            path.write_text("\n".join(lines) + "\n")
            status, error = run(folder, Path(folder) / "out")
            self.assertEqual(status, 1)
            self.assertIn("sp_12.dat", error)

    def test_grid_without_band_edges_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            for code in range(64):
                path = Path(folder) / f"sp_{code:02d}.dat"
                lines = path.read_text().splitlines()
                path.write_text("\n".join(lines[:60]) + "\n")
            status, error = run(folder, Path(folder) / "out")
            self.assertEqual(status, 1)
            self.assertIn("band", error)

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, error = run(Path(folder) / "none", Path(folder) / "out")
            self.assertEqual(status, 1)
            self.assertIn("no such folder", error)


if __name__ == "__main__":
    unittest.main()
