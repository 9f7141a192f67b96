import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khudel import measure, model  # noqa: E402
from khudel.measure import MeasureError, Sweep  # noqa: E402

FREQ = np.array(measure.MODEL_FREQ_HZ)
OMEGA = 2 * np.pi * FREQ
PS = 1e-12
LINE_ORDER = (4, 0, 1, 2, 3, 5)


# TWO-PORTS AT THE THREE MODEL FREQUENCIES

def delay_line(delay, loss_db=0.0):
    """Matched delay as [S11, S21, S12, S22]."""
    s21 = 10 ** (-loss_db / 20) * np.exp(-1j * OMEGA * delay)
    zero = np.zeros(FREQ.size, dtype=complex)
    return [zero, s21, s21.copy(), zero.copy()]


def shunt(admittance):
    """Shunt admittance, normalised to 50 Ohm, across a through line."""
    s11 = -admittance / (2 + admittance) * np.ones(FREQ.size)
    s21 = 1 + s11
    return [s11, s21, s21.copy(), s11.copy()]


def ideal_bits(base=20 * PS, loss_db=(0.5, 1.0)):
    bits = {}
    for bit in range(measure.BITS):
        step = (1 << bit) * measure.STEP_PS * PS
        bits[(bit, 0)] = delay_line(base, loss_db[0])
        bits[(bit, 1)] = delay_line(base + step, loss_db[1])
    return bits


def s21_delay_ps(s21):
    """Delay from the phase of S21 between the outer frequencies."""
    turn = np.angle(s21[2] * np.conj(s21[0]))
    return -turn / (OMEGA[2] - OMEGA[0]) / PS


class ModelRun(unittest.TestCase):
    """Compiles ttd_model with its code driver once and runs vvp on parameter files."""

    @classmethod
    def setUpClass(cls):
        cls.build = tempfile.TemporaryDirectory()
        cls.image = Path(cls.build.name) / "model_codes.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_codes", "-o", str(cls.image),
                               str(model.CODES_BENCH), str(model.MODEL_RTL)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")

    @classmethod
    def tearDownClass(cls):
        cls.build.cleanup()

    def run_text(self, text):
        """vvp on one parameter file, or none when text is None: (exit status, output)."""
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                Path(folder, model.PARAMETER_FILE).write_text(text)
            done = subprocess.run(["vvp", "-n", str(self.image)], cwd=folder,
                                  capture_output=True, text=True, timeout=60)
        return done.returncode, done.stdout + done.stderr

    def run_bits(self, bits):
        status, output = self.run_text(model.parameter_text(bits))
        self.assertEqual(status, 0, output)
        return model.read_model_table(output)


# MODEL ARITHMETIC

