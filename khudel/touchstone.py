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


def write_codes(networks, out, corner):
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for code, network in enumerate(networks):
        if not np.all(np.isfinite(network.s)):
            raise MeasureError(f"{network.name}: S-parameters are not finite")
        network.frequency.unit = "ghz"
        network.comments = (f"KHUDEL code {code}, states bench at {corner}, fine core from its "
                            "extraction, 50 Ohm ports\n"
                            "Written by python3 -m khudel.touchstone (make touchstone)")
        network.write_touchstone(filename=network.name, dir=str(out), r_ref=Z0)
        paths.append(out / f"{network.name}.s2p")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khudel.touchstone",
                                     description="One Touchstone file per code from a states run.")
    parser.add_argument("run", help="folder of the states run's sp_NN.dat files")
    parser.add_argument("out", help="folder for khudel_code_NN.s2p")
    parser.add_argument("--corner", required=True, help="corner of the run, written into each file")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(arguments.run)
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        paths = write_codes(code_networks(folder), Path(arguments.out), arguments.corner)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {len(paths)} files to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
