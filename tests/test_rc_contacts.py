import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rc_contacts  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def group(gate="xb0_xsw_in_ga", fingers=5, end_ohms=93.0):
    """One group of fingers as Magic's rc netlist holds it: shared strips hang on about 6 Ohm, the
    two end strips on one resistor each."""
    lines = []
    strips = [f"S{strip}" for strip in range(fingers + 1)]
    for finger in range(fingers):
        drain, source = f"A__t{finger}d", f"COM__t{finger}s"
        lines.append(f"X{finger} {drain} {gate}__g{finger} {source} xb0_body_in__b{finger} {NFET} "
                     f"ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15")
        for node in (drain, source):
            end = (finger == 0 and node == source) or (finger == fingers - 1 and node == drain)
            lines.append(f"R{node} {node} {node.split('__')[0]}__bus {end_ohms if end else 6.3}")
    return lines


class CorrectTest(unittest.TestCase):
    def test_end_strips_take_the_drawn_count(self):
        out, fingers, magic = rc_contacts.correct(group())
        self.assertEqual(fingers, 5)
        self.assertEqual(len(magic), 2)
        for ohms in magic:
            self.assertAlmostEqual(ohms, 93.0)
        self.assertIn("RCOM__t0s COM__t0s COM__bus 18.8097", out)
        self.assertIn("RA__t4d A__t4d A__bus 18.8097", out)
        self.assertIn("RA__t1d A__t1d A__bus 6.3", out)
        self.assertTrue(all(line.endswith("nrd=0 nrs=0") for line in out if NFET in line))

    def test_drawn_count(self):
        # 3.48 Ohm of diffusion, 14 licons at 185 Ohm, 13 mcons at 9.3 Ohm and 1.4 Ohm of met1
        self.assertAlmostEqual(rc_contacts.END_OHMS, 3.48 + 13.214 + 0.715 + 1.4, places=2)

    def test_two_resistors_share_the_scale(self):
        lines = group()
        index = lines.index("RCOM__t0s COM__t0s COM__bus 93.0")
        lines[index:index + 1] = ["RCOM__t0s COM__t0s COM__bus 186", "Rfar COM__t0s COM__far 186"]
        out, _, magic = rc_contacts.correct(lines)
        self.assertAlmostEqual(magic[0], 93.0)
        scaled = [float(line.split()[3]) for line in out if line.startswith(("RCOM__t0s", "Rfar"))]
        self.assertEqual(len(scaled), 2)
        self.assertAlmostEqual(1 / sum(1 / value for value in scaled), rc_contacts.END_OHMS, places=3)

    def test_end_strips_joined_closely_fail(self):
        lines = group() + ["Rlink COM__t0s A__t4d 5000"]
        with self.assertRaisesRegex(ValueError, "two end strips joined"):
            rc_contacts.correct(lines)

    def test_missing_end_strip_fails(self):
        lines = group(end_ohms=6.3)
        with self.assertRaisesRegex(ValueError, "0 end strips found on 5 fingers, 2 expected"):
            rc_contacts.correct(lines)

    def test_odd_terminal_fails(self):
        with self.assertRaisesRegex(ValueError, "neither a shared strip"):
            rc_contacts.correct(group(end_ohms=30.0))

    def test_c_only_netlist_fails(self):
        lines = [line for line in group() if not line.startswith("R")]
        with self.assertRaisesRegex(ValueError, "without resistance"):
            rc_contacts.correct(lines)

    def test_joined_device_fails(self):
        lines = group()
        lines[0] += " nf=2"
        with self.assertRaisesRegex(ValueError, "finger as Magic writes it"):
            rc_contacts.correct(lines)


class MainTest(unittest.TestCase):
    def test_netlist_without_core_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "other.spice"
            source.write_text(".subckt other A B\n.ends\n")
            with self.assertRaises(SystemExit):
                rc_contacts.main(str(source), str(Path(folder) / "out.spice"))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                rc_contacts.main(str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice"))


if __name__ == "__main__":
    unittest.main()