class ModelArithmeticTest(ModelRun):

    def test_matched_delays_add(self):
        table = self.run_bits(ideal_bits())
        for code in range(measure.CODES):
            delay, gain = table[code]
            ones = bin(code).count("1")
            self.assertAlmostEqual(delay, 6 * 20 + code * measure.STEP_PS, delta=1e-3)
            self.assertAlmostEqual(gain, -(0.5 * (6 - ones) + 1.0 * ones), delta=1e-6)

    def test_two_shunts_give_the_closed_form_ripple(self):
        # b4 and b5 are the two ends of the line; the fine bits between them are matched
        bits = ideal_bits(base=10 * PS, loss_db=(0.0, 0.0))
        susceptance = 0.4j   # -14.1 dB at each end
        for state in (0, 1):
            bits[(4, state)] = shunt(susceptance)
            bits[(5, state)] = shunt(susceptance)
        table = self.run_bits(bits)

        gamma = -susceptance / (2 + susceptance)
        ripple = []
        for code in range(measure.CODES):
            between = 4 * 10 * PS + (code & 15) * measure.STEP_PS * PS
            phase = np.exp(-1j * OMEGA * between)
            s21 = (1 + gamma) ** 2 * phase / (1 - gamma ** 2 * phase ** 2)
            expected = s21_delay_ps(s21)
            self.assertAlmostEqual(table[code][0], expected, delta=1e-3, msg=f"code {code}")
            self.assertAlmostEqual(table[code][1], 20 * np.log10(abs(s21[1])), delta=1e-6)
            ripple.append(expected - between / PS)
        # the reflections must move the delay by far more than the tolerance
        self.assertGreater(max(ripple) - min(ripple), 2.0)

    def test_unequal_bits_cascade_in_line_order(self):
        # non-reciprocal, unmatched and unequal at each end, so a swapped port, a swapped
        # S21 and S12 or a wrong bit order moves the answer
        bits, networks = unequal_bits()
        table = self.run_bits(bits)
        for code in range(measure.CODES):
            chain = [networks[(bit, (code >> bit) & 1)] for bit in LINE_ORDER]
            line = chain[0]
            for network in chain[1:]:
                line = line ** network
            s21 = line.s[:, 1, 0]
            self.assertAlmostEqual(table[code][0], s21_delay_ps(s21), delta=1e-3, msg=f"code {code}")
            self.assertAlmostEqual(table[code][1], 20 * np.log10(abs(s21[1])), delta=1e-6)


# CRUDE MODELS BESIDE THE CASCADE

def unequal_bits(seed=7):
    """Non-reciprocal, unmatched and unequal bits, as [S11, S21, S12, S22] and as networks."""
    generator = np.random.default_rng(seed)
    bits, networks = {}, {}
    for bit in range(measure.BITS):
        for state in (0, 1):
            delay = (15 + 7 * bit + 11 * state) * PS
            through = np.exp(-1j * OMEGA * delay)
            s = [0.15 * (generator.normal() + 1j * generator.normal()) * through,
                 0.9 * through,
                 0.8 * np.exp(-1j * OMEGA * (delay + 2 * PS)),
                 0.2 * (generator.normal() + 1j * generator.normal()) * through ** 2]
            bits[(bit, state)] = s
            matrix = np.empty((FREQ.size, 2, 2), dtype=complex)
            matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = s
            networks[(bit, state)] = skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="hz"), s=matrix)
    return bits, networks


class CrudeModelTest(unittest.TestCase):

    def test_cascade_matches_scikit_rf(self):
        bits, networks = unequal_bits()
        sweeps = model.cascade_sweeps(bits, LINE_ORDER)
        for code in (0, 21, 42, 63):
            chain = [networks[(bit, (code >> bit) & 1)] for bit in LINE_ORDER]
            line = chain[0]
            for network in chain[1:]:
                line = line ** network
            np.testing.assert_allclose(sweeps[code].s21, line.s[:, 1, 0], atol=1e-12)
            np.testing.assert_allclose(sweeps[code].s11, line.s[:, 0, 0], atol=1e-12)
            np.testing.assert_allclose(sweeps[code].s22, line.s[:, 1, 1], atol=1e-12)

    def test_matched_bits_leave_no_crude_error(self):
        bits = ideal_bits()
        figures = model.crude_figures(bits, model.cascade_sweeps(bits, LINE_ORDER))
        self.assertLess(figures["sum_of_steps_error_ps"], 1e-6)
        self.assertLess(figures["index_order_error_ps"], 1e-6)

    def test_reflections_part_the_crude_models(self):
        bits, _ = unequal_bits()
        figures = model.crude_figures(bits, model.cascade_sweeps(bits, LINE_ORDER))
        self.assertGreater(figures["sum_of_steps_error_ps"], 0.01)
        self.assertGreater(figures["index_order_error_ps"], 0.01)
        # the line itself in index order is the index-order model exactly
        figures = model.crude_figures(bits, model.cascade_sweeps(bits, tuple(range(measure.BITS))))
        self.assertLess(figures["index_order_error_ps"], 1e-6)


