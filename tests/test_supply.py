import contextlib
import io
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

PS = 1e-12
STEP = 3.125 * PS
BASE_DELAY = 220 * PS
MODEL_GRID = np.array([2.975e9, 3.0e9, 3.025e9])
BAND_GRID = 1.975e9 + 25e6 * np.arange(83)


# SYNTHETIC LINES

def line(freq=MODEL_GRID, delay_ps=None, loss_db=None, sign=1):
    """{code: Sweep} of a delay line whose code k delays BASE_DELAY + k steps.

    delay_ps[k] and loss_db[k] are functions of frequency (Hz) that add to code k's group delay
    in ps and to its loss in dB. The phase is integrated exactly, so central differences
    recover a delay that is linear in frequency.
    """
    delay_ps = delay_ps or {}
    loss_db = loss_db or {}
    omega = 2 * np.pi * freq
    sweeps = {}
    for code in range(64):
        extra = delay_ps.get(code, lambda f: 0 * f)
        # phase of a delay a + b f is -(a omega + b omega^2 / (4 pi))
        low, high = extra(np.array([0.0]))[0] * PS, extra(np.array([1e9]))[0] * PS
        slope = (high - low) / 1e9
        phase = -((BASE_DELAY + code * STEP + low) * omega + slope * omega ** 2 / (4 * np.pi))
        loss = 2 + 0.02 * code + loss_db.get(code, lambda f: 0 * f)(freq)
        s21 = 10 ** (-loss / 20) * np.exp(1j * sign * phase)
        reflection = 0.05 + 0j * freq
        sweeps[code] = Sweep(freq, reflection, s21, reflection.copy())
    return sweeps


def constant(value):
    return lambda freq: value + 0 * freq


def write_pair(path, sweep, first=1, digits=16):
    second = first + 1
    names = (f"s_{first}_{first}", f"s_{second}_{first}", f"s_{second}_{second}")
    columns = [sweep.freq]
    header = ["frequency"]
    for name, values in zip(names, (sweep.s11, sweep.s21, sweep.s22)):
        header += [name, name]
        columns += [values.real, values.imag]
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:.{digits}e}" for value in row) + "\n")


def write_line(folder, name, sweeps, first=1):
    for code, sweep in sweeps.items():
        write_pair(Path(folder) / f"{name}_{code:02d}.dat", sweep, first)


