import math
import re
import warnings
from collections import namedtuple

import numpy as np

BITS = 6
CODES = 1 << BITS
STEP_PS = 3.125
FULL_RANGE_PS = STEP_PS * (CODES - 1)
BAND_HZ = (2e9, 4e9)
PS = 1e-12
NS = 1e-9

GRID_TOLERANCE = 1e-4  # of the frequency step; wrdata prints about nine digits
MAX_STEP_FRACTION = 0.1  # coarsest transient step, in periods
RESAMPLE_PER_PERIOD = 64

Sweep = namedtuple("Sweep", "freq s11 s21 s22")


class MeasureError(ValueError):
    pass


# READING WRDATA FILES

def vector_name(token):
    name = token.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_columns(path):
    """Vectors of one wrdata file by name; a name written twice in a row is a complex vector."""
    label = str(path)
    try:
        with open(path) as handle:
            header = handle.readline()
            body = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{label}: file is missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{label}: cannot be read ({exc})") from None

    tokens = header.split()
    if not tokens:
        raise MeasureError(f"{label}: empty file or empty header line")
    for token in tokens:
        try:
            float(token)
        except ValueError:
            continue
        raise MeasureError(f"{label}: header line holds a number, so vector names are missing "
                           "(set wr_vecnames)")

    layout = []
    index = 0
    while index < len(tokens):
        name = vector_name(tokens[index])
        if index + 1 < len(tokens) and vector_name(tokens[index + 1]) == name:
            layout.append((name, index, True))
            index += 2
        else:
            layout.append((name, index, False))
            index += 1
    names = [name for name, _, _ in layout]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{label}: vector {repeated[0]} appears twice "
                           "(set wr_singlescale so the scale is written once)")

    # loadtxt reads the lines in C and names the offending row
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(body.splitlines(), ndmin=2, comments=None)
    except ValueError as exc:
        message = str(exc).split(";")[0]
        raise MeasureError(f"{label}: garbled or truncated data ({message}, rows counted "
                           "from 0 after the header)") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{label}: fewer than two data rows")
    if data.shape[1] != len(tokens):
        raise MeasureError(f"{label}: rows have {data.shape[1]} columns but the header "
                           f"names {len(tokens)}")
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{label}: non-finite value in data row {row} "
                           f"(vector {tokens[column].strip()})")

    columns = {}
    for name, index, is_complex in layout:
        if is_complex:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            columns[name] = data[:, index].copy()
    return columns


def check_finite(figures):
    """Raise unless every figure of a bench is a finite number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")


def require(columns, names, label, complex_names=()):
    for name in names:
        if name not in columns:
            raise MeasureError(f"{label}: vector {name} is missing (found "
                               f"{', '.join(columns) or 'none'})")
    for name in complex_names:
        if not np.iscomplexobj(columns[name]):
            raise MeasureError(f"{label}: vector {name} has one column, a complex vector "
                               "was expected")


def read_sweep(path):
    columns = read_columns(path)
    require(columns, ("frequency", "s_1_1", "s_2_1", "s_2_2"), str(path),
            complex_names=("s_1_1", "s_2_1", "s_2_2"))
    freq = columns["frequency"]
    if np.iscomplexobj(freq):
        freq = freq.real
    return Sweep(freq, columns["s_1_1"], columns["s_2_1"], columns["s_2_2"])


# FREQUENCY GRID

def band_slice(freq, label="sweep"):
    """Grid indices of the band, checked to be uniform with a point beyond each band edge."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 5:
        raise MeasureError(f"{label}: frequency grid has {freq.size} points")
    steps = np.diff(freq)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasureError(f"{label}: frequency grid is not uniform and ascending")

    tolerance = GRID_TOLERANCE * step
    low, high = BAND_HZ
    if freq[0] > low - step + tolerance or freq[-1] < high + step - tolerance:
        raise MeasureError(f"{label}: grid {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz "
                           "has no point beyond each end of the 2 to 4 GHz band")
    first = int(np.argmin(np.abs(freq - low)))
    last = int(np.argmin(np.abs(freq - high)))
    for edge, index in ((low, first), (high, last)):
        if abs(freq[index] - edge) > tolerance:
            raise MeasureError(f"{label}: {edge / 1e9:.3f} GHz is not a grid point")
    if first < 1 or last > freq.size - 2:
        raise MeasureError(f"{label}: grid {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz "
                           "has no point beyond each end of the 2 to 4 GHz band")
    return slice(first, last + 1)


