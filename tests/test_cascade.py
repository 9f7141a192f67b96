import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khudel import cascade, measure  # noqa: E402
from khudel.measure import MeasureError  # noqa: E402

FREQ = 1.975e9 + 25e6 * np.arange(83)
PS = 1e-12


def write_bit(folder, bit, state, delay, reflection=1e-6, loss_db=1.0):
    """A matched or slightly mismatched delay as wrdata would write it (complex as two columns)."""
    omega = 2 * np.pi * FREQ
    s21 = 10 ** (-loss_db / 20) * np.exp(-1j * omega * delay)
    s11 = reflection * np.exp(-2j * omega * delay) + 0 * FREQ
    columns = [FREQ]
    header = ["frequency"]
    for name, value in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s21), ("s_2_2", s11)):
        columns += [np.real(value), np.imag(value)]
        header += [name, name]
    np.savetxt(folder / f"bit{bit}_{state}.dat", np.column_stack(columns),
               header=" ".join(header), comments="", fmt="%.16e")


def write_line(folder, step_errors=None, reflection=1e-6, reflections=None):
    """reflections maps (bit, state) to the reflection of that bit state alone."""
    step_errors = step_errors or {}
    reflections = reflections or {}
    for bit in range(6):
        base = 40 * PS
        write_bit(folder, bit, 0, base, reflections.get((bit, 0), reflection))
        step = (1 << bit) * 3.125 * PS + step_errors.get(bit, 0.0) * PS
        write_bit(folder, bit, 1, base + step, reflections.get((bit, 1), reflection))


def run(folder):
    result = subprocess.run([sys.executable, "-m", "khudel.cascade", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class CascadeTest(unittest.TestCase):

    def test_ideal_bits_give_an_ideal_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_line(Path(folder))
            code, figures, _ = run(folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["cascade_rms_error_ps"], 0.0, places=6)
        self.assertAlmostEqual(figures["cascade_il_variation_db"], 0.0, places=6)
        self.assertAlmostEqual(figures["cascade_il_ref_4ghz_db"], 6.0, places=6)
        self.assertAlmostEqual(figures["step_b5_4ghz_ps"], 0.0, places=6)

    def test_one_bit_error_reaches_the_line(self):
        # b5 1 ps long: codes 32 to 63 are 1 ps off, so the RMS is sqrt(32 / 64) ps
        with tempfile.TemporaryDirectory() as folder:
            write_line(Path(folder), {5: 1.0})
            _, figures, _ = run(folder)
        self.assertAlmostEqual(figures["step_b5_2ghz_ps"], 1.0, places=6)
        self.assertAlmostEqual(figures["cascade_rms_error_ps"], np.sqrt(0.5), places=6)

    def test_sign_of_a_short_bit(self):
        with tempfile.TemporaryDirectory() as folder:
            write_line(Path(folder), {0: -0.5})
            _, figures, _ = run(folder)
        self.assertAlmostEqual(figures["step_b0_4ghz_ps"], -0.5, places=6)

    def test_reflections_between_bits_ripple_the_line(self):
        with tempfile.TemporaryDirectory() as folder:
            write_line(Path(folder), reflection=0.1)
            _, figures, _ = run(folder)
        self.assertGreater(figures["cascade_rms_error_ps"], 0.5)
        self.assertAlmostEqual(figures["match_b0_db"], -20.0, places=6)

    def test_worst_match_known_answer(self):
        # b4's delay state alone reflects 0.1, so the worst match of the line's bits is -20 dB
        with tempfile.TemporaryDirectory() as folder:
            write_line(Path(folder), reflections={(4, 1): 0.1})
            code, figures, _ = run(folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["match_b4_db"], -20.0, places=6)
        self.assertAlmostEqual(figures["match_worst_db"], -20.0, places=6)
        self.assertLess(figures["match_b0_db"], -100.0)

    def test_worst_match_in_either_order(self):
        # -20 dB on one bit and -26 dB on another, then the other way round
        for worse, better in ((1, 5), (5, 1)):
            with tempfile.TemporaryDirectory() as folder:
                write_line(Path(folder), reflections={(worse, 0): 0.1, (better, 1): 0.05})
                _, figures, _ = run(folder)
            self.assertAlmostEqual(figures["match_worst_db"], -20.0, places=6)
            self.assertAlmostEqual(figures[f"match_b{better}_db"], 20 * np.log10(0.05), places=6)

    def test_worst_match_of_direct_figures(self):
        figures = {f"match_b{bit}_db": -30.0 - bit for bit in range(6)}
        self.assertEqual(cascade.worst_match(figures), -30.0)
        figures["match_b0_db"], figures["match_b5_db"] = -35.0, -21.5
        self.assertEqual(cascade.worst_match(figures), -21.5)
        del figures["match_b3_db"]
        with self.assertRaises(MeasureError):
            cascade.worst_match(figures)
        figures["match_b3_db"] = float("nan")
        with self.assertRaises(MeasureError):
            cascade.worst_match(figures)

    def test_garbled_bit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_line(Path(folder))
            path = Path(folder) / "bit4_1.dat"
            lines = path.read_text().splitlines()
            lines[10] = lines[10].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            code, figures, error = run(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("match_worst_db", figures)
        self.assertIn("bit4_1.dat", error)

    def test_block_files_state_their_reverse_phase_and_missing_dc(self):
        # S12 of b2's state 1 leads S21 by 2 degrees, so its file says so
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            write_line(folder)
            data = np.loadtxt(folder / "bit2_1.dat", skiprows=1)
            s12 = (data[:, 5] + 1j * data[:, 6]) * np.exp(1j * np.radians(2.0))
            data[:, 5], data[:, 6] = s12.real, s12.imag
            np.savetxt(folder / "bit2_1.dat", data, comments="", fmt="%.16e",
                       header="frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2")
            result = subprocess.run([sys.executable, "-m", "khudel.cascade", str(folder),
                                     "--touchstone", "touchstone"], cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            text = (folder / "touchstone" / "b2_1.s2p").read_text()
        self.assertIn("leads that of S21 by 2.00 to 2.00 deg", text)
        self.assertIn("No DC point: the sweep starts at 1.975 GHz", text)

    def test_missing_bit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_line(Path(folder))
            (Path(folder) / "bit3_1.dat").unlink()
            code, figures, error = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("bit3_1.dat", error)

    def test_network_reads_all_four_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bit(Path(folder), 2, 1, 10 * PS, reflection=0.2)
            network = cascade.bit_network(Path(folder), 2, 1)
        self.assertAlmostEqual(abs(network.s[0, 0, 0]), 0.2)
        self.assertAlmostEqual(abs(network.s[0, 1, 0]), 10 ** (-1 / 20))
        with self.assertRaises(MeasureError):
            cascade.bit_network(Path("/nonexistent"), 2, 1)


if __name__ == "__main__":
    unittest.main()