# PARAMETER FILES THAT MUST STOP THE MODEL

class ModelFileTest(ModelRun):

    def good_lines(self):
        return model.parameter_text(ideal_bits()).splitlines()

    def assert_fails(self, text, phrase):
        status, output = self.run_text(text)
        self.assertNotEqual(status, 0, output)
        self.assertIn(phrase, output)
        with self.assertRaises(MeasureError):
            model.read_model_table(output)

    def test_missing_file(self):
        self.assert_fails(None, "cannot open")

    def test_short_file(self):
        self.assert_fails("\n".join(self.good_lines()[:-1]) + "\n", "missing or garbled")

    def test_garbled_number(self):
        lines = self.good_lines()
        words = lines[10].split()
        words[5] = "0.5x1"
        lines[10] = " ".join(words)
        self.assert_fails("\n".join(lines) + "\n", "ttd_model:")

    def test_repeated_entry(self):
        lines = self.good_lines()
        lines[7] = lines[6]
        self.assert_fails("\n".join(lines) + "\n", "repeats")

    def test_comment_lines_before_the_header(self):
        bits = ideal_bits()
        status, plain = self.run_text(model.parameter_text(bits))
        self.assertEqual(status, 0, plain)
        comments = ["corner slow_cold (process ss, vdd 1.62, temp -40)", "x" * 3000, "revision 0123abc-dirty"]
        text = model.parameter_text(bits, comments)
        self.assertTrue(text.startswith("# corner slow_cold"))
        status, output = self.run_text(text)
        self.assertEqual(status, 0, output)
        self.assertEqual(model.read_model_table(output), model.read_model_table(plain))

    def test_comment_after_the_header_fails(self):
        lines = self.good_lines()
        lines.insert(1, "# corner tt")
        self.assert_fails("\n".join(lines) + "\n", "frequencies_hz")

    def test_comment_longer_than_the_reader_fails(self):
        lines = ["# " + "x" * 5000] + self.good_lines()
        self.assert_fails("\n".join(lines) + "\n", "does not start")

    def test_wrong_header(self):
        lines = self.good_lines()
        lines[0] = "khudel_model 2"
        self.assert_fails("\n".join(lines) + "\n", "does not start")


# MODEL OUTPUT AND AGREEMENT FIGURES

def model_text(table):
    return "".join(f"model {code} {delay:.9f} {gain:.9f}\n" for code, (delay, gain) in table.items())


def line_sweeps(delays_ps, gain_db=-13.0):
    sweeps = {}
    for code, delay in delays_ps.items():
        s21 = 10 ** (gain_db / 20) * np.exp(-1j * OMEGA * delay * PS)
        zero = np.zeros(FREQ.size, dtype=complex)
        sweeps[code] = Sweep(FREQ.copy(), zero, s21, zero)
    return sweeps


def nominal_delays(base=300.0):
    return {code: base + code * measure.STEP_PS for code in range(measure.CODES)}


class ModelTableTest(unittest.TestCase):

    def table(self):
        return {code: (delay, -13.0) for code, delay in nominal_delays().items()}

    def test_reads_every_code(self):
        text = "VCD info: nothing\n" + model_text(self.table()) + "model_codes.sv:24: $finish called\n"
        table = model.read_model_table(text)
        self.assertEqual(len(table), measure.CODES)
        self.assertAlmostEqual(table[63][0], 300 + 63 * 3.125, places=9)

    def test_missing_code_fails(self):
        table = self.table()
        del table[17]
        with self.assertRaisesRegex(MeasureError, "63 codes"):
            model.read_model_table(model_text(table))

    def test_repeated_code_fails(self):
        text = model_text(self.table()) + "model 5 1.0 -13.0\n"
        with self.assertRaisesRegex(MeasureError, "twice"):
            model.read_model_table(text)

    def test_garbled_line_fails(self):
        text = model_text(self.table()).replace("model 9 ", "model 9 x", 1)
        with self.assertRaisesRegex(MeasureError, "garbled"):
            model.read_model_table(text)

    def test_not_a_number_fails(self):
        text = model_text(self.table()).replace("model 9 328.125000000", "model 9 nan", 1)
        with self.assertRaisesRegex(MeasureError, "not a number"):
            model.read_model_table(text)