def same_grid(reference, freq, label):
    step = reference[1] - reference[0]
    if freq.shape != reference.shape or np.max(np.abs(freq - reference)) > GRID_TOLERANCE * step:
        raise MeasureError(f"{label}: frequency grid differs from the code 0 sweep")


# S-PARAMETER FIGURES

def group_delay(freq, s21):
    """Group delay in seconds at every grid point, NaN at the two ends."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    phase = np.unwrap(np.angle(s21))
    delay = np.full(omega.shape, np.nan)
    delay[1:-1] = -(phase[2:] - phase[:-2]) / (omega[2:] - omega[:-2])
    return delay


def loss_db(s):
    magnitude = np.abs(s)
    if np.any(magnitude == 0):
        raise MeasureError("an S-parameter is exactly zero, so its loss in dB is unbounded")
    return -20 * np.log10(magnitude)


def check_sweeps(sweeps, codes):
    missing = [code for code in codes if code not in sweeps]
    if missing:
        raise MeasureError(f"no sweep for code {missing[0]}")
    reference = sweeps[0].freq
    band = band_slice(reference, "code 0")
    for code in codes:
        same_grid(reference, sweeps[code].freq, f"code {code}")
    return band


def delay_errors(sweeps, codes, band):
    """Delay error in ps of each code against code 0 plus its nominal step, over the band."""
    reference = group_delay(sweeps[0].freq, sweeps[0].s21)[band]
    # a passive line delays, so a code 0 delay at or below zero is a flipped phase sign
    lowest = np.nanmin(reference)
    if not lowest > 0:
        raise MeasureError(f"code 0 group delay falls to {lowest / PS:.3f} ps, not positive "
                           "(flipped phase sign or a wrong S21 vector)")
    errors = {}
    for code in codes:
        delay = group_delay(sweeps[code].freq, sweeps[code].s21)[band]
        errors[code] = (delay - reference) / PS - code * STEP_PS
    return errors


def band_errors(sweeps, codes=range(CODES)):
    """Frequencies of the band and each code's delay error in ps over them."""
    band = check_sweeps(sweeps, codes)
    return sweeps[0].freq[band], delay_errors(sweeps, codes, band)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def states_figures(sweeps):
    codes = range(CODES)
    band = check_sweeps(sweeps, codes)
    errors = delay_errors(sweeps, codes, band)

    table = np.array([errors[code] for code in codes])
    figures = {"rms_error_ps": float(np.max(np.sqrt(np.mean(table ** 2, axis=0))))}

    insertion = np.array([loss_db(sweeps[code].s21[band]) for code in codes])
    figures["il_variation_db"] = float(np.max(insertion.max(axis=0) - insertion.min(axis=0)))
    figures["rl_in_db"] = float(min(loss_db(sweeps[code].s11[band]).min() for code in codes))
    figures["rl_out_db"] = float(min(loss_db(sweeps[code].s22[band]).min() for code in codes))
    figures["il_ref_4ghz_db"] = float(insertion[0, -1])

    # band_slice puts 2 and 4 GHz at the two ends
    for bit in range(BITS):
        error = errors[1 << bit]
        figures[f"step_b{bit}_2ghz_ps"] = float(error[0])
        figures[f"step_b{bit}_4ghz_ps"] = float(error[-1])
        figures[f"step_b{bit}_flat_ps"] = float(error.max() - error.min())
    return figures


MISMATCH_BITS = 4
FINE_CODES = [0] + [1 << bit for bit in range(MISMATCH_BITS)]


def mismatch_figures(sweeps):
    codes = FINE_CODES
    band = check_sweeps(sweeps, codes)
    errors = delay_errors(sweeps, codes, band)
    return {f"step_error_b{bit}_ps": float(np.max(np.abs(errors[1 << bit])))
            for bit in range(MISMATCH_BITS)}


def core_figures(sweeps):
    """The fine steps of the drawn core, the largest of them, and code 0's loss at 4 GHz."""
    figures = mismatch_figures(sweeps)
    figures["core_step_error_ps"] = max(figures.values())

    # band_slice puts 4 GHz at the band's end
    band = band_slice(sweeps[0].freq, "code 0")
    figures["code0_loss_4ghz_db"] = float(loss_db(sweeps[0].s21[band])[-1])
    return figures


