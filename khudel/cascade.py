import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from khudel import measure
from khudel.measure import MeasureError, Sweep

LINE_ORDER = (4, 0, 1, 2, 3, 5)


def bit_network(folder, bit, state):
    return two_port(folder / f"bit{bit}_{state}.dat", f"b{bit}_{state}")


def two_port(path, name):
    """The four S-parameters of one wrdata file as a network."""
    columns = measure.read_columns(path)
    names = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
    measure.require(columns, ("frequency",) + names, str(path), complex_names=names)
    freq = columns["frequency"].real
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = columns["s_1_1"]
    s[:, 1, 0] = columns["s_2_1"]
    s[:, 0, 1] = columns["s_1_2"]
    s[:, 1, 1] = columns["s_2_2"]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, name=name)


def line_sweeps(bits):
    sweeps = {}
    for code in range(measure.CODES):
        chain = [bits[bit][(code >> bit) & 1] for bit in LINE_ORDER]
        line = chain[0]
        for network in chain[1:]:
            line = line ** network
        sweeps[code] = as_sweep(line)
    return sweeps


def as_sweep(network):
    return Sweep(network.f, network.s[:, 0, 0], network.s[:, 1, 0], network.s[:, 1, 1])


def step_error(bits, bit):
    """Step of one bit minus its nominal, in ps, at every grid point."""
    code = 1 << bit
    sweeps = {0: as_sweep(bits[bit][0]), code: as_sweep(bits[bit][1])}
    return measure.delay_errors(sweeps, [code], slice(None))[code]


def bit_figures(bits):
    figures = {}
    for bit in range(measure.BITS):
        off, on = bits[bit]
        band = measure.band_slice(off.f, f"bit {bit}")
        reflections = [network.s[band, port, port] for network in (off, on) for port in (0, 1)]
        figures[f"match_b{bit}_db"] = float(max(-measure.loss_db(s).min() for s in reflections))
        error = step_error(bits, bit)[band]
        figures[f"step_b{bit}_2ghz_ps"] = float(error[0])
        figures[f"step_b{bit}_4ghz_ps"] = float(error[-1])
        figures[f"step_b{bit}_flat_ps"] = float(error.max() - error.min())
        figures[f"il_ref_b{bit}_4ghz_db"] = float(measure.loss_db(off.s[band, 1, 0])[-1])
    figures["match_worst_db"] = worst_match(figures)
    return figures


def worst_match(figures):
    """The worst match of every bit, both states, S11 and S22, over the band, in dB."""
    names = [f"match_b{bit}_db" for bit in range(measure.BITS)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no {missing[0]} to take the worst match from")
    values = [figures[name] for name in names]
    if not all(np.isfinite(values)):
        raise MeasureError("a bit's match is not finite")
    return float(max(values))


def reverse_phase_deg(network):
    """Phase of S12 against S21 in degrees, positive where the reverse path is shorter."""
    return np.degrees(np.angle(network.s[:, 0, 1] / network.s[:, 1, 0]))


def block_comments(network):
    """Comment lines of one bit state's file: its non-reciprocity in this run and the missing DC point."""
    band = measure.band_slice(network.f, network.name)
    offsets = reverse_phase_deg(network)[band]
    return "\n".join([
        f"KHUDEL bit state {network.name}, block run of the bits bench between 50 Ohm ports",
        f"Not reciprocal: the phase of S12 leads that of S21 by {offsets.min():.2f} to {offsets.max():.2f} deg "
        "from 2 to 4 GHz in this run.",
        "The kit's nfet_01v8 is not reciprocal at zero bias, and the run sets every switch's mode with "
        "1 mV of DC at the bit's input.",
        f"No DC point: the sweep starts at {network.f[0] / 1e9:.3f} GHz, and nothing below it may be "
        "extrapolated from this file."])


def write_steps(bits, path):
    freq = bits[0][0].f
    band = measure.band_slice(freq, "bit 0")
    columns = [freq[band] / 1e9]
    for bit in range(measure.BITS):
        columns.append(step_error(bits, bit)[band])
    header = "freq_ghz," + ",".join(f"step_error_b{bit}_ps" for bit in range(measure.BITS))
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.6f")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khudel.cascade",
                                     description="Per-bit figures and the line cascaded from them.")
    parser.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--touchstone", metavar="FOLDER",
                        help="also write each bit state as FOLDER/bK_S.s2p (relative to the bench folder)")
    parser.add_argument("--steps", metavar="FILE",
                        help="also write each bit's step error against frequency as CSV (relative to the bench folder)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.dir:
            raise MeasureError("no bench folder given and SIGNOFF_DIR is not set")
        folder = Path(arguments.dir)
        bits = {bit: (bit_network(folder, bit, 0), bit_network(folder, bit, 1))
                for bit in range(measure.BITS)}
        figures = bit_figures(bits)
        predicted = measure.states_figures(line_sweeps(bits))
        for name in ("rms_error_ps", "il_variation_db", "rl_in_db", "rl_out_db", "il_ref_4ghz_db"):
            figures[f"cascade_{name}"] = predicted[name]
        if arguments.steps:
            write_steps(bits, folder / arguments.steps)
        if arguments.touchstone:
            out = folder / arguments.touchstone
            out.mkdir(parents=True, exist_ok=True)
            for pair in bits.values():
                for network in pair:
                    network.comments = block_comments(network)
                    network.write_touchstone(str(out / network.name))
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
