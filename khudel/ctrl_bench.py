import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from khudel import measure, model

# IDEAL LINE
# Six matched bits, bit k in state 1 longer by 3.125 ps x 2^k, so that the model's delay of
# code k is the base plus k steps exactly. Unequal state-0 delays keep the bits apart.
STATE0_PS = tuple(40.0 + 5.0 * bit for bit in range(measure.BITS))

SOURCES = ("tests/tb_ttd_ctrl.sv", "rtl/ttd_ctrl.sv", "rtl/ttd_model.sv")
FIGURES = ("failures", "reset_unknowns")


class BenchError(Exception):
    pass


def bit_delay_ps(bit, state):
    return STATE0_PS[bit] + state * measure.STEP_PS * 2 ** bit


def base_ps():
    return sum(bit_delay_ps(bit, 0) for bit in range(measure.BITS))


def parameter_text():
    """The model's parameter file for the ideal line, in the model bench's own format."""
    omega = 2 * math.pi * np.array(measure.MODEL_FREQ_HZ)
    zero = np.zeros(len(omega), dtype=complex)
    bits = {}
    for bit in range(measure.BITS):
        for state in (0, 1):
            s21 = np.exp(-1j * omega * bit_delay_ps(bit, state) * measure.PS)
            bits[(bit, state)] = [zero, s21, s21, zero]
    return model.parameter_text(bits)


def read_figures(log):
    """Last value of each figure in the simulation log; a missing one is an error."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", log, re.MULTILINE)
        if not found:
            raise BenchError(f"the simulation printed no '{name} = N'")
        figures[name] = int(found[-1])
    return figures


def run(out, strict):
    os.makedirs(out, exist_ok=True)
    params = os.path.join(out, "ideal_line.par")
    image = os.path.join(out, "tb_ttd_ctrl.vvp")
    with open(params, "w") as handle:
        handle.write(parameter_text())

    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "tb_ttd_ctrl",
                       f'-DLINE_PARAMETERS="{params}"', "-o", image, *SOURCES]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog stopped with code {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", image, f"+base_ps={base_ps()!r}"],
                               capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    with open(os.path.join(out, "tb_ttd_ctrl.log"), "w") as handle:
        handle.write(log)
    sys.stdout.write(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp stopped with code {simulated.returncode}")

    figures = read_figures(log)
    if strict and any(figures.values()):
        raise BenchError("the bench reports failures")
    return figures


def main():
    parser = argparse.ArgumentParser(description="ttd_ctrl around the real-number model, in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/ctrl_bench"))
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero on any failed check as well")
    args = parser.parse_args()
    try:
        run(args.out, args.strict)
    except (BenchError, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