# TRANSIENT PHASORS

def check_time(time, label, freq):
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{label}: time goes backwards")
    step = float(np.max(np.diff(time)))
    if step > MAX_STEP_FRACTION / freq:
        raise MeasureError(f"{label}: transient step of {step / PS:.1f} ps is coarser than "
                           f"a tenth of the {1 / freq / PS:.1f} ps period")


def resample(time, values, grid):
    """Cubic Hermite interpolation with slopes from the samples.

    Straight lines between simulator points would bias a 3 GHz amplitude by a few
    thousandths of a dB at picosecond steps, and the input power with it.
    """
    keep = np.concatenate((np.diff(time) > 0, [True]))
    time, values = time[keep], values[keep]
    slopes = np.gradient(values, time)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    width = time[index + 1] - time[index]
    s = np.clip((grid - time[index]) / width, 0, 1)
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s ** 2 * (3 - 2 * s)
    h11 = s ** 2 * (s - 1)
    return (h00 * values[index] + h10 * width * slopes[index]
            + h01 * values[index + 1] + h11 * width * slopes[index + 1])


class Demodulator:
    """Phasors at one frequency over whole periods of a signal resampled on a uniform grid.

    Over whole periods of uniform samples the least-squares fit of DC, cosine and sine
    reduces to one DFT bin, so a cumulative sum gives the fit of any span cheaply and
    harmonics fall out exactly.
    """

    def __init__(self, time, values, freq, start=None):
        self.freq = freq
        self.step = 1 / (freq * RESAMPLE_PER_PERIOD)
        self.start = time[0] if start is None else start
        count = int(math.floor((time[-1] - self.start) / self.step + 1e-6)) + 1
        grid = self.start + self.step * np.arange(count)
        resampled = resample(time, values, grid)
        mixed = resampled * np.exp(-2j * np.pi * freq * grid)
        self.sums = np.concatenate(([0], np.cumsum(mixed)))
        self.end = grid[-1]

    def phasor(self, stop, periods):
        """Complex amplitude P of Re(P exp(j w t)) fitted over `periods` periods ending at `stop`."""
        samples = periods * RESAMPLE_PER_PERIOD
        last = int(math.floor((stop - self.start) / self.step + 1e-6))
        first = last - samples + 1
        if first < 0 or last >= self.sums.size - 1:
            raise MeasureError(f"fit span ending at {stop / NS:.3f} ns lies outside the data")
        return 2 * (self.sums[last + 1] - self.sums[first]) / samples


def whole_periods(span, freq):
    return max(1, int(math.floor(span * freq + 1e-6)))


# INPUT COMPRESSION

def p1db_curve(levels, freq=3e9, window=2 * NS):
    """Available input power in dBm and gain in dB of each level.

    levels: list of (label, time, src, out), ascending input power.
    """
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} power levels, at least 3 are needed")
    periods = whole_periods(window, freq)
    power_in = []
    gain = []
    for label, time, source, output in levels:
        check_time(time, label, freq)
        if time[-1] - time[0] < periods / freq:
            raise MeasureError(f"{label}: transient is shorter than the {window / NS:g} ns window")
        stop = time[-1]
        source_amplitude = abs(Demodulator(time, source, freq).phasor(stop, periods))
        output_amplitude = abs(Demodulator(time, output, freq).phasor(stop, periods))
        if source_amplitude == 0 or output_amplitude == 0:
            raise MeasureError(f"{label}: no signal at {freq / 1e9:g} GHz")
        available = source_amplitude ** 2 / (8 * 50)
        delivered = output_amplitude ** 2 / (2 * 50)
        power_in.append(10 * math.log10(available / 1e-3))
        gain.append(10 * math.log10(delivered / available))

    if np.any(np.diff(power_in) <= 0):
        raise MeasureError("input power does not rise from one level to the next")
    return power_in, gain


def p1db_figures(levels, freq=3e9, window=2 * NS, junctions=None):
    """Input compression and, given the junction currents of each level, the highest input power
    whose peak junction current stays below the onset."""
    power_in, gain = p1db_curve(levels, freq, window)
    small_signal = gain[0]
    target = small_signal - 1
    figures = {"ip1db_dbm": power_in[-1], "gain_ss_db": small_signal, "p1db_compressed": 0}
    for index in range(1, len(gain)):
        if gain[index] <= target:
            fraction = (target - gain[index - 1]) / (gain[index] - gain[index - 1])
            figures["ip1db_dbm"] = power_in[index - 1] + fraction * (power_in[index] - power_in[index - 1])
            figures["p1db_compressed"] = 1
            break
    if junctions is not None:
        peaks = junction_peaks(junctions, window)
        figures["max_input_dbm"], figures["junction_onset_reached"] = onset_power(power_in, peaks)
        figures["junction_peak_top_ua"] = peaks[-1] * 1e6
    return figures


