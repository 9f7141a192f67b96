import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from khudel import measure, post  # noqa: E402
from khudel.measure import MeasureError, Sweep  # noqa: E402

FREQ = 1.975e9 + 25e6 * np.arange(83)
PS = 1e-12
NS = 1e-9
BASE_DELAY = 50 * PS
STEP = 3.125 * PS


# SYNTHETIC SWEEPS

def linear_phase(freq, delay_at_2ghz, delay_at_4ghz):
    """Phase whose group delay runs linearly from one value at 2 GHz to another at 4 GHz.

    The phase is quadratic in omega, so central differences recover the delay exactly.
    """
    omega = 2 * np.pi * freq
    omega_2, omega_4 = 2 * np.pi * 2e9, 2 * np.pi * 4e9
    slope = (delay_at_4ghz - delay_at_2ghz) / (omega_4 - omega_2)
    offset = delay_at_2ghz - slope * omega_2
    return -(offset * omega + slope * omega ** 2 / 2)


def ideal_line(codes=range(64), sign=1, errors=None, loss=None, return_in=None,
               return_out=None, freq=FREQ):
    """Sweeps of a delay line with code k at BASE_DELAY + k steps plus errors[k] = (ps at 2 GHz, ps at 4 GHz)."""
    errors = errors or {}
    sweeps = {}
    for code in codes:
        error_2, error_4 = errors.get(code, (0.0, 0.0))
        delay = BASE_DELAY + code * STEP
        phase = sign * linear_phase(freq, delay + error_2 * PS, delay + error_4 * PS)
        loss_db = loss(code, freq) if loss else 3 + 0.01 * code + 0 * freq
        magnitude = 10 ** (-loss_db / 20)
        s11 = 10 ** (-(return_in(code, freq) if return_in else 20 + 0 * freq) / 20) + 0j
        s22 = 10 ** (-(return_out(code, freq) if return_out else 25 + 0 * freq) / 20) * 1j
        sweeps[code] = Sweep(freq, s11, magnitude * np.exp(1j * phase), s22)
    return sweeps


def write_sweep(path, sweep, order=("s_1_1", "s_2_1", "s_1_2", "s_2_2"), digits=16):
    vectors = {"s_1_1": sweep.s11, "s_2_1": sweep.s21, "s_1_2": sweep.s21, "s_2_2": sweep.s22}
    header = ["frequency"]
    columns = [sweep.freq]
    for name in order:
        header += [name, name]
        columns += [vectors[name].real, vectors[name].imag]
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:.{digits}e}" for value in row) + "\n")


def write_sweeps(folder, sweeps):
    for code, sweep in sweeps.items():
        write_sweep(Path(folder) / f"sp_{code:02d}.dat", sweep)


def write_transient(path, time, **vectors):
    header = ["time"] + [f"v({name})" for name in vectors]
    table = np.column_stack([time] + list(vectors.values()))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


def run_post(*arguments, environment=None):
    """Figures and stderr of the post command run in this process."""
    out, err = io.StringIO(), io.StringIO()
    saved = dict(os.environ)
    try:
        if environment is not None:
            os.environ.update(environment)
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = post.main(list(arguments))
    finally:
        os.environ.clear()
        os.environ.update(saved)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


# STATES BENCH