def run_post(*arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = post.main(list(arguments))
    figures = {}
    for text in out.getvalue().splitlines():
        name, value = text.split(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


# CHANGE AT 3 GHZ

class SupplyTest(unittest.TestCase):
    def test_equal_lines_change_nothing(self):
        figures = measure.supply_figures(line(), line())
        self.assertLess(figures["delay_change_ps"], 1e-9)
        self.assertLess(figures["loss_change_db"], 1e-12)
        self.assertLess(figures["rms_3ghz_ps"], 1e-9)

    def test_known_changes(self):
        supplied = line(delay_ps={40: constant(0.5), 7: constant(-0.2)},
                        loss_db={0: constant(0.1), 20: constant(-0.03)})
        figures = measure.supply_figures(line(), supplied)
        self.assertAlmostEqual(figures["delay_change_ps"], 0.5, places=9)
        self.assertEqual(figures["delay_change_code"], 40)
        self.assertAlmostEqual(figures["loss_change_db"], 0.1, places=9)
        self.assertEqual(figures["loss_change_code"], 0)

    def test_change_of_either_sign_in_either_order(self):
        for first, last in ((0.3, -0.4), (-0.4, 0.3), (0.4, -0.3), (-0.3, 0.4)):
            supplied = line(delay_ps={0: constant(first), 63: constant(last)},
                            loss_db={0: constant(first / 10), 63: constant(last / 10)})
            figures = measure.supply_figures(line(), supplied)
            worst = 0 if abs(first) > abs(last) else 63
            self.assertAlmostEqual(figures["delay_change_ps"], 0.4, places=9)
            self.assertEqual(figures["delay_change_code"], worst)
            self.assertAlmostEqual(figures["loss_change_db"], 0.04, places=9)
            self.assertEqual(figures["loss_change_code"], worst)

    def test_change_read_at_3ghz_alone(self):
        # 1 ps per GHz away from 3 GHz, so 3 GHz itself is unchanged
        supplied = line(freq=BAND_GRID, delay_ps={9: lambda freq: (freq - 3e9) / 1e9},
                        loss_db={9: lambda freq: 0.2 * (freq - 3e9) / 1e9})
        figures = measure.supply_figures(line(freq=BAND_GRID), supplied)
        self.assertLess(figures["delay_change_ps"], 1e-9)
        self.assertLess(figures["loss_change_db"], 1e-9)

    def test_same_figures_on_either_grid(self):
        changes = {"delay_ps": {33: constant(0.25)}, "loss_db": {12: constant(0.07)}}
        narrow = measure.supply_figures(line(), line(**changes))
        wide = measure.supply_figures(line(freq=BAND_GRID), line(freq=BAND_GRID, **changes))
        for name, value in narrow.items():
            self.assertAlmostEqual(wide[name], value, places=9)

    def test_rms_error_at_3ghz(self):
        figures = measure.supply_figures(line(delay_ps={5: constant(1.0)}), line(delay_ps={63: constant(-2.0)}))
        self.assertAlmostEqual(figures["ideal_rms_3ghz_ps"], 1 / 8, places=9)
        self.assertAlmostEqual(figures["rms_3ghz_ps"], 2 / 8, places=9)

    def test_flipped_phase_sign_fails(self):
        with self.assertRaisesRegex(MeasureError, "supplied line's code 0 delay .* not positive"):
            measure.supply_figures(line(), line(sign=-1))
        with self.assertRaisesRegex(MeasureError, "ideal line's code 0 delay .* not positive"):
            measure.supply_figures(line(sign=-1), line())

    def test_missing_code_fails(self):
        supplied = line()
        del supplied[63]
        with self.assertRaisesRegex(MeasureError, "supplied line has no code 63"):
            measure.supply_figures(line(), supplied)

    def test_grid_without_3ghz_fails(self):
        grid = np.array([2.95e9, 2.975e9, 3.025e9])
        with self.assertRaisesRegex(MeasureError, "not uniform"):
            measure.supply_figures(line(freq=grid), line(freq=grid))
        grid = np.array([2.9e9, 2.95e9, 3.0e9])
        with self.assertRaisesRegex(MeasureError, "3 GHz is not a grid point"):
            measure.supply_figures(line(freq=grid), line(freq=grid))

    def test_grids_that_differ_fail(self):
        with self.assertRaisesRegex(MeasureError, "supplied line code 0: frequency grid differs"):
            measure.supply_figures(line(), line(freq=MODEL_GRID + 1e6))


# CHANGE OVER THE BAND

class SupplyBandTest(unittest.TestCase):
    def test_known_change_at_either_band_edge(self):
        for edge, other in ((2e9, 4e9), (4e9, 2e9)):
            # 0.5 ps and 0.08 dB at one edge, falling to zero at the other
            change = {17: lambda freq, edge=edge, other=other: 0.5 * (freq - other) / (edge - other)}
            loss = {17: lambda freq, edge=edge, other=other: -0.08 * (freq - other) / (edge - other)}
            figures = measure.supply_band_figures(line(freq=BAND_GRID),
                                                  line(freq=BAND_GRID, delay_ps=change, loss_db=loss))
            self.assertAlmostEqual(figures["band_delay_change_ps"], 0.5, places=9)
            self.assertAlmostEqual(figures["band_delay_change_ghz"], edge / 1e9, places=6)
            self.assertAlmostEqual(figures["band_loss_change_db"], 0.08, places=9)
            self.assertAlmostEqual(figures["band_loss_change_ghz"], edge / 1e9, places=6)

    def test_points_beyond_the_band_ignored(self):
        loss = {3: lambda freq: np.where(freq > 4.01e9, 1.0, 0.0)}
        figures = measure.supply_band_figures(line(freq=BAND_GRID), line(freq=BAND_GRID, loss_db=loss))
        self.assertLess(figures["band_loss_change_db"], 1e-12)

    def test_rms_error_worst_over_the_band(self):
        change = {1: lambda freq: 2.0 * (freq - 2e9) / 2e9}
        figures = measure.supply_band_figures(line(freq=BAND_GRID), line(freq=BAND_GRID, delay_ps=change))
        self.assertAlmostEqual(figures["rms_error_ps"], 2 / 8, places=9)
        self.assertLess(figures["ideal_rms_error_ps"], 1e-9)

    def test_band_grid_needed(self):
        with self.assertRaisesRegex(MeasureError, "frequency grid has 3 points"):
            measure.supply_band_figures(line(), line())
        grid = BAND_GRID[:-1]
        with self.assertRaisesRegex(MeasureError, "no point beyond"):
            measure.supply_band_figures(line(freq=grid), line(freq=grid))


# READING ONE PAIR OF PORTS

class PairTest(unittest.TestCase):
    def test_ngspice_ports_3_and_4(self):
        sweep = measure.read_pair(CASES / "ngspice_pair.dat")
        self.assertTrue(np.allclose(sweep.freq, MODEL_GRID, rtol=0, atol=1))

        # 10 Ohm and 1 pF ahead of a matched 100 ps line
        omega = 2 * np.pi * sweep.freq
        shunt = 1 / (1 / 50 + 1j * omega * 1e-12)
        s11 = (10 + shunt - 50) / (10 + shunt + 50)
        s21 = 2 * shunt / (60 + shunt) * np.exp(-1j * omega * 100 * PS)
        back = 1 / (1j * omega * 1e-12 + 1 / 60)
        s22 = (back - 50) / (back + 50) * np.exp(-2j * omega * 100 * PS)
        self.assertLess(np.max(np.abs(sweep.s11 - s11)), 1e-7)
        self.assertLess(np.max(np.abs(sweep.s21 - s21)), 1e-7)
        self.assertLess(np.max(np.abs(sweep.s22 - s22)), 1e-7)

    def test_any_pair(self):
        sweep = line(delay_ps={0: constant(0.3)})[0]
        with tempfile.TemporaryDirectory() as folder:
            for first in (1, 3, 13):
                path = Path(folder) / f"pair_{first}.dat"
                write_pair(path, sweep, first)
                read = measure.read_pair(path)
                self.assertTrue(np.allclose(read.s21, sweep.s21, rtol=0, atol=1e-15))

    def test_wrong_ports_fail(self):
        sweep = line()[0]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pair.dat"
            write_pair(path, sweep, 1)
            text = path.read_text().replace("s_2_2", "s_3_3").replace("s_2_1", "s_3_1")
            path.write_text(text)
            with self.assertRaisesRegex(MeasureError, "found s_1_1, s_3_3"):
                measure.read_pair(path)

            path.write_text(text.replace("s_3_3", "s_1_2"))
            with self.assertRaisesRegex(MeasureError, "found s_1_1$"):
                measure.read_pair(path)

    def test_missing_through_vector_fails(self):
        sweep = line()[0]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pair.dat"
            write_pair(path, sweep, 3)
            path.write_text(path.read_text().replace("s_4_3", "s_4_1"))
            with self.assertRaisesRegex(MeasureError, "s_4_3 is missing"):
                measure.read_pair(path)

    def test_garbled_or_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "garbled"):
            measure.read_pair(CASES / "garbled.dat")
        with self.assertRaisesRegex(MeasureError, "s_2_1 has one column"):
            measure.read_pair(CASES / "real_s21.dat")
        with self.assertRaisesRegex(MeasureError, "missing"):
            measure.read_pair(CASES / "absent.dat")


# BENCH SCRIPTS

class CommandTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_supply_bench(self):
        write_line(self.path, "ideal", line(), first=3)
        write_line(self.path, "supplied", line(delay_ps={40: constant(-0.75)}, loss_db={2: constant(0.12)}))
        status, figures, error = run_post("supply", str(self.path))
        self.assertEqual(status, 0, error)
        self.assertEqual(list(figures), ["supply_delay_change_ps", "supply_delay_change_code",
                                         "supply_loss_change_db", "supply_loss_change_code",
                                         "supply_rms_3ghz_ps", "ideal_rms_3ghz_ps"])
        self.assertAlmostEqual(figures["supply_delay_change_ps"], 0.75, places=5)
        self.assertEqual(figures["supply_delay_change_code"], 40)
        self.assertAlmostEqual(figures["supply_loss_change_db"], 0.12, places=5)
        self.assertEqual(figures["supply_loss_change_code"], 2)

    def test_supply_bench_missing_or_garbled_file(self):
        write_line(self.path, "ideal", line(), first=3)
        write_line(self.path, "supplied", line())
        (self.path / "supplied_45.dat").unlink()
        status, figures, error = run_post("supply", str(self.path))
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("supplied_45.dat", error)

        write_line(self.path, "supplied", line())
        path = self.path / "ideal_07.dat"
        path.write_text(path.read_text().replace("e", "x", 5))
        status, figures, error = run_post("supply", str(self.path))
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("ideal_07.dat", error)

    def test_sweep_bench(self):
        write_line(self.path, "ideal", line(freq=BAND_GRID), first=1)
        write_line(self.path, "bond_1500ph", line(freq=BAND_GRID, delay_ps={8: constant(1.5)}), first=5)
        write_line(self.path, "bond_250ph", line(freq=BAND_GRID, delay_ps={8: constant(0.25)}), first=3)
        status, figures, error = run_post("supply_sweep", str(self.path))
        self.assertEqual(status, 0, error)
        names = list(figures)
        self.assertEqual(names[:2], ["ideal_rms_3ghz_ps", "ideal_rms_error_ps"])
        self.assertLess(names.index("bond_250ph_delay_change_ps"), names.index("bond_1500ph_delay_change_ps"))
        self.assertAlmostEqual(figures["bond_250ph_delay_change_ps"], 0.25, places=5)
        self.assertAlmostEqual(figures["bond_1500ph_delay_change_ps"], 1.5, places=5)
        self.assertAlmostEqual(figures["bond_1500ph_band_delay_change_ps"], 1.5, places=5)
        self.assertEqual(figures["bond_1500ph_delay_change_code"], 8)

    def test_sweep_bench_without_bond_lines_fails(self):
        write_line(self.path, "ideal", line(freq=BAND_GRID))
        status, figures, error = run_post("supply_sweep", str(self.path))
        self.assertEqual((status, figures), (1, {}))
        self.assertIn("no bond_*ph_00.dat", error)


if __name__ == "__main__":
    unittest.main()