class ModelFiguresTest(unittest.TestCase):

    def model(self, errors=None, gain_errors=None):
        errors = errors or {}
        gain_errors = gain_errors or {}
        return {code: (delay + errors.get(code, 0.0), -13.0 + gain_errors.get(code, 0.0))
                for code, delay in nominal_delays().items()}

    def test_known_errors(self):
        figures = measure.model_figures(self.model({40: -0.7}, {12: 0.25}),
                                        line_sweeps(nominal_delays()))
        self.assertAlmostEqual(figures["worst_delay_error_ps"], 0.7, places=6)
        self.assertEqual(figures["worst_delay_code"], 40)
        self.assertAlmostEqual(figures["worst_gain_error_db"], 0.25, places=6)
        self.assertEqual(figures["worst_gain_code"], 12)
        self.assertAlmostEqual(figures["line_delay_code0_ps"], 300.0, places=6)
        self.assertAlmostEqual(figures["line_delay_code63_ps"], 300 + 63 * 3.125, places=6)

    def test_worst_in_both_orders(self):
        line = line_sweeps(nominal_delays())
        first = measure.model_figures(self.model({3: 0.3, 50: -0.5}), line)
        second = measure.model_figures(self.model({3: -0.5, 50: 0.3}), line)
        self.assertAlmostEqual(first["worst_delay_error_ps"], 0.5, places=6)
        self.assertEqual(first["worst_delay_code"], 50)
        self.assertAlmostEqual(second["worst_delay_error_ps"], 0.5, places=6)
        self.assertEqual(second["worst_delay_code"], 3)

    def test_line_delay_beyond_half_a_period(self):
        # 500 ps is more than half of a 3 GHz period; the slope over 50 MHz does not wrap
        delays = {code: 500.0 + code for code in range(measure.CODES)}
        model_table = {code: (delay, -13.0) for code, delay in delays.items()}
        figures = measure.model_figures(model_table, line_sweeps(delays))
        self.assertAlmostEqual(figures["worst_delay_error_ps"], 0.0, places=6)

    def test_flipped_line_phase_fails(self):
        line = line_sweeps(nominal_delays())
        line = {code: sweep._replace(s21=np.conj(sweep.s21)) for code, sweep in line.items()}
        with self.assertRaisesRegex(MeasureError, "not positive"):
            measure.model_figures(self.model(), line)

    def test_missing_line_code_fails(self):
        line = line_sweeps(nominal_delays())
        del line[63]
        with self.assertRaisesRegex(MeasureError, "no code 63"):
            measure.model_figures(self.model(), line)

    def test_wrong_frequencies_fail(self):
        line = line_sweeps(nominal_delays())
        line[8] = line[8]._replace(freq=FREQ + 1e6)
        with self.assertRaisesRegex(MeasureError, "not 2.975"):
            measure.model_figures(self.model(), line)


# DECKS AND THE COMMAND

class ModelCommandTest(unittest.TestCase):

    def test_deck_includes_after_title(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "bench.sp"
            template.write_text("TITLE\n.include part.inc\nr1 a 0 1k\n.end\n")
            text = model.deck_text(template, ["/x/header.spice", "/x/cells.spice"])
        lines = text.splitlines()
        self.assertEqual(lines[0], "TITLE")
        self.assertEqual(lines[1:3], ['.include "/x/header.spice"', '.include "/x/cells.spice"'])
        self.assertEqual(lines[3], f'.include "{(Path(folder) / "part.inc").resolve()}"')

    def test_without_signoff_environment_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "-m", "khudel.model"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