class StatesTest(unittest.TestCase):
    def test_ideal_line(self):
        def loss(code, freq):
            return 2 + 0.02 * code + 0.5 * (freq - 2e9) / 1e9

        def return_in(code, freq):
            return 15 + 0.1 * code + 0 * freq

        def return_out(code, freq):
            return 30 - 0.1 * code + 0 * freq

        figures = measure.states_figures(ideal_line(loss=loss, return_in=return_in,
                                                    return_out=return_out))
        self.assertLess(figures["rms_error_ps"], 1e-6)
        for bit in range(6):
            for corner in ("2ghz", "4ghz", "flat"):
                self.assertAlmostEqual(figures[f"step_b{bit}_{corner}_ps"], 0, places=6)
        self.assertAlmostEqual(figures["il_variation_db"], 0.02 * 63, places=9)
        self.assertAlmostEqual(figures["il_ref_4ghz_db"], 3.0, places=9)
        self.assertAlmostEqual(figures["rl_in_db"], 15.0, places=9)
        self.assertAlmostEqual(figures["rl_out_db"], 30 - 6.3, places=9)

    def test_flipped_phase_sign_fails(self):
        with self.assertRaisesRegex(MeasureError, "code 0 group delay .* not positive"):
            measure.states_figures(ideal_line(sign=-1))
        with self.assertRaisesRegex(MeasureError, "not positive"):
            measure.mismatch_figures(ideal_line(codes=(0, 1, 2, 4, 8), sign=-1))

    def test_one_code_off_by_one_ps(self):
        figures = measure.states_figures(ideal_line(errors={5: (1.0, 1.0)}))
        self.assertAlmostEqual(figures["rms_error_ps"], 1 / math.sqrt(64), places=9)

    def test_bit_error_keeps_its_sign(self):
        figures = measure.states_figures(ideal_line(errors={4: (1.0, 1.0)}))
        self.assertAlmostEqual(figures["step_b2_2ghz_ps"], 1.0, places=9)
        self.assertAlmostEqual(figures["step_b2_4ghz_ps"], 1.0, places=9)
        self.assertAlmostEqual(figures["step_b2_flat_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["step_b1_2ghz_ps"], 0.0, places=9)

    def test_two_signed_step_error(self):
        figures = measure.states_figures(ideal_line(errors={1: (0.5, -0.8)}))
        self.assertAlmostEqual(figures["step_b0_2ghz_ps"], 0.5, places=9)
        self.assertAlmostEqual(figures["step_b0_4ghz_ps"], -0.8, places=9)
        self.assertAlmostEqual(figures["step_b0_flat_ps"], 1.3, places=9)

    def test_reference_error_moves_every_code(self):
        # a slow code 0 makes every other code look fast by the same amount
        figures = measure.states_figures(ideal_line(errors={0: (1.0, 1.0)}))
        self.assertAlmostEqual(figures["rms_error_ps"], math.sqrt(63 / 64), places=9)
        self.assertAlmostEqual(figures["step_b5_2ghz_ps"], -1.0, places=9)

    def test_rms_worst_frequency_at_either_end(self):
        for errors in ((1.0, 0.5), (0.5, 1.0)):
            figures = measure.states_figures(ideal_line(errors={5: errors}))
            self.assertAlmostEqual(figures["rms_error_ps"], 1 / 8, places=9)

    def test_rms_worst_code_first_or_last(self):
        for code in (1, 63):
            figures = measure.states_figures(ideal_line(errors={code: (-2.0, -2.0)}))
            self.assertAlmostEqual(figures["rms_error_ps"], 2 / 8, places=9)

    def test_return_loss_worst_at_either_end(self):
        for code in (0, 63):
            for edge in (2e9, 4e9):
                def return_in(this, freq, code=code, edge=edge):
                    return np.where((this == code) & (np.abs(freq - edge) < 1), 11.0, 20.0)

                figures = measure.states_figures(ideal_line(return_in=return_in,
                                                            return_out=return_in))
                self.assertAlmostEqual(figures["rl_in_db"], 11.0, places=9)
                self.assertAlmostEqual(figures["rl_out_db"], 11.0, places=9)

    def test_return_loss_outside_band_ignored(self):
        def return_in(code, freq):
            return np.where(freq < 1.99e9, 5.0, 20.0)

        figures = measure.states_figures(ideal_line(return_in=return_in))
        self.assertAlmostEqual(figures["rl_in_db"], 20.0, places=9)

    def test_loss_variation_worst_at_either_end(self):
        for code in (0, 63):
            for edge in (2e9, 4e9):
                def loss(this, freq, code=code, edge=edge):
                    return np.where((this == code) & (np.abs(freq - edge) < 1), 4.5, 3.0)

                figures = measure.states_figures(ideal_line(loss=loss))
                self.assertAlmostEqual(figures["il_variation_db"], 1.5, places=9)

    def test_reference_loss_at_4ghz(self):
        for slope in (2.0, -2.0):
            def loss(code, freq, slope=slope):
                return 8 + slope * (freq - 3e9) / 1e9 + code

            figures = measure.states_figures(ideal_line(loss=loss))
            self.assertAlmostEqual(figures["il_ref_4ghz_db"], 8 + slope, places=9)

    def test_band_errors_known_line(self):
        freq, errors = measure.band_errors(ideal_line(errors={9: (0.4, -1.2)}))
        self.assertAlmostEqual(freq[0], 2e9, delta=1)
        self.assertAlmostEqual(freq[-1], 4e9, delta=1)
        self.assertEqual(sorted(errors), list(range(64)))
        self.assertAlmostEqual(errors[9][0], 0.4, places=9)
        self.assertAlmostEqual(errors[9][-1], -1.2, places=9)
        self.assertAlmostEqual(float(np.max(np.abs(errors[8]))), 0.0, places=9)

    def test_band_errors_fail_on_flipped_sign_or_missing_code(self):
        with self.assertRaisesRegex(MeasureError, "not positive"):
            measure.band_errors(ideal_line(sign=-1))
        with self.assertRaisesRegex(MeasureError, "no sweep for code 63"):
            measure.band_errors(ideal_line(codes=range(63)))

    def test_worst_signed_in_either_order(self):
        self.assertEqual(measure.worst_signed([0.1, -0.5, 0.3]), -0.5)
        self.assertEqual(measure.worst_signed([0.3, 0.5, -0.1]), 0.5)
        self.assertEqual(measure.worst_signed([-0.5, 0.3, 0.1]), -0.5)
        with self.assertRaises(MeasureError):
            measure.worst_signed([])
        with self.assertRaises(MeasureError):
            measure.worst_signed([0.1, float("nan")])


# MISMATCH BENCH

class MismatchTest(unittest.TestCase):
    codes = (0, 1, 2, 4, 8)

    def test_ideal(self):
        figures = measure.mismatch_figures(ideal_line(codes=self.codes))
        self.assertEqual(list(figures), [f"step_error_b{bit}_ps" for bit in range(4)])
        for value in figures.values():
            self.assertLess(value, 1e-6)

    def test_magnitude_of_two_signed_error(self):
        for errors in ((0.5, -0.8), (-0.8, 0.5), (-0.5, 0.8), (0.8, -0.5)):
            figures = measure.mismatch_figures(ideal_line(codes=self.codes, errors={2: errors}))
            self.assertAlmostEqual(figures["step_error_b1_ps"], 0.8, places=9)
            self.assertAlmostEqual(figures["step_error_b0_ps"], 0.0, places=9)

    def test_each_bit_reads_its_own_code(self):
        errors = {1: (0.1, 0.1), 2: (0.2, 0.2), 4: (-0.3, -0.3), 8: (0.4, 0.4)}
        figures = measure.mismatch_figures(ideal_line(codes=self.codes, errors=errors))
        for bit, value in enumerate((0.1, 0.2, 0.3, 0.4)):
            self.assertAlmostEqual(figures[f"step_error_b{bit}_ps"], value, places=9)

    def test_cli_prints_four_decimals(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sweeps(folder, ideal_line(codes=self.codes, errors={8: (0.12345, 0.0)}))
            status, figures, error = run_post("mismatch", folder)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["step_error_b3_ps"], 0.12345, places=5)


# CORE BENCH

class CoreTest(unittest.TestCase):
    codes = (0, 1, 2, 4, 8)

    def test_known_steps(self):
        errors = {1: (0.3, -0.6), 2: (0.1, 0.1), 4: (-0.2, 0.05), 8: (0.4, 0.4)}
        figures = measure.core_figures(ideal_line(codes=self.codes, errors=errors))
        self.assertEqual(list(figures), [f"step_error_b{bit}_ps" for bit in range(4)]
                         + ["core_step_error_ps", "code0_loss_4ghz_db"])
        for bit, value in enumerate((0.6, 0.1, 0.2, 0.4)):
            self.assertAlmostEqual(figures[f"step_error_b{bit}_ps"], value, places=9)
        self.assertAlmostEqual(figures["core_step_error_ps"], 0.6, places=9)

    def test_worst_bit_first_or_last(self):
        for errors, worst in (({1: (-1.5, 0.0), 8: (0.0, 0.7)}, 1.5),
                              ({1: (0.0, 0.7), 8: (-1.5, 0.0)}, 1.5),
                              ({2: (0.2, 0.2), 4: (0.9, -0.9)}, 0.9)):
            figures = measure.core_figures(ideal_line(codes=self.codes, errors=errors))
            self.assertAlmostEqual(figures["core_step_error_ps"], worst, places=9)

    def test_reference_error_moves_every_step(self):
        figures = measure.core_figures(ideal_line(codes=self.codes, errors={0: (2.0, 2.0)}))
        for bit in range(4):
            self.assertAlmostEqual(figures[f"step_error_b{bit}_ps"], 2.0, places=9)

    def test_flipped_phase_sign_fails(self):
        with self.assertRaisesRegex(MeasureError, "not positive"):
            measure.core_figures(ideal_line(codes=self.codes, sign=-1))

    def test_code0_loss_at_4ghz(self):
        # code 0 falls from 6 dB at 2 GHz to 9 dB at 4 GHz, and every other code loses more
        def loss(code, freq):
            return 6 + 1.5 * (freq - 2e9) / 1e9 + 4 * (code > 0)

        figures = measure.core_figures(ideal_line(codes=self.codes, loss=loss))
        self.assertAlmostEqual(figures["code0_loss_4ghz_db"], 9.0, places=9)

        # the same loss rising toward 2 GHz reads the 4 GHz end alone
        def falling(code, freq):
            return 9 - 1.5 * (freq - 2e9) / 1e9

        figures = measure.core_figures(ideal_line(codes=self.codes, loss=falling))
        self.assertAlmostEqual(figures["code0_loss_4ghz_db"], 6.0, places=9)

    def test_code0_loss_needs_4ghz(self):
        short = FREQ[FREQ < 4.0e9]
        with self.assertRaisesRegex(MeasureError, "beyond each end"):
            measure.core_figures(ideal_line(codes=self.codes, freq=short))

    def test_cli_and_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sweeps(folder, ideal_line(codes=self.codes, errors={4: (0.0, -1.25)}))
            status, figures, error = run_post("core", folder)
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["core_step_error_ps"], 1.25, places=5)
            self.assertAlmostEqual(figures["step_error_b2_ps"], 1.25, places=5)
            self.assertAlmostEqual(figures["code0_loss_4ghz_db"], 3.0, places=5)

            (Path(folder) / "sp_08.dat").unlink()
            status, figures, error = run_post("core", folder)
            self.assertEqual((status, figures), (1, {}))
            self.assertIn("sp_08.dat", error)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sweeps(folder, ideal_line(codes=self.codes))
            path = Path(folder) / "sp_02.dat"
            lines = path.read_text().splitlines()
            lines[20] = lines[20].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            status, figures, error = run_post("core", folder)
            self.assertEqual((status, figures), (1, {}))
            self.assertIn("sp_02.dat", error)


# READING AND CHECKING INPUTS

class InputTest(unittest.TestCase):
    def assertFails(self, text, call, *arguments):
        with self.assertRaises(MeasureError) as caught:
            call(*arguments)
        self.assertIn(text, str(caught.exception))

    def test_ngspice_file_by_name(self):
        sweep = measure.read_sweep(CASES / "ngspice_sp.dat")
        self.assertEqual(sweep.freq.size, 83)
        self.assertAlmostEqual(sweep.freq[0], 1.975e9)

        # 10 ohm and 1 pF ahead of a matched 100 ps line
        omega = 2 * np.pi * sweep.freq
        shunt = 1 / (1 / 50 + 1j * omega * 1e-12)
        s21 = 2 * shunt / (60 + shunt) * np.exp(-1j * omega * 100 * PS)
        s11 = (10 + shunt - 50) / (10 + shunt + 50)
        self.assertLess(np.max(np.abs(sweep.s21 - s21)), 1e-7)
        self.assertLess(np.max(np.abs(sweep.s11 - s11)), 1e-7)
        self.assertEqual(measure.band_slice(sweep.freq), slice(1, 82))

    def test_column_order_and_optional_s12(self):
        sweep = ideal_line(codes=[7])[7]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sp.dat"
            write_sweep(path, sweep, order=("s_2_2", "s_2_1", "s_1_1"))
            read = measure.read_sweep(path)
        self.assertTrue(np.allclose(read.s21, sweep.s21, rtol=0, atol=1e-15))
        self.assertTrue(np.allclose(read.s22, sweep.s22, rtol=0, atol=1e-15))
        self.assertTrue(np.allclose(read.s11, sweep.s11, rtol=0, atol=1e-15))

    def test_garbled_number(self):
        self.assertFails("garbled", measure.read_sweep, CASES / "garbled.dat")

    def test_truncated_row(self):
        self.assertFails("garbled or truncated", measure.read_sweep, CASES / "truncated.dat")

    def test_nan(self):
        self.assertFails("non-finite", measure.read_sweep, CASES / "nan.dat")

    def test_no_header(self):
        self.assertFails("names are missing", measure.read_sweep, CASES / "no_header.dat")

    def test_real_where_complex_expected(self):
        self.assertFails("s_2_1 has one column", measure.read_sweep, CASES / "real_s21.dat")

    def test_missing_file(self):
        self.assertFails("missing", measure.read_sweep, CASES / "absent.dat")

    def test_missing_vector(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sp.dat"
            write_sweep(path, ideal_line(codes=[0])[0], order=("s_1_1", "s_2_1"))
            self.assertFails("s_2_2 is missing", measure.read_sweep, path)

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sp.dat"
            path.write_text("")
            self.assertFails("empty", measure.read_sweep, path)

    def test_fewer_rows(self):
        sweeps = ideal_line(codes=[0], freq=FREQ[:60])
        self.assertFails("no point beyond", measure.band_slice, sweeps[0].freq)

    def test_no_point_beyond_band(self):
        self.assertFails("no point beyond", measure.band_slice, FREQ[1:])
        self.assertFails("no point beyond", measure.band_slice, FREQ[:-1])

    def test_uneven_grid(self):
        freq = FREQ.copy()
        freq[40] += 5e6
        self.assertFails("not uniform", measure.band_slice, freq)
        self.assertFails("not uniform", measure.band_slice, FREQ[::-1])

    def test_band_edges_off_grid(self):
        self.assertFails("not a grid point", measure.band_slice, 1.97e9 + 30e6 * np.arange(70))

    def test_grids_differ_between_codes(self):
        sweeps = ideal_line(codes=range(64))
        sweeps[9] = ideal_line(codes=[9], freq=FREQ + 1e6)[9]
        self.assertFails("code 9", measure.states_figures, sweeps)

    def test_states_needs_every_code(self):
        sweeps = ideal_line(codes=range(63))
        self.assertFails("code 63", measure.states_figures, sweeps)


class FiniteTest(unittest.TestCase):
    def test_finite_figures_pass(self):
        measure.check_finite({"a": 1.0, "b": -2.5, "c": 0})

    def test_nan_or_infinity_fails(self):
        for bad in (math.nan, math.inf, -math.inf):
            with self.assertRaises(MeasureError):
                measure.check_finite({"a": 1.0, "b": bad})
            with self.assertRaises(MeasureError):
                measure.check_finite({"b": bad, "a": 1.0})


class CommandTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        write_sweeps(self.path, ideal_line(errors={1: (0.5, -0.8)}))

    def tearDown(self):
        self.folder.cleanup()

    def test_states_figures(self):
        status, figures, error = run_post("states", str(self.path))
        self.assertEqual(status, 0, error)
        names = ["rms_error_ps", "il_variation_db", "rl_in_db", "rl_out_db", "il_ref_4ghz_db"]
        names += [f"step_b{bit}_{corner}_ps" for bit in range(6) for corner in ("2ghz", "4ghz", "flat")]
        self.assertEqual(list(figures), names)
        self.assertAlmostEqual(figures["step_b0_4ghz_ps"], -0.8, places=6)
        self.assertAlmostEqual(figures["il_ref_4ghz_db"], 3.0, places=6)

    def test_folder_from_environment(self):
        status, figures, error = run_post("states", environment={"SIGNOFF_DIR": str(self.path)})
        self.assertEqual(status, 0, error)
        self.assertIn("rms_error_ps", figures)

    def test_missing_code_file(self):
        (self.path / "sp_37.dat").unlink()
        status, figures, error = run_post("states", str(self.path))
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertTrue(error.startswith("error: "))
        self.assertIn("sp_37.dat", error)

    def test_subprocess_fails_on_truncated_file(self):
        path = self.path / "sp_12.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:40] + [lines[40][:50]]) + "\n")
        result = subprocess.run([sys.executable, "-m", "khudel.post", "states", str(self.path)],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.startswith("error: "), result.stderr)
        self.assertIn("sp_12.dat", result.stderr)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1)

    def test_subprocess_prints_figures(self):
        result = subprocess.run([sys.executable, "-m", "khudel.post", "states", str(self.path)],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("step_b0_2ghz_ps = 0.500000", result.stdout.splitlines())

    def test_rows_cut_at_3ghz(self):
        path = self.path / "sp_00.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:42]) + "\n")
        status, _, error = run_post("states", str(self.path))
        self.assertEqual(status, 1)
        self.assertIn("error: ", error)

    def test_nan_in_one_file(self):
        path = self.path / "sp_50.dat"
        lines = path.read_text().splitlines()
        fields = lines[10].split()
        fields[3] = "nan"
        lines[10] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        status, figures, error = run_post("states", str(self.path))
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("non-finite", error)

    def test_no_folder(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        result = subprocess.run([sys.executable, "-m", "khudel.post", "states"], cwd=ROOT,
                                capture_output=True, text=True, timeout=60, env=environment)
        self.assertEqual(result.returncode, 1)
        self.assertTrue(result.stderr.startswith("error: "))

    def test_unknown_bench(self):
        status, _, error = run_post("noise", str(self.path))
        self.assertEqual(status, 1)
        self.assertTrue(error.startswith("error: "))


# COMPRESSION BENCH

def compressor_levels(powers_dbm, shape, gain=0.3, seed=1):
    """(label, time, src, out) per level for a memoryless amplifier out = gain * shape(v_in)."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1 * PS, 6 * PS, 2000)
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time <= 6 * NS]
    levels = []
    for index, power in enumerate(powers_dbm):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        source = amplitude * np.sin(2 * np.pi * 3e9 * time + 0.3)
        levels.append((f"level {index}", time, source, gain * shape(source / 2)))
    return levels


def junction_levels(levels, onsets, per_decade=1.5, onset=10e-6):
    """(label, time, currents) per level: each junction's peak is `onset` at its own power in
    `onsets` and grows a decade every `per_decade` dB."""
    result = []
    for label, time, source, _ in levels:
        power = 10 * math.log10(np.max(np.abs(source)) ** 2 / (8 * 50) / 1e-3)
        shape = (0.5 + 0.5 * np.sin(2 * np.pi * 3e9 * time)) ** 4
        currents = {name: onset * 10 ** ((power - at) / per_decade) * shape
                    for name, at in onsets.items()}
        result.append((label, time, currents))
    return result


class CompressionTest(unittest.TestCase):
    powers = np.arange(-20.0, 10.5, 1.0)

    def test_cubic_compressor(self):
        # a fundamental of (A - 3 c A^3 / 4) gives the exact 1-dB amplitude
        cubic = 0.4
        levels = compressor_levels(self.powers, lambda v: v - cubic * v ** 3)
        amplitude_low = math.sqrt(1e-3 * 10 ** (self.powers[0] / 10) * 100)
        small = 1 - 0.75 * cubic * amplitude_low ** 2
        target = small * 10 ** (-1 / 20)
        amplitude = math.sqrt((1 - target) / (0.75 * cubic))
        expected = 10 * math.log10(amplitude ** 2 / 100 / 1e-3)
        figures = measure.p1db_figures(levels)
        self.assertEqual(figures["p1db_compressed"], 1)
        self.assertAlmostEqual(figures["ip1db_dbm"], expected, delta=0.1)
        self.assertAlmostEqual(figures["gain_ss_db"], 20 * math.log10(0.3 * small), delta=0.01)

    def test_tanh_limiter(self):
        # fundamental of tanh(A sin x) by quadrature, then bisection on A
        limit = 0.5
        angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

        def fundamental_gain(amplitude):
            wave = limit * np.tanh(amplitude * np.sin(angle) / limit)
            return 2 * np.mean(wave * np.sin(angle)) / amplitude

        amplitude_low = math.sqrt(1e-3 * 10 ** (self.powers[0] / 10) * 100)
        target = fundamental_gain(amplitude_low) * 10 ** (-1 / 20)
        low, high = amplitude_low, 10.0
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if fundamental_gain(middle) > target else (low, middle)
        expected = 10 * math.log10(low ** 2 / 100 / 1e-3)

        levels = compressor_levels(self.powers, lambda v: limit * np.tanh(v / limit), gain=2.0)
        figures = measure.p1db_figures(levels)
        self.assertEqual(figures["p1db_compressed"], 1)
        self.assertAlmostEqual(figures["ip1db_dbm"], expected, delta=0.1)

    def test_linear_gives_lower_bound(self):
        levels = compressor_levels(self.powers, lambda v: v + 0.01 * v ** 2)
        figures = measure.p1db_figures(levels)
        self.assertEqual(figures["p1db_compressed"], 0)
        self.assertAlmostEqual(figures["ip1db_dbm"], self.powers[-1], places=4)
        self.assertAlmostEqual(figures["gain_ss_db"], 20 * math.log10(0.3), places=3)

    def test_needs_rising_power(self):
        levels = compressor_levels([0.0, -1.0, 1.0], lambda v: v)
        with self.assertRaises(MeasureError):
            measure.p1db_figures(levels)

    def test_needs_three_levels(self):
        with self.assertRaises(MeasureError):
            measure.p1db_figures(compressor_levels([0.0, 1.0], lambda v: v))

    def test_curve_known_powers_and_gain(self):
        cubic = 0.4
        powers = [-20.0, -10.0, 0.0, 6.0]
        power_in, gain = measure.p1db_curve(compressor_levels(powers, lambda v: v - cubic * v ** 3))
        for expected, found in zip(powers, power_in):
            self.assertAlmostEqual(found, expected, delta=0.01)
        for power, found in zip(powers, gain):
            amplitude = math.sqrt(1e-3 * 10 ** (power / 10) * 100)
            expected = 20 * math.log10(0.3 * (1 - 0.75 * cubic * amplitude ** 2))
            self.assertAlmostEqual(found, expected, delta=0.01)
        self.assertTrue(all(np.diff(gain) < 0))

    def test_curve_needs_three_rising_levels(self):
        with self.assertRaises(MeasureError):
            measure.p1db_curve(compressor_levels([0.0, 1.0], lambda v: v))
        with self.assertRaises(MeasureError):
            measure.p1db_curve(compressor_levels([0.0, -1.0, 1.0], lambda v: v))

    def test_coarse_step_rejected(self):
        time = np.arange(0, 4 * NS, 50 * PS)
        source = np.sin(2 * np.pi * 3e9 * time)
        levels = [("coarse", time, source * scale, source * scale) for scale in (1, 2, 3)]
        with self.assertRaises(MeasureError):
            measure.p1db_figures(levels)

    def test_cli(self):
        cubic = 0.4
        levels = compressor_levels(self.powers[::3], lambda v: v - cubic * v ** 3)
        onsets = {name: 4.3 + index for index, name in enumerate(post.JUNCTIONS)}
        junctions = junction_levels(levels, onsets)
        with tempfile.TemporaryDirectory() as folder:
            for index, ((_, time, source, output), (_, _, currents)) in enumerate(zip(levels, junctions)):
                write_transient(Path(folder) / f"p1db_{index:02d}.dat", time, src=source, out=output,
                                **currents)
            status, figures, error = run_post("p1db", folder)
            self.assertEqual(status, 0, error)
            self.assertEqual(list(figures), ["ip1db_dbm", "gain_ss_db", "p1db_compressed",
                                             "max_input_dbm", "junction_onset_reached",
                                             "junction_peak_top_ua"])
            self.assertEqual(figures["p1db_compressed"], 1)
            self.assertAlmostEqual(figures["max_input_dbm"], 4.3, delta=0.02)

            # plain names are accepted as well as v(...)
            path = Path(folder) / "p1db_01.dat"
            text = path.read_text()
            path.write_text(text.replace("v(src)", "src", 1).replace("v(out)", "out", 1))
            self.assertEqual(run_post("p1db", folder)[1], figures)

            # a level without one junction's current
            _, time, source, output = levels[1]
            currents = dict(junctions[1][2])
            del currents["shunt_b_source"]
            write_transient(path, time, src=source, out=output, **currents)
            status, figures, error = run_post("p1db", folder)
            self.assertEqual((status, figures), (1, {}))
            self.assertIn("vector shunt_b_source is missing", error)

            (Path(folder) / "p1db_02.dat").unlink()
            status, figures, error = run_post("p1db", folder)
            self.assertEqual((status, figures), (1, {}))
            self.assertIn("p1db_02.dat", error)


class JunctionTest(unittest.TestCase):
    powers = np.arange(-10.0, 16.5, 2.0)

    def figures(self, onsets, **options):
        levels = compressor_levels(self.powers, lambda v: v)
        return measure.p1db_figures(levels, junctions=junction_levels(levels, onsets, **options))

    def test_known_onset(self):
        figures = self.figures({"series_a_source": 4.3})
        self.assertAlmostEqual(figures["max_input_dbm"], 4.3, delta=0.01)
        self.assertEqual(figures["junction_onset_reached"], 1)
        self.assertAlmostEqual(figures["junction_peak_top_ua"], 10 * 10 ** ((16 - 4.3) / 1.5),
                               delta=1e-3 * 10 * 10 ** ((16 - 4.3) / 1.5))

    def test_onset_current_scales(self):
        # twice the onset current lies log10(2) decades further up
        levels = compressor_levels(self.powers, lambda v: v)
        peaks = measure.junction_peaks(junction_levels(levels, {"series_a_drain": 4.3}))
        power_in, _ = measure.p1db_curve(levels)
        at_20ua, reached = measure.onset_power(power_in, peaks, onset=20e-6)
        self.assertEqual(reached, 1)
        self.assertAlmostEqual(at_20ua, 4.3 + 1.5 * math.log10(2), delta=0.01)

    def test_worst_junction_in_either_order(self):
        for onsets in ({"series_a_drain": 3.1, "shunt_b_drain": 7.0},
                       {"series_a_drain": 7.0, "shunt_b_drain": 3.1}):
            self.assertAlmostEqual(self.figures(onsets)["max_input_dbm"], 3.1, delta=0.01)

    def test_reverse_current_does_not_count(self):
        levels = compressor_levels(self.powers, lambda v: v)
        junctions = [(label, time, {"series_a_drain": -1e-3 + 0 * time})
                     for label, time, _, _ in levels]
        figures = measure.p1db_figures(levels, junctions=junctions)
        self.assertEqual(figures["junction_onset_reached"], 0)
        self.assertAlmostEqual(figures["max_input_dbm"], 16.0, delta=0.01)

    def test_onset_past_the_lowest_level_fails(self):
        with self.assertRaises(MeasureError) as caught:
            self.figures({"series_b_source": -20.0})
        self.assertIn("lowest level", str(caught.exception))

    def test_well_junction_counts(self):
        self.assertIn("well", post.JUNCTIONS)
        figures = self.figures({"series_b1_source": 7.0, "well": 3.1})
        self.assertAlmostEqual(figures["max_input_dbm"], 3.1, delta=0.01)

    def test_levels_must_agree(self):
        levels = compressor_levels(self.powers, lambda v: v)
        junctions = junction_levels(levels, {"series_a_drain": 4.3})[:-1]
        with self.assertRaises(MeasureError):
            measure.p1db_figures(levels, junctions=junctions)


# FUNCTION BENCH

SUPPLY = 1.8


def function_transient(codes=(0, 1, 2, 4, 8, 16, 32, 63, 0), delays=None, hold=50 * NS,
                       line=150 * PS, settle=0.2 * NS, step=5 * PS, skew=None, drift=None,
                       dips=None):
    """Time, src, out and bits of a line whose delay moves exponentially to each new code.

    dips maps the number of a code change to (start after the change, length, amplitude
    ratio) of a drop in the output level.
    """
    delays = delays or {}
    time = np.arange(0, hold * len(codes), step)
    changes = hold * np.arange(1, len(codes))

    target = np.array([line + code * STEP + delays.get(index, 0.0) * PS
                       for index, code in enumerate(codes)])
    delay = np.full(time.shape, target[0])
    for index, change in enumerate(changes, start=1):
        after = time >= change
        approach = 1 - np.exp(-(time[after] - change) / settle)
        delay[after] = target[index - 1] + (target[index] - target[index - 1]) * approach
    if drift is not None:
        delay = delay + np.where(time > changes[-1], (time - changes[-1]) * drift, 0.0)

    omega = 2 * np.pi * 3e9
    source = np.cos(omega * time + 0.7)
    level = np.full(time.shape, 0.2)
    for number, (start, length, ratio) in (dips or {}).items():
        inside = (time >= changes[number - 1] + start) & (time < changes[number - 1] + start + length)
        level[inside] *= ratio
    output = level * np.cos(omega * (time - delay) + 0.7) + 0.01

    bits = []
    window = np.minimum(np.searchsorted(changes, time, side="right"), len(codes) - 1)
    for bit in range(6):
        level = ((np.array(codes)[window] >> bit) & 1) * SUPPLY
        if skew and bit in skew:
            shifted = np.minimum(np.searchsorted(changes + skew[bit], time, side="right"),
                                 len(codes) - 1)
            level = ((np.array(codes)[shifted] >> bit) & 1) * SUPPLY
        bits.append(level.astype(float))
    return time, source, output, bits


def function_figures(**options):
    time, source, output, bits = function_transient(**options)
    return measure.function_figures(time, source, output, bits, SUPPLY / 2)


class FunctionTest(unittest.TestCase):
    def test_ideal_line_wraps_past_half_period(self):
        figures = function_figures()
        self.assertLess(figures["worst_error_ps"], 1e-3)
        self.assertAlmostEqual(figures["delay_code63_ps"], 196.875, places=3)
        self.assertAlmostEqual(figures["delay_code32_ps"], 100.0, places=3)
        self.assertAlmostEqual(figures["delay_return_ps"], 0.0, places=3)
        names = [f"delay_code{code}_ps" for code in (1, 2, 4, 8, 16, 32, 63)]
        self.assertEqual(list(figures), ["worst_error_ps", "worst_error_fs_pct"] + names
                         + ["delay_return_ps", "settle_ns", "dropout_ns", "dip_db", "dip_floor_reached"])

    def test_short_line_with_full_range(self):
        # 150 ps of line plus 196.875 ps passes a whole period, so the raw phase wraps
        for line in (0.0, 150 * PS, 300 * PS):
            figures = function_figures(line=line)
            self.assertAlmostEqual(figures["delay_code63_ps"], 196.875, places=3)

    def test_worst_error_first_or_last(self):
        figures = function_figures(delays={1: 1.5, 7: -0.5})
        self.assertAlmostEqual(figures["worst_error_ps"], 1.5, places=3)
        self.assertAlmostEqual(figures["delay_code1_ps"], 3.125 + 1.5, places=3)
        self.assertAlmostEqual(figures["worst_error_fs_pct"], 150 / 196.875, places=3)

        figures = function_figures(delays={1: 0.5, 8: -2.5})
        self.assertAlmostEqual(figures["worst_error_ps"], 2.5, places=3)
        self.assertAlmostEqual(figures["delay_return_ps"], -2.5, places=3)

    def test_reference_error(self):
        figures = function_figures(delays={0: 1.0})
        self.assertAlmostEqual(figures["worst_error_ps"], 1.0, places=3)
        self.assertAlmostEqual(figures["delay_code63_ps"], 195.875, places=3)

    def test_large_error_beyond_half_step(self):
        figures = function_figures(delays={6: -60.0})
        self.assertAlmostEqual(figures["delay_code32_ps"], 40.0, places=3)
        self.assertAlmostEqual(figures["worst_error_ps"], 60.0, places=3)

    def test_settling(self):
        fast = function_figures(settle=0.05 * NS)["settle_ns"]
        slow = function_figures(settle=1.0 * NS)["settle_ns"]
        self.assertLess(fast, 2.5)
        self.assertGreater(fast, 1.9)
        # 196.875 ps falls to 1 ps after ln(196.875) time constants, plus the fit span
        self.assertGreater(slow, math.log(196.875))
        self.assertLess(slow, math.log(196.875) + 2.5)

    def test_no_dropout_without_a_notch(self):
        # A delay that moves by most of a period within one fit span also reads as a loss of
        # level, so the line here settles in 0.5 ns and not 0.2 ns.
        self.assertEqual(function_figures(settle=0.5 * NS)["dropout_ns"], 0.0)

    def test_dropout_known_length(self):
        # a 20 dB notch of 5 ns, 1 ns after the change to code 8
        figures = function_figures(dips={4: (1 * NS, 5 * NS, 0.1)})
        self.assertGreater(figures["dropout_ns"], 4.9)
        self.assertLess(figures["dropout_ns"], 5.3)
        self.assertLess(figures["worst_error_ps"], 1e-3)

    def test_dropout_threshold_is_3db(self):
        shallow = function_figures(settle=0.5 * NS, dips={3: (0, 4 * NS, 10 ** (-2.5 / 20))})
        self.assertEqual(shallow["dropout_ns"], 0.0)
        deep = function_figures(settle=0.5 * NS, dips={3: (0, 4 * NS, 10 ** (-3.5 / 20))})
        self.assertGreater(deep["dropout_ns"], 3.6)
        self.assertLess(deep["dropout_ns"], 4.2)

    def test_dropout_takes_the_longest_in_either_order(self):
        first = function_figures(dips={2: (0, 2 * NS, 0.05), 7: (0.5 * NS, 6 * NS, 0.05)})
        second = function_figures(dips={2: (0.5 * NS, 6 * NS, 0.05), 7: (0, 2 * NS, 0.05)})
        for figures in (first, second):
            self.assertGreater(figures["dropout_ns"], 5.8)
            self.assertLess(figures["dropout_ns"], 6.4)

    def test_dropout_takes_the_longest_run_within_a_change(self):
        figures = function_figures(dips={5: (0, 1 * NS, 0.05)})
        self.assertLess(figures["dropout_ns"], 1.4)
        split = function_transient(dips={5: (0, 1 * NS, 0.05)})
        time, source, output, bits = split
        # a second notch of 3 ns, 5 ns after the same change
        later = (time >= 5 * 50 * NS + 5 * NS) & (time < 5 * 50 * NS + 8 * NS)
        output = np.where(later, 0.01 + 0.05 * (output - 0.01), output)
        figures = measure.function_figures(time, source, output, bits, SUPPLY / 2)
        self.assertGreater(figures["dropout_ns"], 2.8)
        self.assertLess(figures["dropout_ns"], 3.4)

    def test_no_dip_without_a_notch(self):
        # Every code of this line has the same delay, because a delay that moves by a large
        # part of a period within one fit span also reads as a fall of level.
        codes = (0, 1, 2, 4, 8, 16, 32, 63, 0)
        still = {index: -code * 3.125 for index, code in enumerate(codes)}
        self.assertLess(function_figures(codes=codes, delays=still)["dip_db"], 0.01)

    def test_dip_known_depth(self):
        # notches of 20 dB and 14 dB against a level of 0.2 that every code shares
        deep = function_figures(dips={4: (1 * NS, 5 * NS, 0.1)})
        self.assertAlmostEqual(deep["dip_db"], 20.0, delta=0.05)
        self.assertEqual(deep["dip_floor_reached"], 0)
        shallow = function_figures(dips={4: (1 * NS, 5 * NS, 0.2)})
        self.assertAlmostEqual(shallow["dip_db"], 20 * math.log10(5), delta=0.05)

    def test_dip_below_the_floor(self):
        # notches of 40 and 80 dB: the first is printed as it is, the second at the floor
        above = function_figures(dips={4: (1 * NS, 5 * NS, 0.01)})
        self.assertAlmostEqual(above["dip_db"], 40.0, delta=0.5)
        self.assertEqual(above["dip_floor_reached"], 0)
        below = function_figures(dips={4: (1 * NS, 5 * NS, 1e-4)})
        self.assertEqual(below["dip_db"], measure.DIP_FLOOR_DB)
        self.assertEqual(below["dip_floor_reached"], 1)

    def test_dip_floor_in_either_order(self):
        for dips in ({2: (1 * NS, 2 * NS, 1e-4), 7: (1 * NS, 2 * NS, 0.1)},
                     {2: (1 * NS, 2 * NS, 0.1), 7: (1 * NS, 2 * NS, 1e-4)}):
            figures = function_figures(dips=dips)
            self.assertEqual(figures["dip_db"], 60.0)
            self.assertEqual(figures["dip_floor_reached"], 1)

    def test_dip_takes_the_deepest_in_either_order(self):
        # the deeper notch is the shorter one, so depth and length pick different changes
        expected = 20 * math.log10(1 / 0.05)
        first = function_figures(dips={2: (1 * NS, 2 * NS, 0.05), 7: (0.5 * NS, 6 * NS, 0.3)})
        second = function_figures(dips={2: (0.5 * NS, 6 * NS, 0.3), 7: (1 * NS, 2 * NS, 0.05)})
        for figures in (first, second):
            self.assertAlmostEqual(figures["dip_db"], expected, delta=0.1)
            self.assertGreater(figures["dropout_ns"], 5.8)

    def test_dip_against_the_new_code_level(self):
        # the line after the change to code 63 passes half the level; a fall to 0.05 of the
        # level before it is a dip of 20 log(0.5 / 0.05) = 20 dB and not 26 dB
        time, source, output, bits = function_transient()
        change = 7 * 50 * NS
        after = time >= change
        output = np.where(after, 0.01 + 0.5 * (output - 0.01), output)
        notch = (time >= change + 1 * NS) & (time < change + 4 * NS)
        output = np.where(notch, 0.01 + 0.1 * (output - 0.01), output)
        figures = measure.function_figures(time, source, output, bits, SUPPLY / 2)
        self.assertAlmostEqual(figures["dip_db"], 20.0, delta=0.05)

    def test_dip_of_a_dead_output_fails(self):
        time, source, output, bits = function_transient()
        dead = (time >= 3 * 50 * NS + 1 * NS) & (time < 3 * 50 * NS + 3 * NS)
        output = np.where(dead, 0.0, output)
        with self.assertRaises(MeasureError) as caught:
            measure.function_figures(time, source, output, bits, SUPPLY / 2)
        self.assertIn("unbounded", str(caught.exception))

    def test_dropout_longest_run(self):
        self.assertEqual(measure.longest_run([], 1.0), 0)
        self.assertEqual(measure.longest_run([True, True, False, True], 0.5), 1.0)
        self.assertEqual(measure.longest_run([True, False, True, True, True], 0.5), 1.5)

    def test_never_settles(self):
        with self.assertRaises(MeasureError) as caught:
            function_figures(drift=0.5 * PS / NS)
        self.assertIn("does not settle", str(caught.exception))

    def test_bit_skew_is_part_of_the_change(self):
        figures = function_figures(skew={4: 0.1 * NS})
        self.assertLess(figures["worst_error_ps"], 1e-3)

    def test_glitch_fails(self):
        with self.assertRaises(MeasureError) as caught:
            function_figures(skew={4: 5 * NS})
        self.assertIn("glitch", str(caught.exception))

    def test_wrong_sequence_fails(self):
        time, source, output, bits = function_transient(codes=(0, 1, 2, 4, 8, 16, 32, 62, 0))
        with self.assertRaises(MeasureError) as caught:
            measure.function_figures(time, source, output, bits, SUPPLY / 2)
        self.assertIn("differ", str(caught.exception))

    def test_window_shorter_than_measurement(self):
        with self.assertRaises(MeasureError):
            function_figures(hold=30 * NS)

    def test_cli_and_threshold(self):
        time, source, output, bits = function_transient(codes=(0, 5, 63, 0), delays={2: 0.75})
        with tempfile.TemporaryDirectory() as folder:
            write_transient(Path(folder) / "function.dat", time, src=source, out=output,
                            **{f"d{bit}": level for bit, level in enumerate(bits)})
            status, figures, error = run_post("function", folder, "--codes", "0,5,63,0")
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["delay_code63_ps"], 197.625, places=3)
            self.assertAlmostEqual(figures["worst_error_ps"], 0.75, places=3)
            self.assertEqual(list(figures)[2:5], ["delay_code5_ps", "delay_code63_ps",
                                                  "delay_return_ps"])

            status, _, error = run_post("function", folder, "--codes", "0,5,63,0",
                                        environment={"SIGNOFF_VDD": "1.8"})
            self.assertEqual(status, 0, error)

            # a 5 V threshold of 2.5 V reads every bit low
            status, figures, error = run_post("function", folder, "--codes", "0,5,63,0",
                                              environment={"SIGNOFF_VDD": "5"})
            self.assertEqual((status, figures), (1, {}))
            self.assertTrue(error.startswith("error: "))

            status, _, error = run_post("function", folder)
            self.assertEqual(status, 1)
            self.assertIn("differ", error)

    def test_missing_or_garbled_output_fails(self):
        time, source, output, bits = function_transient(codes=(0, 5, 63, 0))
        levels = {f"d{bit}": level for bit, level in enumerate(bits)}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "function.dat"
            write_transient(path, time, src=source, **levels)
            status, figures, error = run_post("function", folder, "--codes", "0,5,63,0")
            self.assertEqual((status, figures), (1, {}))
            self.assertIn("vector out is missing", error)

            write_transient(path, time, src=source, out=output, **levels)
            lines = path.read_text().splitlines()
            lines[2000] = lines[2000][:30]
            path.write_text("\n".join(lines) + "\n")
            status, figures, error = run_post("function", folder, "--codes", "0,5,63,0")
            self.assertEqual((status, figures), (1, {}))
            self.assertIn("garbled", error)

            path.unlink()
            status, figures, error = run_post("function", folder, "--codes", "0,5,63,0")
            self.assertEqual((status, figures), (1, {}))
            self.assertIn("missing", error)


if __name__ == "__main__":
    unittest.main()
