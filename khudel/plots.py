import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from khudel import measure, post  # noqa: E402
from khudel.measure import PS, MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_STYLE = {"tt": ("tab:blue", "o"), "slow_cold": ("tab:green", "v"), "fast_hot": ("tab:red", "^")}
SIZE_IN = (8, 5)
DPI = 100
GENERATOR = "python3 -m khudel.plots (make plots)"


def run_folder(runs, bench, corner):
    """Bench outputs of `signoff sim ... --out RUNS/BENCH_CORNER`."""
    folder = Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder (run make plots)")
    return folder


def states_sweeps(runs, corner):
    return post.load_sweeps(run_folder(runs, "states", corner), range(measure.CODES))


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI)
    return figure, axes


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=8, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # 64 anti-aliased curves make a large true-colour PNG, so the image is stored with a
    # 256-colour palette
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Description", source)
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# GROUP DELAY

def plot_group_delay(runs):
    sweeps = states_sweeps(runs, "tt")
    figure, axes = new_figure()
    colours = plt.get_cmap("viridis")
    for code in range(measure.CODES):
        sweep = sweeps[code]
        delay = measure.group_delay(sweep.freq, sweep.s21) / PS
        axes.plot(sweep.freq / 1e9, delay, color=colours(code / (measure.CODES - 1)), lw=0.8)
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, measure.CODES - 1))
    figure.colorbar(scale, ax=axes, label="code")
    axes.set_xlim(2, 4)
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("group delay, ps")
    axes.set_title("Group delay of all 64 codes at tt")
    axes.grid(alpha=0.3)
    return figure, "group_delay.png", ("make plots, states bench, extracted core, tt. Absolute delay "
                                       "is uncertain by +-2.5 ps at zero bias (switch zero-bias note).")


# DELAY ERROR

def plot_delay_error(runs):
    figure, axes = new_figure()
    codes = np.arange(measure.CODES)
    for corner in CORNERS:
        sweeps = states_sweeps(runs, corner)
        _, errors = measure.band_errors(sweeps)
        worst = [measure.worst_signed(errors[code]) for code in codes]
        rms = measure.states_figures(sweeps)["rms_error_ps"]
        colour, marker = CORNER_STYLE[corner]
        axes.plot(codes, worst, color=colour, marker=marker, ms=3.5, lw=0.8,
                  label=f"{corner}, RMS {rms:.2f} ps")
    axes.axhline(0, color="0.5", lw=0.6)
    axes.set_xlim(-1, measure.CODES)
    axes.set_xlabel("code")
    axes.set_ylabel("delay error, ps")
    axes.set_title("Delay error of each code against k x 3.125 ps, worst over 2 to 4 GHz")
    axes.legend(loc="best")
    axes.grid(alpha=0.3)
    return figure, "delay_error.png", ("make plots, states bench, extracted core, tt, slow_cold and "
                                       "fast_hot. Each point keeps its sign.")


# LOSS AND MATCH

def plot_loss(runs):
    sweeps = states_sweeps(runs, "tt")
    freq = sweeps[0].freq / 1e9
    insertion = np.array([measure.loss_db(sweeps[code].s21) for code in range(measure.CODES)])
    return_in = np.array([measure.loss_db(sweeps[code].s11) for code in range(measure.CODES)])
    return_out = np.array([measure.loss_db(sweeps[code].s22) for code in range(measure.CODES)])

    figure, (left, right) = new_figure(2)
    left.fill_between(freq, insertion.min(axis=0), insertion.max(axis=0), color="tab:blue",
                      alpha=0.25, label="all 64 codes")
    left.plot(freq, insertion[0], color="tab:blue", lw=1.2, label="code 0")
    left.plot(freq, insertion[-1], color="tab:orange", lw=1.2, label="code 63")
    left.set_ylabel("insertion loss, dB")
    left.set_title("Insertion loss")
    left.invert_yaxis()

    right.plot(freq, return_in.min(axis=0), color="tab:blue", label="input, worst code")
    right.plot(freq, return_out.min(axis=0), color="tab:orange", label="output, worst code")
    right.axhline(10, color="tab:red", ls="--", lw=1, label="limit, 10 dB")
    right.set_ylim(0, None)
    right.set_ylabel("return loss, dB")
    right.set_title("Return loss")
    for axes in (left, right):
        axes.set_xlim(2, 4)
        axes.set_xlabel("frequency, GHz")
        axes.grid(alpha=0.3)
        axes.legend(loc="best", fontsize=8)
    return figure, "loss.png", "make plots, states bench, extracted core, tt"


# COMPRESSION

def plot_p1db(runs):
    levels = post.p1db_levels(run_folder(runs, "p1db", "tt"))
    power_in, gain = measure.p1db_curve(levels)
    figures = measure.p1db_figures(levels)
    power_in = np.array(power_in)
    gain = np.array(gain)

    figure, axes = new_figure()
    axes.plot(power_in, power_in + gain, color="tab:blue", marker="o", ms=4,
              label="output power")
    axes.plot(power_in, power_in + gain[0], color="tab:blue", ls=":", lw=1,
              label="small-signal gain extended")
    axes.set_xlabel("available input power, dBm")
    axes.set_ylabel("output power, dBm")
    gain_axes = axes.twinx()
    gain_axes.plot(power_in, gain, color="tab:orange", marker="s", ms=4, label="gain")
    gain_axes.set_ylabel("gain, dB")
    if figures["p1db_compressed"]:
        axes.axvline(figures["ip1db_dbm"], color="0.3", ls="--", lw=1,
                     label=f"input P1dB {figures['ip1db_dbm']:.1f} dBm")
    axes.axvline(0, color="tab:red", ls="--", lw=1, label="limit, 0 dBm")
    axes.set_title("Compression at 3 GHz, code 63")
    lines = axes.get_legend_handles_labels()
    gain_lines = gain_axes.get_legend_handles_labels()
    axes.legend(lines[0] + gain_lines[0], lines[1] + gain_lines[1], loc="center left", fontsize=8)
    axes.grid(alpha=0.3)
    return figure, "p1db.png", "make plots, p1db bench, extracted core, tt"


PLOTS = (plot_group_delay, plot_delay_error, plot_loss, plot_p1db)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khudel.plots",
                                     description="The datasheet's plots from states and p1db runs.")
    parser.add_argument("runs", help="folder holding states_CORNER and p1db_tt runs")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    # draw every plot before writing any, so a bad run leaves the committed set whole
    drawn = []
    try:
        for plot in PLOTS:
            drawn.append(plot(arguments.runs))
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        for figure, _, _ in drawn:
            plt.close(figure)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for figure, name, source in drawn:
        save(figure, out / name, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
