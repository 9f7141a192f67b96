import json
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khudel import cells_spice  # noqa: E402
from khudel.cells_spice import NetlistError  # noqa: E402

# Pin orders as the kit lists them, unlike the Liberty order (CLK D RESET_B Q)
LIBRARY_TEXT = """\
* two cells
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b c d e
.ends
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB
+ VPB VPWR X
.ends
"""

# Yosys JSON of one flop fed by one mux, bits 2 to 7 and one inner net (bit 8)
NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "CLK": {"direction": "input", "bits": [2]},
                "IN": {"direction": "input", "bits": [3, 4]},
                "SEL": {"direction": "input", "bits": [5]},
                "RST_N": {"direction": "input", "bits": [6]},
                "Q": {"direction": "output", "bits": [7]},
            },
            "cells": {
                "mux": {"type": "sky130_fd_sc_hd__mux2_1",
                        "connections": {"X": [8], "S": [5], "A1": [4], "A0": [3]}},
                "flop": {"type": "sky130_fd_sc_hd__dfrtp_1",
                         "connections": {"Q": [7], "RESET_B": [6], "D": [8], "CLK": [2]}},
            },
        }
    }
}
ORDER = ["CLK", "IN0", "IN1", "SEL", "RST_N", "Q"]


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


class SubcktPins(unittest.TestCase):
    def test_continuation_lines_join(self):
        pins = cells_spice.subckt_pins(LIBRARY_TEXT)
        self.assertEqual(pins["sky130_fd_sc_hd__mux2_1"],
                         ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"])
        self.assertEqual(pins["sky130_fd_sc_hd__dfrtp_1"][:3], ["CLK", "D", "RESET_B"])


class Render(unittest.TestCase):
    def setUp(self):
        self.library = cells_spice.subckt_pins(LIBRARY_TEXT)

    def render(self, netlist=NETLIST, order=ORDER):
        return cells_spice.render(netlist, self.library, "top", order, "test")

    def test_instances_follow_subckt_order(self):
        lines = dict((fields[-1], fields[1:-1]) for fields in instance_lines(self.render()))
        self.assertEqual(lines["sky130_fd_sc_hd__dfrtp_1"],
                         ["CLK", "n8", "RST_N", "VGND", "VGND", "VPWR", "VPWR", "Q"])
        self.assertEqual(lines["sky130_fd_sc_hd__mux2_1"],
                         ["IN0", "IN1", "SEL", "VGND", "VGND", "VPWR", "VPWR", "n8"])

    def test_header_follows_given_order(self):
        text = self.render(order=list(reversed(ORDER)))
        self.assertIn(".subckt top Q RST_N SEL IN1 IN0 CLK VPWR VGND", text)
        self.assertTrue(text.rstrip().endswith(".ends top"))

    def test_wrong_pin_list_fails(self):
        with self.assertRaises(NetlistError):
            self.render(order=ORDER[:-1])

    def test_unknown_cell_fails(self):
        netlist = json.loads(json.dumps(NETLIST))
        netlist["modules"]["top"]["cells"]["mux"]["type"] = "sky130_fd_sc_hd__mux2_4"
        with self.assertRaises(NetlistError):
            self.render(netlist)

    def test_open_or_extra_pin_fails(self):
        for change in ("open", "extra", "constant"):
            netlist = json.loads(json.dumps(NETLIST))
            connections = netlist["modules"]["top"]["cells"]["flop"]["connections"]
            if change == "open":
                del connections["D"]
            elif change == "extra":
                connections["SET_B"] = [6]
            else:
                connections["D"] = ["1"]
            with self.subTest(change=change), self.assertRaises(NetlistError):
                self.render(netlist)

    def test_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "top.json")
            library = os.path.join(folder, "cells.spice")
            output = os.path.join(folder, "top.spice")
            with open(netlist, "w") as handle:
                handle.write('{"modules": {"top": ')
            with open(library, "w") as handle:
                handle.write(LIBRARY_TEXT)
            arguments = [netlist, library, output, "--top", "top", "--pins", " ".join(ORDER)]
            self.assertEqual(cells_spice.main(arguments), 1)
            self.assertFalse(os.path.exists(output))
            with open(netlist, "w") as handle:
                json.dump(NETLIST, handle)
            self.assertEqual(cells_spice.main(arguments), 0)
            self.assertTrue(os.path.exists(output))


if __name__ == "__main__":
    unittest.main()
