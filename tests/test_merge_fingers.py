import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
FEED = "sky130_fd_pr__res_high_po_0p35"
KINDS = ("sa", "sb", "ha", "hb")
WIRING = 0.4e-15  # Magic's fringe of the tap metal onto the walls, on top of its area count


def magic_well(kind, factor=1.0):
    return 0.120e-15 * merge_fingers.PWELL[kind[0]][0] * factor + WIRING


def finger(name, drain, source, ad, as_, body="xb0_body_in_sa"):
    return f"{name} {drain} g {source} {body} {NFET} l=0.15 w=5 ad={ad} as={as_} pd=11 ps=12"


def spdt_wells(wells=8, segments=8, factor=1.0, skip_capacitor=None, swap=False):
    """Magic's lines for the wells of `wells` SPDTs: one finger on each of the four p-wells, a feed chain
    from VDD to each deep n-well, each p-well to deep n-well capacitor and the deep n-well to VSS."""
    lines = [".subckt ttd_fine_core IN OUT VDD VSS"]
    for index in range(wells):
        bit, side = divmod(index, 2)
        well = f"well_{index}_dw"
        for kind in KINDS:
            body = f"xb{bit}_body_{('in', 'out')[side]}_{kind}"
            if swap and index == 1 and kind == "ha":
                body = "xb0_body_in_ha"
            lines.append(finger(f"X{index}{kind}", "IN", "OUT", 1.45, 1.45, body))
            if (index, kind) != skip_capacitor:
                lines.append(f"Cw{index}{kind} {well} {body} {magic_well(kind, factor):.6g}")
        nodes = ["VDD"] + [f"net_{index}_{segment}" for segment in range(1, segments)] + [well]
        for segment in range(segments):
            lines.append(f"X{index}r{segment} {nodes[segment]} {nodes[segment + 1]} VSS {FEED} l=5.3")
        lines.append(f"Cw{index}b VSS {well} 8.4e-14")
    lines.append(".ends")
    return lines


def merged(lines):
    bodies = merge_fingers.bulks(lines) - {"VSS"}
    joined, _, _ = merge_fingers.join(lines)
    return merge_fingers.with_well_junctions("\n".join(joined).splitlines(), bodies)


class JoinTest(unittest.TestCase):
    def test_forty_fingers_become_eight_devices(self):
        lines = [finger(f"X{index}", "A", "COM", 1.45, 1.74) for index in range(40)]
        out, devices, fingers = merge_fingers.join(lines)
        self.assertEqual((devices, fingers), (8, 40))
        joined = out[0].splitlines()
        self.assertEqual(len(joined), 8)
        for line in joined:
            params = merge_fingers.parameters(line.split(maxsplit=6)[6])
            self.assertEqual(params["nf"], "5")
            self.assertAlmostEqual(float(params["w"]), 25)
            self.assertAlmostEqual(float(params["ad"]), 7.25)
            self.assertAlmostEqual(float(params["as"]), 8.7)

    def test_flipped_finger_keeps_its_drain_side(self):
        lines = [finger("X0", "A", "COM", 0.725, 1.45), finger("X1", "COM", "A", 2.175, 0.725),
                 finger("X2", "COM", "A", 0.725, 1.45)]
        out, devices, _ = merge_fingers.join(lines)
        self.assertEqual(devices, 1)
        params = merge_fingers.parameters(out[0].split(maxsplit=6)[6])
        self.assertAlmostEqual(float(params["ad"]), 0.725 + 0.725 + 1.45)
        self.assertAlmostEqual(float(params["as"]), 1.45 + 2.175 + 0.725)
        self.assertEqual(params["nf"], "3")

    def test_device_with_nf_fails(self):
        with self.assertRaisesRegex(ValueError, "unexpected device line"):
            merge_fingers.join([finger("X0", "A", "COM", 1, 1) + " nf=2"])


class ContactTest(unittest.TestCase):
    def test_group_of_ten(self):
        # 5 arm strips and 6 COM strips of 14 licons, 10 fingers of 5 um
        nrd, nrs = merge_fingers.contacts({"w": 50, "ad": 7.25, "as": 8.7}, 10)
        self.assertAlmostEqual(nrd * 461.32, 185 / 70 + 3.48 / 10, places=3)
        self.assertAlmostEqual(nrs * 461.32, 185 / 84 + 3.48 / 10, places=3)

    def test_sides_follow_their_areas(self):
        nrd, nrs = merge_fingers.contacts({"w": 40, "ad": 7.25, "as": 5.8}, 8)
        swapped = merge_fingers.contacts({"w": 40, "ad": 5.8, "as": 7.25}, 8)
        self.assertLess(nrd, nrs)
        self.assertEqual((nrd, nrs), tuple(reversed(swapped)))

    def test_joined_device_carries_them(self):
        # a group of five: 3 strips a side, as the schematic's series instances
        lines = [finger(f"X{index}", "A", "COM", 0.87, 0.87) for index in range(5)]
        out, _, _ = merge_fingers.join(lines)
        params = merge_fingers.parameters(out[0].split(maxsplit=6)[6])
        self.assertAlmostEqual(float(params["nrd"]), 0.01106, places=5)
        self.assertAlmostEqual(float(params["nrs"]), 0.01106, places=5)

    def test_part_strip_fails(self):
        with self.assertRaisesRegex(ValueError, "not whole"):
            merge_fingers.contacts({"w": 50, "ad": 7.0, "as": 8.7}, 10)