# JUNCTION CURRENT

JUNCTION_ONSET = 10e-6  # forward junction current taken as the onset of conduction, A
JUNCTION_FLOOR = 1e-15  # stands in for a current at or below zero in the logarithm, A


def junction_peaks(levels, window=2 * NS):
    """Highest forward junction current of each level over its last `window`.

    levels: list of (label, time, currents), currents a dict of junction currents in A,
    forward positive, as BSIM4 gives ibd and ibs.
    """
    peaks = []
    for label, time, currents in levels:
        if not currents:
            raise MeasureError(f"{label}: no junction currents")
        if time[-1] - time[0] < window:
            raise MeasureError(f"{label}: transient is shorter than the {window / NS:g} ns window")
        late = time >= time[-1] - window
        peaks.append(max(float(np.max(current[late])) for current in currents.values()))
    return peaks


def onset_power(power_in, peaks, onset=JUNCTION_ONSET):
    """Input power in dBm at which the peak junction current reaches `onset`, and whether it does.

    The current is interpolated as exponential in power between levels. If no level reaches
    the onset, the highest level is returned as a lower bound.
    """
    if len(power_in) != len(peaks):
        raise MeasureError(f"{len(peaks)} junction-current levels for {len(power_in)} power levels")
    if peaks[0] >= onset:
        raise MeasureError(f"the junction current is {peaks[0] * 1e6:.3g} uA at the lowest level "
                           f"({power_in[0]:.2f} dBm), already past the {onset * 1e6:g} uA onset")
    logs = [math.log10(max(peak, JUNCTION_FLOOR)) for peak in peaks]
    target = math.log10(onset)
    for index in range(1, len(peaks)):
        if peaks[index] >= onset:
            fraction = (target - logs[index - 1]) / (logs[index] - logs[index - 1])
            return power_in[index - 1] + fraction * (power_in[index] - power_in[index - 1]), 1
    return power_in[-1], 0


# FUNCTION TRANSIENT

DEFAULT_SEQUENCE = (0, 1, 2, 4, 8, 16, 32, 63, 0)

# Below about 60 dB the fitted level is the solver's residue and not the line's (80 dB with default
# tolerances, 84.5 dB with tightened ones), so a deeper dip is printed as the floor with a flag.
DIP_FLOOR_DB = 60.0


def decode_windows(time, bits, threshold, shortest=20 * NS, edge=0.5 * NS):
    """Runs of constant code as (code, first index, index after the last).

    A run shorter than `edge` is taken as bits switching at slightly different instants
    and belongs to the code change. Any other run shorter than `shortest` is a glitch.
    """
    codes = np.zeros(time.shape, dtype=int)
    for bit, level in enumerate(bits):
        codes += (np.asarray(level) > threshold).astype(int) << bit
    changes = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [time.size]))

    windows = []
    for start, stop in zip(starts, stops):
        length = time[min(stop, time.size - 1)] - time[start]
        if length < edge:
            continue
        if length < shortest:
            raise MeasureError(f"code {codes[start]} held for only {length / NS:.3f} ns at "
                               f"{time[start] / NS:.3f} ns (glitch)")
        if windows and windows[-1][0] == codes[start]:
            raise MeasureError(f"code {codes[start]} is interrupted at {time[start] / NS:.3f} ns")
        windows.append((int(codes[start]), int(start), int(stop)))
    return windows


def nearest_turn(delay, target, period):
    return delay + period * round((target - delay) / period)


def longest_run(flags, step):
    """Length of the longest run of true flags, each flag standing for `step` of time."""
    longest = count = 0
    for flag in flags:
        count = count + 1 if flag else 0
        longest = max(longest, count)
    return longest * step


