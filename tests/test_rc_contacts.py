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


# A ground of two pins as Magic holds it: the port at (0, 0), a strap node n1 under the second pin at
# (10, 0), a strap node n2 between them and two terminals t1 and t2. Magic's lambda is 0.005 um.
MAGIC_SPICE = """* flat
R0 label9x label9x.n2 1
R1 label9x.n2 label9x.n1 1
R2 label9x.n2 label9x.t1 0.5
R3 label9x.n1 label9x.t2 0.5
R4 label3x label3x.t0 2
"""
MAGIC_RES = """scale 1000 1 500000
rnode "label9x" 0 0 0 0 0
rnode "label9x.n1" 0 0 2000 0 0
rnode "label9x.n2" 0 0 1000 0 0
rnode "label9x.t1" 0 0 1000 200 0
rnode "label9x.t2" 0 0 2000 200 0
rnode "label3x.t0" 0 0 1000 1000 0
"""
# signoff's reduction onto the port and the two terminals, by star-mesh: n1 in series gives 1.5 Ohm
# from n2 to t2, and n2's star of 1, 2 and 2/3 S becomes 11/6, 5.5 and 2.75 Ohm
NETLIST = [".subckt ttd_fine_core A B VSS",
           "X1 A VSS__label9xt1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
           "X2 B VSS__label9xt2 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
           "RA VSS VSS__label9xt1 1.833333",
           "RB VSS VSS__label9xt2 5.5",
           "RC VSS__label9xt1 VSS__label9xt2 2.75",
           ".ends"]
PINS = [(0.0, 0.0), (10.0, 0.0)]


def magic_folder(folder, spice=MAGIC_SPICE, res=MAGIC_RES):
    (Path(folder) / "flat.spice").write_text(spice)
    (Path(folder) / "flat.res.ext").write_text(res)
    return folder


def resistors(lines):
    return {frozenset(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("R")}


class JoinTest(unittest.TestCase):
    def test_second_pin_joined(self):
        # with n1 in the port, n2 hangs on two 1 Ohm paths to it: t1 sees 0.5 + 0.5 Ohm, t2 0.5 Ohm
        with tempfile.TemporaryDirectory() as folder:
            out, joined, error = rc_contacts.join_pins(NETLIST, magic_folder(folder), PINS)
        self.assertEqual(joined, 1)
        self.assertLess(error, 1e-6)
        found = resistors(out)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[frozenset(("VSS", "VSS__label9xt1"))], 1.0, places=5)
        self.assertAlmostEqual(found[frozenset(("VSS", "VSS__label9xt2"))], 0.5, places=5)
        self.assertIn("X1 A VSS__label9xt1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1", out)

    def test_one_pin_keeps_signoffs_reduction(self):
        with tempfile.TemporaryDirectory() as folder:
            out, joined, _ = rc_contacts.join_pins(NETLIST, magic_folder(folder), PINS[:1])
        self.assertEqual(joined, 0)
        found = resistors(out)
        for pair, ohms in resistors(NETLIST).items():
            self.assertAlmostEqual(found[pair], ohms, places=4)

    def test_kept_pin_node_becomes_the_port(self):
        # signoff keeps n1 too, for a device on it: n2's star of 1, 1 and 2 S gives 4, 2 and 2 Ohm
        lines = NETLIST[:3] + ["X3 C VSS__label9xn1 sky130_fd_pr__cap_mim_m3_1 l=1 w=1",
                               "RA VSS VSS__label9xt1 2", "RB VSS VSS__label9xn1 4",
                               "RC VSS__label9xt1 VSS__label9xn1 2", "RD VSS__label9xn1 VSS__label9xt2 0.5", ".ends"]
        with tempfile.TemporaryDirectory() as folder:
            out, _, _ = rc_contacts.join_pins(lines, magic_folder(folder), PINS)
        self.assertIn("X3 C VSS sky130_fd_pr__cap_mim_m3_1 l=1 w=1", out)
        found = resistors(out)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[frozenset(("VSS", "VSS__label9xt1"))], 1.0, places=5)
        self.assertAlmostEqual(found[frozenset(("VSS", "VSS__label9xt2"))], 0.5, places=5)

    def test_pin_off_the_network_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "no node of VSS .* at the pin at \\(7, 0\\)"):
                rc_contacts.join_pins(NETLIST, magic_folder(folder), [(0.0, 0.0), (7.0, 0.0)])

    def test_port_at_no_pin_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "port .* is at none of the 1 pins"):
                rc_contacts.join_pins(NETLIST, magic_folder(folder), [(10.0, 0.0)])

    def test_other_network_fails(self):
        spice = MAGIC_SPICE.replace("R3 label9x.n1 label9x.t2 0.5", "R3 label9x.n1 label9x.t2 1.0")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "differs from signoff's"):
                rc_contacts.join_pins(NETLIST, magic_folder(folder, spice), PINS)

    def test_node_missing_from_magic_fails(self):
        lines = NETLIST[:-1] + ["X3 C VSS__label9xt7 sky130_fd_pr__cap_mim_m3_1 l=1 w=1", ".ends"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "VSS__label9xt7 .* not a node of Magic's network"):
                rc_contacts.join_pins(lines, magic_folder(folder), PINS)

    def test_missing_places_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "flat.spice").write_text(MAGIC_SPICE)
            with self.assertRaises(FileNotFoundError):
                rc_contacts.join_pins(NETLIST, folder, PINS)

    def test_garbled_places_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "no resistor network of label9x"):
                rc_contacts.join_pins(NETLIST, magic_folder(folder, res="scale 1000 1 500000\nrnode garbled\n"),
                                      PINS)


class PinsTest(unittest.TestCase):
    def test_places_of_one_name(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "core.pins"
            path.write_text("# pins\nVSS met5 -5.000 -0.600\nVDD met2 0.000 10.600\nVSS met5 66.000 -0.600\n")
            self.assertEqual(rc_contacts.pins_of(path, "VSS"), [(-5.0, -0.6), (66.0, -0.6)])

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "core.pins"
            path.write_text("VSS met5 -5.000\n")
            with self.assertRaisesRegex(ValueError, "not a pin line"):
                rc_contacts.pins_of(path, "VSS")

    def test_no_pin_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "core.pins"
            path.write_text("VDD met2 0.000 10.600\n")
            with self.assertRaisesRegex(ValueError, "no VSS pin"):
                rc_contacts.pins_of(path, "VSS")


class MainTest(unittest.TestCase):
    def test_netlist_without_core_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "other.spice"
            source.write_text(".subckt other A B\n.ends\n")
            with self.assertRaises(SystemExit):
                rc_contacts.main(str(source), folder, str(Path(folder) / "core.pins"),
                                 str(Path(folder) / "out.spice"))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                rc_contacts.main(str(Path(folder) / "none.spice"), folder, str(Path(folder) / "core.pins"),
                                 str(Path(folder) / "out.spice"))


if __name__ == "__main__":
    unittest.main()
