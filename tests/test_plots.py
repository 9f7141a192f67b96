import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from khudel import plots  # noqa: E402
from test_measure import compressor_levels, ideal_line, write_sweeps, write_transient  # noqa: E402


def write_runs(root):
    for corner, error in (("tt", 0.0), ("slow_cold", 1.0), ("fast_hot", -1.0)):
        folder = Path(root) / f"states_{corner}" / "spec" / "states" / corner
        folder.mkdir(parents=True)
        errors = {code: (error * code / 63, error * code / 63) for code in range(64)}
        write_sweeps(folder, ideal_line(errors=errors))
    folder = Path(root) / "p1db_tt" / "spec" / "p1db" / "tt"
    folder.mkdir(parents=True)
    levels = compressor_levels(np.arange(-10.0, 16.0, 2.0), lambda v: v - 0.4 * v ** 3)
    for index, (_, time, source, output) in enumerate(levels):
        write_transient(folder / f"p1db_{index:02d}.dat", time, src=source, out=output)


def run(runs, out):
    err = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
        status = plots.main([str(runs), str(out)])
    return status, err.getvalue()


class PlotsTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.runs = Path(cls.folder.name) / "runs"
        write_runs(cls.runs)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_every_plot_is_small_and_names_its_generator(self):
        out = Path(self.folder.name) / "png"
        out.mkdir()
        status, error = run(self.runs, out)
        self.assertEqual(status, 0, error)
        for name in ("group_delay", "delay_error", "loss", "p1db"):
            path = out / f"{name}.png"
            self.assertLess(path.stat().st_size, 80 * 1024)
            with Image.open(path) as image:
                self.assertEqual(image.size, (800, 500))
                self.assertEqual(image.info["Software"], plots.GENERATOR)
                self.assertIn("make plots", image.info["Description"])
                self.assertIn("extracted core", image.info["Description"])

    def test_missing_corner_fails(self):
        runs = Path(self.folder.name) / "partial"
        shutil.copytree(self.runs, runs)
        shutil.rmtree(runs / "states_fast_hot")
        status, error = run(runs, Path(self.folder.name) / "partial_png")
        self.assertEqual(status, 1)
        self.assertIn("states_fast_hot", error)

    def test_garbled_sweep_fails(self):
        runs = Path(self.folder.name) / "garbled"
        shutil.copytree(self.runs, runs)
        path = runs / "states_tt" / "spec" / "states" / "tt" / "sp_17.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:30] + [lines[30][:40]] + lines[31:]) + "\n")
        status, error = run(runs, Path(self.folder.name) / "garbled_png")
        self.assertEqual(status, 1)
        self.assertIn("sp_17.dat", error)


if __name__ == "__main__":
    unittest.main()