def function_figures(time, source, output, bits, threshold, sequence=DEFAULT_SEQUENCE,
                     freq=3e9, measure=40 * NS, settle_fit=2 * NS, settle_tolerance=1 * PS,
                     edge=0.5 * NS, dropout_db=3.0, dropout_periods=1, dropout_steps=8):
    label = "function"
    check_time(time, label, freq)
    if list(sequence[:1]) != [0]:
        raise MeasureError("the code sequence must start with the code 0 reference")
    middle = list(sequence[1:-1]) + ([] if sequence[-1] == 0 else [sequence[-1]])
    if len(set(middle)) != len(middle) or 0 in middle or len(sequence) < 2:
        raise MeasureError("every code after the reference must appear once, "
                           "apart from a final return to code 0")
    windows = decode_windows(time, bits, threshold, edge=edge)
    found = [code for code, _, _ in windows]
    if found != list(sequence):
        raise MeasureError(f"decoded codes {','.join(map(str, found))} differ from the expected "
                           f"{','.join(map(str, sequence))}")

    period = 1 / freq
    omega = 2 * np.pi * freq
    measure_periods = whole_periods(measure, freq)
    settle_periods = whole_periods(settle_fit, freq)
    start = time[windows[0][1]]
    source_fit = Demodulator(time, source, freq, start)
    output_fit = Demodulator(time, output, freq, start)

    def relative_phase(stop, periods):
        source_phasor = source_fit.phasor(stop, periods)
        output_phasor = output_fit.phasor(stop, periods)
        if abs(output_phasor) < 1e-6 * abs(source_phasor) or source_phasor == 0:
            raise MeasureError(f"no {freq / 1e9:g} GHz signal through the line at "
                               f"{stop / NS:.3f} ns")
        return np.angle(output_phasor / source_phasor)

    reference = None
    delays = []
    settle = 0.0
    dropout = 0.0
    dip = 0.0
    for number, (code, first, stop) in enumerate(windows):
        end = time[stop - 1]
        if end - time[first] < measure_periods * period:
            raise MeasureError(f"code {code} is held {(end - time[first]) / NS:.1f} ns, shorter "
                               f"than the {measure / NS:g} ns measurement")
        phase = relative_phase(end, measure_periods)
        settled_level = abs(output_fit.phasor(end, measure_periods))
        if reference is None:
            reference = phase
        nominal = code * STEP_PS * PS
        delay = nearest_turn(-(phase - reference) / omega, nominal, period)
        delays.append(delay)
        if number == 0:
            continue

        # sliding fits from the end of the previous window
        change = time[windows[number - 1][2]]
        stops = np.arange(change + settle_periods * period, end + 1e-15, period / 4)
        if stops.size == 0:
            raise MeasureError(f"code {code} window is too short to follow its settling")
        late = None
        for stop in stops:
            sliding = nearest_turn(-(relative_phase(stop, settle_periods) - reference) / omega,
                                   delay, period)
            if abs(sliding - delay) > settle_tolerance:
                late = stop
        if late is not None and late >= stops[-1]:
            raise MeasureError(f"code {code} does not settle within "
                               f"{settle_tolerance / PS:g} ps before its window ends")
        settled = stops[0] if late is None else late + period / 4
        settle = max(settle, settled - change)

        # dropout: short fits of the output level against the settled level of the new code
        floor = settled_level * 10 ** (-dropout_db / 20)
        spacing = period / dropout_steps
        stops = np.arange(change, end + 1e-15, spacing)
        levels = np.array([abs(output_fit.phasor(stop, dropout_periods)) for stop in stops])
        dropout = max(dropout, longest_run(levels <= floor, spacing))

        # dip: the lowest of the same fits against the settled level
        lowest = float(levels.min())
        if not lowest > 0:
            raise MeasureError(f"the {freq / 1e9:g} GHz output vanishes after the change to "
                               f"code {code}, so its dip in dB is unbounded")
        dip = max(dip, 20 * math.log10(settled_level / lowest))

    errors = [abs(delay / PS - code * STEP_PS) for (code, _, _), delay in zip(windows[1:], delays[1:])]
    worst = max(errors)
    figures = {"worst_error_ps": worst, "worst_error_fs_pct": 100 * worst / FULL_RANGE_PS}
    for index, ((code, _, _), delay) in enumerate(zip(windows, delays)):
        if index == 0:
            continue
        if index == len(windows) - 1 and code == 0:
            figures["delay_return_ps"] = delay / PS
        else:
            figures[f"delay_code{code}_ps"] = delay / PS
    figures["settle_ns"] = settle / NS
    figures["dropout_ns"] = dropout / NS
    figures["dip_db"] = min(dip, DIP_FLOOR_DB)
    figures["dip_floor_reached"] = int(dip >= DIP_FLOOR_DB)
    return figures


