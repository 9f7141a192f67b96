import argparse
import math
import os
import re
import sys
from pathlib import Path

from khudel import measure
from khudel.measure import MeasureError

BENCHES = ("states", "mismatch", "core", "p1db", "function", "supply", "supply_sweep")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def parse_arguments(argv):
    parser = Parser(prog="python3 -m khudel.post",
                    description="Figures of one KHUDEL bench from its ngspice wrdata files.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the bench outputs (default: $SIGNOFF_DIR)")
    parser.add_argument("--freq", type=float, default=3.0,
                        help="test frequency of p1db and function, GHz (default 3)")
    parser.add_argument("--window", type=float, default=2.0,
                        help="p1db fit span at the end of each level, ns (default 2)")
    parser.add_argument("--codes", default=",".join(map(str, measure.DEFAULT_SEQUENCE)),
                        help="expected code sequence of the function transient")
    parser.add_argument("--measure-ns", type=float, default=40.0,
                        help="function fit span at the end of each code, ns (default 40)")
    parser.add_argument("--edge-ns", type=float, default=0.5,
                        help="longest intermediate code taken as part of a code change, ns "
                             "(default 0.5)")
    arguments = parser.parse_args(argv)

    if not arguments.dir:
        raise MeasureError("no bench folder given and SIGNOFF_DIR is not set")
    if not 0.1 <= arguments.freq <= 100:
        raise MeasureError(f"--freq {arguments.freq:g} is not a frequency in GHz")
    for name in ("window", "measure_ns", "edge_ns"):
        value = getattr(arguments, name)
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"--{name.replace('_', '-')} must be a positive number of ns")
    try:
        arguments.codes = tuple(int(code) for code in arguments.codes.split(","))
    except ValueError:
        raise MeasureError(f"--codes {arguments.codes} is not a comma-separated list of codes") from None
    if any(not 0 <= code < measure.CODES for code in arguments.codes):
        raise MeasureError(f"--codes holds a code outside 0..{measure.CODES - 1}")
    return arguments


def sweep_file(folder, code):
    return folder / f"sp_{code:02d}.dat"


def load_sweeps(folder, codes):
    return {code: measure.read_sweep(sweep_file(folder, code)) for code in codes}


def load_pairs(folder, name):
    return {code: measure.read_pair(folder / f"{name}_{code:02d}.dat") for code in range(measure.CODES)}


BOND_FILE = re.compile(r"bond_(\d+)ph_00\.dat$")


def bond_lines(folder):
    """Names of the supply_sweep bench's lines on a bond wire, bond_250ph for 0.25 nH, by inductance."""
    found = [(int(match[1]), path.name[:-len("_00.dat")])
             for path in folder.glob("bond_*_00.dat") if (match := BOND_FILE.match(path.name))]
    if not found:
        raise MeasureError(f"{folder}: no bond_*ph_00.dat files")
    return [name for _, name in sorted(found)]


def supply_sweep_figures(folder):
    ideal = load_pairs(folder, "ideal")
    figures = {}
    for name in bond_lines(folder):
        supplied = load_pairs(folder, name)
        at_3ghz = measure.supply_figures(ideal, supplied)
        band = measure.supply_band_figures(ideal, supplied)
        figures["ideal_rms_3ghz_ps"] = at_3ghz.pop("ideal_rms_3ghz_ps")
        figures["ideal_rms_error_ps"] = band.pop("ideal_rms_error_ps")
        figures.update({f"{name}_{key}": value for key, value in {**at_3ghz, **band}.items()})
    return figures


def load_transient(path, names):
    columns = measure.read_columns(path)
    measure.require(columns, ("time",) + names, str(path))
    for name in ("time",) + names:
        if columns[name].dtype.kind == "c":
            raise MeasureError(f"{path}: vector {name} is complex, a real transient was expected")
    return columns


# forward currents of b4's input SPDT junctions, as the p1db bench writes them
SWITCH_DEVICES = tuple(f"series_{arm}{group}" for arm in "ab" for group in range(1, 9)) + ("shunt_a", "shunt_b")
JUNCTIONS = tuple(f"{device}_{side}" for device in SWITCH_DEVICES for side in ("drain", "source")) + ("well",)


def p1db_paths(folder):
    pattern = re.compile(r"p1db_(\d+)\.dat$")
    indices = sorted(int(match.group(1)) for path in folder.glob("p1db_*.dat")
                     if (match := pattern.match(path.name)))
    if not indices:
        raise MeasureError(f"{folder}: no p1db_NN.dat files")
    for expected, index in enumerate(indices):
        if index != expected:
            raise MeasureError(f"{folder / f'p1db_{expected:02d}.dat'}: file is missing")
    return [folder / f"p1db_{index:02d}.dat" for index in indices]


def p1db_levels(folder):
    levels = []
    for path in p1db_paths(folder):
        columns = load_transient(path, ("src", "out"))
        levels.append((str(path), columns["time"], columns["src"], columns["out"]))
    return levels


def p1db_junctions(folder):
    junctions = []
    for path in p1db_paths(folder):
        columns = load_transient(path, JUNCTIONS)
        junctions.append((str(path), columns["time"], {name: columns[name] for name in JUNCTIONS}))
    return junctions


def logic_threshold(columns):
    supply = os.environ.get("SIGNOFF_VDD")
    if supply:
        try:
            value = float(supply)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD={supply} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"SIGNOFF_VDD={supply} is not a supply voltage")
        return value / 2
    highest = max(float(columns[f"d{bit}"].max()) for bit in range(measure.BITS))
    if highest <= 0:
        raise MeasureError("control bits d0..d5 never go high")
    return highest / 2


def figures_of(arguments):
    folder = Path(arguments.dir)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    freq = arguments.freq * 1e9

    if arguments.bench == "states":
        return measure.states_figures(load_sweeps(folder, range(measure.CODES)))

    if arguments.bench == "mismatch":
        return measure.mismatch_figures(load_sweeps(folder, measure.FINE_CODES))

    if arguments.bench == "core":
        return measure.core_figures(load_sweeps(folder, measure.FINE_CODES))

    if arguments.bench == "supply":
        figures = measure.supply_figures(load_pairs(folder, "ideal"), load_pairs(folder, "supplied"))
        return {name if name.startswith("ideal_") else f"supply_{name}": value
                for name, value in figures.items()}

    if arguments.bench == "supply_sweep":
        return supply_sweep_figures(folder)

    if arguments.bench == "p1db":
        return measure.p1db_figures(p1db_levels(folder), freq, arguments.window * measure.NS,
                                    p1db_junctions(folder))

    bits = tuple(f"d{bit}" for bit in range(measure.BITS))
    columns = load_transient(folder / "function.dat", ("src", "out") + bits)
    return measure.function_figures(
        columns["time"], columns["src"], columns["out"], [columns[name] for name in bits],
        logic_threshold(columns), arguments.codes, freq, arguments.measure_ns * measure.NS,
        edge=arguments.edge_ns * measure.NS)


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6f}"
    return text[1:] if text == "-0.000000" else text


def main(argv=None):
    try:
        arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
        figures = figures_of(arguments)
        measure.check_finite(figures)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except Exception as exc:
        print(f"error: unexpected {type(exc).__name__} while reading the bench: {exc}",
              file=sys.stderr)
        return 1

    # print only once every figure is known to be good
    print("\n".join(f"{name} = {format_figure(value)}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
