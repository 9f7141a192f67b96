import argparse
import os
import sys
from pathlib import Path

import numpy as np

from khudel import measure
from khudel.measure import MeasureError, Sweep

POLARITIES = ("plus", "minus")


def read_both(path):
    """The forward sweep and the reverse one (S12 in the place of S21) of one wrdata file."""
    columns = measure.read_columns(path)
    names = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
    measure.require(columns, ("frequency",) + names, str(path), complex_names=names)
    freq = np.real(columns["frequency"])
    forward = Sweep(freq, columns["s_1_1"], columns["s_2_1"], columns["s_2_2"])
    reverse = Sweep(freq, columns["s_2_2"], columns["s_1_2"], columns["s_1_1"])
    return forward, reverse


def load(folder):
    """{(polarity, direction): {code: sweep}} from the files sp_POLARITY_NN.dat of a zero_bias run."""
    sweeps = {}
    for polarity in POLARITIES:
        for code in range(measure.CODES):
            forward, reverse = read_both(Path(folder) / f"sp_{polarity}_{code:02d}.dat")
            sweeps.setdefault((polarity, "s21"), {})[code] = forward
            sweeps.setdefault((polarity, "s12"), {})[code] = reverse
    return sweeps


def figures(sweeps, freq=3e9):
    """Code 0 delay at freq, RMS error and the S12 against S21 phase, for each DC polarity and direction."""
    result = {}
    for (polarity, direction), by_code in sweeps.items():
        band = measure.check_sweeps(by_code, range(measure.CODES))
        grid = by_code[0].freq
        point = int(np.argmin(np.abs(grid - freq)))
        if abs(grid[point] - freq) > measure.GRID_TOLERANCE * (grid[1] - grid[0]):
            raise MeasureError(f"{freq / 1e9:g} GHz is not a grid point")
        delay = measure.group_delay(grid, by_code[0].s21)[point] / measure.PS
        errors = measure.delay_errors(by_code, range(measure.CODES), band)
        table = np.array([errors[code] for code in range(measure.CODES)])
        result[f"code0_delay_{direction}_{polarity}_ps"] = float(delay)
        result[f"rms_error_{direction}_{polarity}_ps"] = float(np.max(np.sqrt(np.mean(table ** 2, axis=0))))
    for polarity in POLARITIES:
        lead = np.concatenate([
            np.degrees(np.angle(sweeps[(polarity, "s12")][code].s21 / sweeps[(polarity, "s21")][code].s21))[
                measure.band_slice(sweeps[(polarity, "s21")][code].freq)]
            for code in range(measure.CODES)])
        result[f"s12_lead_min_{polarity}_deg"] = float(lead.min())
        result[f"s12_lead_max_{polarity}_deg"] = float(lead.max())
    measure.check_finite(result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khudel.zero_bias",
                                     description="Figures of the switch zero-bias note from a zero_bias run.")
    parser.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the run's sp_plus_NN.dat and sp_minus_NN.dat (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir or not Path(arguments.dir).is_dir():
            raise MeasureError(f"{arguments.dir or 'SIGNOFF_DIR'}: no run folder")
        values = figures(load(arguments.dir))
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