# MODEL AGREEMENT

MODEL_FREQ_HZ = (2.975e9, 3.0e9, 3.025e9)


def check_model_grid(freq, label):
    freq = np.asarray(freq, dtype=float)
    step = MODEL_FREQ_HZ[1] - MODEL_FREQ_HZ[0]
    if freq.shape != (len(MODEL_FREQ_HZ),) or np.max(np.abs(freq - MODEL_FREQ_HZ)) > GRID_TOLERANCE * step:
        points = ", ".join(f"{value / 1e9:.4f}" for value in np.ravel(freq))
        raise MeasureError(f"{label}: frequencies {points} GHz are not 2.975, 3.0 and 3.025 GHz")


def centre_delay(sweep, label):
    """Group delay in ps at 3 GHz, from the phase of S21 at 3 GHz +- 25 MHz."""
    check_model_grid(sweep.freq, label)
    return float(group_delay(sweep.freq, sweep.s21)[1] / PS)


def model_figures(model, line):
    """The model's delay and gain in every code against the line's, at 3 GHz.

    model holds (delay_ps, gain_db) and line a three-point Sweep for each code.
    """
    codes = range(CODES)
    for name, table in (("model", model), ("line", line)):
        missing = [code for code in codes if code not in table]
        if missing:
            raise MeasureError(f"the {name} has no code {missing[0]}")

    line_delay = {code: centre_delay(line[code], f"line code {code}") for code in codes}
    line_gain = {code: -float(loss_db(line[code].s21[1])) for code in codes}
    # a passive line delays, so a code 0 delay at or below zero is a flipped phase sign
    for name, delay in (("line", line_delay[0]), ("model", model[0][0])):
        if not delay > 0:
            raise MeasureError(f"the {name}'s code 0 delay is {delay:.3f} ps, not positive "
                               "(flipped phase sign or a wrong S21)")
    for code in codes:
        if not all(math.isfinite(value) for value in model[code]):
            raise MeasureError(f"the model's code {code} is not a number")

    delay_error = {code: abs(model[code][0] - line_delay[code]) for code in codes}
    gain_error = {code: abs(model[code][1] - line_gain[code]) for code in codes}
    worst_delay = max(codes, key=delay_error.get)
    worst_gain = max(codes, key=gain_error.get)
    return {
        "worst_delay_error_ps": delay_error[worst_delay],
        "worst_delay_code": worst_delay,
        "worst_gain_error_db": gain_error[worst_gain],
        "worst_gain_code": worst_gain,
        "model_delay_code0_ps": model[0][0],
        "line_delay_code0_ps": line_delay[0],
        "model_delay_code63_ps": model[CODES - 1][0],
        "line_delay_code63_ps": line_delay[CODES - 1],
        "line_gain_code0_db": line_gain[0],
    }


# SUPPLY

SUPPLY_FREQ_HZ = 3e9
PAIR_VECTOR = re.compile(r"s_(\d+)_(\d+)$")


def read_pair(path):
    """Sweep of one two-port from a wrdata file that holds S11, S21 and S22 of one pair of ports.

    An .sp analysis with more than two ports names them by number, so the pair is found from
    the reflection vectors, whose ports must be n and n + 1.
    """
    label = str(path)
    columns = read_columns(path)
    ports = sorted({int(match[1]) for name in columns
                    if (match := PAIR_VECTOR.match(name)) and match[1] == match[2]})
    if len(ports) != 2 or ports[1] != ports[0] + 1:
        found = ", ".join(f"s_{port}_{port}" for port in ports) or "none"
        raise MeasureError(f"{label}: reflections of one pair of ports n and n + 1 expected, found {found}")
    first, second = ports
    names = (f"s_{first}_{first}", f"s_{second}_{first}", f"s_{second}_{second}")
    require(columns, ("frequency",) + names, label, complex_names=names)
    freq = columns["frequency"]
    if np.iscomplexobj(freq):
        freq = freq.real
    return Sweep(freq, *(columns[name] for name in names))


