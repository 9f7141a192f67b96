import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from khudel import cascade, measure
from khudel.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_RTL = ROOT / "rtl" / "ttd_model.sv"
CODES_BENCH = BENCHES / "model_codes.sv"

# Every circuit of the line but the fine core, which the sign-off netlist supplies
CIRCUITS = tuple(ROOT / "circuits" / f"{name}.spice" for name in
                 ("ttd_spdt", "ttd_coil", "ttd_driver", "ttd_decap", "ttd_fine_bit", "ttd_bit_coarse",
                  "ttd_line"))

PARAMETER_FILE = "ttd_model.par"

SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|"
                         r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                         r"^Too (few|many) parameters for subcircuit|Could not find include file")


# DECKS

def deck_text(template, includes):
    """The bench's deck with the given files included after its title line.

    The deck runs from the run folder, so its own relative includes are made absolute.
    """
    lines = Path(template).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{template}: empty deck")
    body = []
    for line in lines[1:]:
        match = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$', line)
        if match and not os.path.isabs(match[1]):
            line = f'.include "{(Path(template).parent / match[1]).resolve()}"'
        body.append(line)
    head = [f'.include "{Path(path).resolve()}"' for path in includes]
    return "\n".join([lines[0], *head, *body]) + "\n"


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        cause = errors[0] if errors else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice {deck.name}: {cause} (see {log})")


# PARAMETER FILE

def read_bit(folder, bit, state):
    network = cascade.bit_network(folder, bit, state)
    measure.check_model_grid(network.f, f"bit {bit} state {state}")
    return [network.s[:, 0, 0], network.s[:, 1, 0], network.s[:, 0, 1], network.s[:, 1, 1]]


def parameter_text(bits, comments=()):
    """The model's parameter file from {(bit, state): [S11, S21, S12, S22]}, three points each.

    Each of the comments becomes a '#' line ahead of the header.
    """
    lines = [f"# {comment}" for comment in comments]
    lines += ["khudel_model 1",
             "frequencies_hz " + " ".join(f"{freq:.6f}" for freq in measure.MODEL_FREQ_HZ)]
    for bit in range(measure.BITS):
        for state in (0, 1):
            s = bits[(bit, state)]
            for index in range(len(measure.MODEL_FREQ_HZ)):
                values = []
                for column in s:
                    values += [column[index].real, column[index].imag]
                lines.append(f"{bit} {state} {index} " + " ".join(f"{value:.12e}" for value in values))
    return "\n".join(lines) + "\n"


# CRUDE MODELS
# Two models that the 1 ps limit cannot tell from the cascade, printed beside it

def cascade_sweeps(bits, order):
    """{code: three-point Sweep} of the bit runs cascaded as transfer matrices in the given order."""
    freq = np.array(measure.MODEL_FREQ_HZ)
    sweeps = {}
    for code in range(measure.CODES):
        total = None
        for bit in order:
            s11, s21, s12, s22 = (np.asarray(column) for column in bits[(bit, (code >> bit) & 1)])
            matrix = np.array([[-(s11 * s22 - s21 * s12), s11], [-s22, np.ones_like(s11)]]) / s21
            total = matrix if total is None else np.einsum("ijn,jkn->ikn", total, matrix)
        s21 = 1 / total[1, 1]
        sweeps[code] = measure.Sweep(freq, total[0, 1] * s21, s21, -total[1, 0] * s21)
    return sweeps


def crude_figures(bits, line):
    """Worst delay error against the line of a sum of per-bit steps and of the bits in index order."""
    line_delay = {code: measure.centre_delay(line[code], f"line code {code}") for code in range(measure.CODES)}
    freq = np.array(measure.MODEL_FREQ_HZ)
    state_delay = {key: measure.centre_delay(measure.Sweep(freq, s[0], s[1], s[3]), f"bit {key[0]} state {key[1]}")
                   for key, s in bits.items()}
    base = measure.centre_delay(cascade_sweeps(bits, cascade.LINE_ORDER)[0], "cascade code 0")
    summed = {code: base + sum(state_delay[(bit, 1)] - state_delay[(bit, 0)]
                               for bit in range(measure.BITS) if code >> bit & 1)
              for code in range(measure.CODES)}
    reordered = cascade_sweeps(bits, tuple(range(measure.BITS)))
    return {
        "sum_of_steps_error_ps": max(abs(summed[code] - line_delay[code]) for code in range(measure.CODES)),
        "index_order_error_ps": max(abs(measure.centre_delay(reordered[code], f"code {code}") - line_delay[code])
                                    for code in range(measure.CODES)),
    }


# MODEL IN ICARUS

def read_model_table(text):
    """{code: (delay_ps, gain_db)} from the lines 'model CODE DELAY GAIN' of model_codes."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "model":
            continue
        try:
            if len(words) != 4:
                raise ValueError
            code = int(words[1])
            delay, gain = float(words[2]), float(words[3])
        except ValueError:
            raise MeasureError(f"model output line is garbled: {line.strip()}") from None
        if not 0 <= code < measure.CODES:
            raise MeasureError(f"model output names code {code}")
        if code in table:
            raise MeasureError(f"model output holds code {code} twice")
        if not (math.isfinite(delay) and math.isfinite(gain)):
            raise MeasureError(f"model output for code {code} is not a number")
        table[code] = (delay, gain)
    if len(table) != measure.CODES:
        raise MeasureError(f"model output holds {len(table)} codes, not {measure.CODES}")
    return table


def run_model(folder):
    image = folder / "model_codes.vvp"
    log = folder / "model_codes.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_codes", "-o", str(image),
                               str(CODES_BENCH), str(MODEL_RTL)], capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on the model (see {log})")
    done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed on the model with exit status {done.returncode} (see {log})")
    return read_model_table(done.stdout)


# WHOLE LINE

def read_line(folder):
    sweeps = {}
    for code in range(measure.CODES):
        sweeps[code] = measure.read_sweep(folder / f"line_{code:02d}.dat")
    return sweeps


def run_comments():
    """The corner and the run that made a parameter file, from the sign-off environment."""
    corner = environment("SIGNOFF_CORNER")
    conditions = ", ".join(f"{part} {os.environ[f'SIGNOFF_{part.upper()}']}"
                           for part in ("process", "vdd", "temp", "res", "cap")
                           if os.environ.get(f"SIGNOFF_{part.upper()}"))
    return [f"corner {corner}" + (f" ({conditions})" if conditions else ""),
            "made by the model bench (python3 -m khudel.model) from block runs of the six bits, "
            "with the fine core as the sign-off netlist holds it"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khudel.model",
                                     description="The real-number model against the whole line, every code at 3 GHz.")
    parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        # outputs of an earlier run in the same folder must never stand in for this one's
        for pattern in ("bit*_*.dat", "line_*.dat", PARAMETER_FILE, "model_*.log", "model_codes.vvp"):
            for path in folder.glob(pattern):
                path.unlink()
        includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), *CIRCUITS]
        for path in includes:
            if not Path(path).is_file():
                raise MeasureError(f"{path}: file is missing")

        run_ngspice(folder, "model_bits", deck_text(BENCHES / "model_bits.sp", includes))
        bits = {(bit, state): read_bit(folder, bit, state)
                for bit in range(measure.BITS) for state in (0, 1)}
        (folder / PARAMETER_FILE).write_text(parameter_text(bits, run_comments()))
        model = run_model(folder)

        run_ngspice(folder, "model_line", deck_text(BENCHES / "model_line.sp", includes))
        line = read_line(folder)
        figures = measure.model_figures(model, line)
        figures.update(crude_figures(bits, line))
        measure.check_finite(figures)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