class MimOverlapTest(unittest.TestCase):
    def test_overlap_taken_off_its_own_pair(self):
        lines = ["X1 B0_DS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                 "C1 VSS B0_DS 1e-14", "C2 B0_DE VSS 1e-14"]
        out, removed = merge_fingers.without_mim_overlap(lines)
        self.assertAlmostEqual(removed, 8.403e-15)
        self.assertEqual(out[1], "C1 VSS B0_DS 1.597e-15")
        self.assertEqual(out[2], lines[2])

    def test_missing_wiring_fails(self):
        with self.assertRaisesRegex(ValueError, "no wiring capacitor"):
            merge_fingers.without_mim_overlap(["X1 B0_DS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10"])

    def test_less_wiring_than_overlap_fails(self):
        with self.assertRaisesRegex(ValueError, "less wiring"):
            merge_fingers.without_mim_overlap(["X1 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
                                               "C1 A VSS 1e-15"])


class WellTest(unittest.TestCase):
    def test_junction_and_well_resistance(self):
        out = merged(spdt_wells())
        junctions = [line.split() for line in out if line.startswith("Cw") and line.split()[0][-1] in "ab"
                     and line.split()[0][-2] in "sh"]
        self.assertEqual(len(junctions), 32)

        # the kit's pw2dn at 1.8 V for each well's area and perimeter, with Magic's wiring kept
        series = 0.2375e-15 * 137.46 + 0.2653e-15 * 59.0 + WIRING
        shunt = 0.2375e-15 * 29.232 + 0.2653e-15 * 21.68 + WIRING
        self.assertAlmostEqual(series, 48.71e-15, delta=0.02e-15)
        self.assertAlmostEqual(shunt, 13.09e-15, delta=0.02e-15)
        for fields in junctions:
            expected = series if fields[0][-2] == "s" else shunt
            self.assertAlmostEqual(float(fields[3]), expected, delta=0.01e-15)
        self.assertIn(f"Cw3sb xb1_body_out_sb b1_well_out {series:.6g}", out)
        self.assertIn(f"Cw3ha xb1_body_out_ha b1_well_out {shunt:.6g}", out)

        # the deep n-well keeps its capacitance to VSS, and only the segment that reaches it moves
        self.assertIn("Cw3b VSS b1_well_out 8.4e-14", out)
        self.assertIn("Rwell_b1_well_out b1_well_out b1_well_out_taps 800", out)
        self.assertIn(f"X3r7 net_3_7 b1_well_out_taps VSS {FEED} l=5.3", out)
        self.assertIn(f"X3r6 net_3_6 net_3_7 VSS {FEED} l=5.3", out)
        self.assertFalse(any("_dw" in line for line in out))

    def test_missing_junction_fails(self):
        with self.assertRaisesRegex(ValueError, "31 p-well junctions"):
            merged(spdt_wells(skip_capacitor=(5, "hb")))

    def test_missing_feed_fails(self):
        lines = [line for line in spdt_wells() if not line.startswith("X2r")]
        with self.assertRaisesRegex(ValueError, "7 well feeds"):
            merged(lines)

    def test_short_chain_fails(self):
        with self.assertRaisesRegex(ValueError, "chain of 7 segments"):
            merged(spdt_wells(segments=7))

    def test_well_of_another_size_fails(self):
        for factor in (0.5, 1.1):
            with self.assertRaisesRegex(ValueError, "changed size"):
                merged(spdt_wells(factor=factor))

    def test_wells_of_two_spdts_on_one_deep_nwell_fail(self):
        with self.assertRaisesRegex(ValueError, "not the four of one SPDT|two capacitors"):
            merged(spdt_wells(swap=True))

    def test_long_resistor_fails(self):
        lines = spdt_wells()
        lines.insert(1, f"X99 A B VSS {FEED} l=49.2")
        with self.assertRaisesRegex(ValueError, "longer than 40"):
            merged(lines)


class MainTest(unittest.TestCase):
    def test_netlist_without_core_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "other.spice"
            source.write_text(".subckt other A B\n.ends\n")
            with self.assertRaises(SystemExit):
                merge_fingers.main(str(source), str(Path(folder) / "out.spice"))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                merge_fingers.main(str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice"))


if __name__ == "__main__":
    unittest.main()
