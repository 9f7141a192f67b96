import argparse
import sys
from pathlib import Path

import numpy as np

from khudel import cascade, measure, post
from khudel.measure import MeasureError

Z0 = 50.0


def code_networks(folder):
    """Every code of one states run as a two-port, all on the code 0 grid."""
    networks = []
    for code in range(measure.CODES):
        network = cascade.two_port(post.sweep_file(folder, code), f"khudel_code_{code:02d}")
        if networks:
            measure.same_grid(networks[0].f, network.f, f"code {code}")
        networks.append(network)
    measure.band_slice(networks[0].f, "code 0")
    return networks


def comments(code, network, spread, corner, revision):
    """Comment lines of one file: the run, the non-reciprocity of this run and the missing DC point."""
    centre = int(np.argmin(np.abs(network.f - 3e9)))
    offset = cascade.reverse_phase_deg(network)[centre]
    shorter_ps = offset / 360 / network.f[centre] / measure.PS
    return "\n".join([
        f"KHUDEL code {code}, states bench at {corner}, fine core from its extraction, 50 Ohm ports",
        f"Source revision {revision}, written by python3 -m khudel.touchstone (make touchstone)",
        f"Not reciprocal: the phase of S12 leads that of S21 by {spread[0]:.2f} to {spread[1]:.2f} deg "
        "over the 64 codes from 2 to 4 GHz in this run,",
        f"and by {offset:.2f} deg in this code at {network.f[centre] / 1e9:.3f} GHz, so the reverse delay is "
        f"{shorter_ps:.1f} ps shorter. The kit's nfet_01v8 is not reciprocal",
        "at zero bias, and the run sets every switch's mode with 1 mV of DC on port 1.",
        f"No DC point: the sweep starts at {network.f[0] / 1e9:.3f} GHz, and nothing below it may be "
        "extrapolated from this file."])


def write_codes(networks, out, corner, revision):
    out.mkdir(parents=True, exist_ok=True)
    for network in networks:
        if not np.all(np.isfinite(network.s)):
            raise MeasureError(f"{network.name}: S-parameters are not finite")
    band = measure.band_slice(networks[0].f, "code 0")
    offsets = np.concatenate([cascade.reverse_phase_deg(network)[band] for network in networks])
    spread = (float(offsets.min()), float(offsets.max()))

    paths = []
    for code, network in enumerate(networks):
        network.comments = comments(code, network, spread, corner, revision)
        network.frequency.unit = "ghz"
        network.write_touchstone(filename=network.name, dir=str(out), r_ref=Z0)
        paths.append(out / f"{network.name}.s2p")
    return paths, spread


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khudel.touchstone",
                                     description="One Touchstone file per code from a states run.")
    parser.add_argument("run", help="folder of the states run's sp_NN.dat files")
    parser.add_argument("out", help="folder for khudel_code_NN.s2p")
    parser.add_argument("--corner", required=True, help="corner of the run, written into each file")
    parser.add_argument("--revision", required=True, help="source revision of the run, written into each file")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(arguments.run)
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        if not arguments.revision.strip():
            raise MeasureError("the run's revision is empty")
        paths, spread = write_codes(code_networks(folder), Path(arguments.out), arguments.corner,
                                    arguments.revision)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {len(paths)} files to {arguments.out}")
    print(f"S12 leads S21 by {spread[0]:.2f} to {spread[1]:.2f} deg over the codes from 2 to 4 GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