def point_index(freq, target, label):
    """Index of `target` on a uniform ascending grid, with a point on either side of it."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 3:
        raise MeasureError(f"{label}: frequency grid has {freq.size} points")
    steps = np.diff(freq)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasureError(f"{label}: frequency grid is not uniform and ascending")
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > GRID_TOLERANCE * step or not 0 < index < freq.size - 1:
        raise MeasureError(f"{label}: {target / 1e9:g} GHz is not a grid point with a point on "
                           "either side")
    return index


def check_lines(lines, label):
    """The common grid of {code: Sweep} for every code of each named line."""
    reference = None
    for name, sweeps in lines.items():
        missing = [code for code in range(CODES) if code not in sweeps]
        if missing:
            raise MeasureError(f"the {name} line has no code {missing[0]}")
        if reference is None:
            reference = np.asarray(sweeps[0].freq, dtype=float)
        for code in range(CODES):
            same_grid(reference, np.asarray(sweeps[code].freq, dtype=float), f"{name} line code {code}")
    return reference


def line_table(sweeps, name):
    """Group delay in ps and loss in dB of every code at every grid point, codes in rows."""
    delay = np.array([group_delay(sweeps[code].freq, sweeps[code].s21) for code in range(CODES)]) / PS
    # a passive line delays, so a code 0 delay at or below zero is a flipped phase sign
    lowest = np.nanmin(delay[0])
    if not lowest > 0:
        raise MeasureError(f"the {name} line's code 0 delay falls to {lowest:.3f} ps, not positive "
                           "(flipped phase sign or a wrong S21 vector)")
    loss = np.array([loss_db(sweeps[code].s21) for code in range(CODES)])
    return delay, loss


def rms_error(delay):
    """RMS over the codes of each code's delay against code 0 plus its nominal step, per column."""
    nominal = STEP_PS * np.arange(CODES)[:, None]
    return np.sqrt(np.mean((delay - delay[0] - nominal) ** 2, axis=0))


def supply_figures(ideal, supplied, freq=SUPPLY_FREQ_HZ):
    """Largest change of any code's delay and loss at `freq` from the ideal supply to the supply
    model, and the codes where they occur.

    ideal and supplied hold a Sweep of each code on the same grid, with `freq` on it and a
    point on either side.
    """
    grid = check_lines({"ideal": ideal, "supplied": supplied}, "supply")
    index = point_index(grid, freq, "supply")
    ideal_delay, ideal_loss = line_table(ideal, "ideal")
    supplied_delay, supplied_loss = line_table(supplied, "supplied")
    delay_change = np.abs(supplied_delay[:, index] - ideal_delay[:, index])
    loss_change = np.abs(supplied_loss[:, index] - ideal_loss[:, index])
    delay_code = int(np.argmax(delay_change))
    loss_code = int(np.argmax(loss_change))
    return {
        "delay_change_ps": float(delay_change[delay_code]),
        "delay_change_code": delay_code,
        "loss_change_db": float(loss_change[loss_code]),
        "loss_change_code": loss_code,
        "rms_3ghz_ps": float(rms_error(supplied_delay[:, [index]])[0]),
        "ideal_rms_3ghz_ps": float(rms_error(ideal_delay[:, [index]])[0]),
    }


def supply_band_figures(ideal, supplied):
    """Largest change of any code's delay and loss over 2 to 4 GHz from the ideal supply to the
    supply model, the frequencies where they occur, and the line's RMS error on either supply at
    its worst frequency in the band."""
    grid = check_lines({"ideal": ideal, "supplied": supplied}, "supply")
    band = band_slice(grid, "supply")
    ideal_delay, ideal_loss = line_table(ideal, "ideal")
    supplied_delay, supplied_loss = line_table(supplied, "supplied")
    freq = grid[band]
    delay_change = np.abs(supplied_delay[:, band] - ideal_delay[:, band]).max(axis=0)
    loss_change = np.abs(supplied_loss[:, band] - ideal_loss[:, band]).max(axis=0)
    delay_point = int(np.argmax(delay_change))
    loss_point = int(np.argmax(loss_change))
    return {
        "band_delay_change_ps": float(delay_change[delay_point]),
        "band_delay_change_ghz": float(freq[delay_point] / 1e9),
        "band_loss_change_db": float(loss_change[loss_point]),
        "band_loss_change_ghz": float(freq[loss_point] / 1e9),
        "rms_error_ps": float(rms_error(supplied_delay[:, band]).max()),
        "ideal_rms_error_ps": float(rms_error(ideal_delay[:, band]).max()),
    }
