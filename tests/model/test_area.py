# Area estimate tests

import os
import tempfile
import unittest

from model import area

NETLIST = """* area test
.subckt leaf a b vss wn=1u
XM1 a b vss vss sg13_lv_nmos w={wn} l=1u ng=1
XC1 a vss cap_cmim w=10u l=10u
XR1 a b vss rppd w=1u l=10u  $ comment
XW1 a vss cparasitic c=1f
.ends leaf
.subckt top a b vss
Xone a b vss leaf wn=2u
Xtwo a b vss leaf
XQ1 a b vss vss npn13G2 Nx=2
.ends top
"""


class Area(unittest.TestCase):

    def write(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "cells.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_netlist(self):
        # leaf: W L 10 for MOS, 100 um^2 x 1.3, 10 um^2 x 1.5, so
        # 20 + 130 + 15 (wn = 2u) and 10 + 130 + 15; npn 20 + 6
        print("area: a known netlist gives 346 um^2 plus the coil")
        result = area.estimate(self.write(NETLIST))
        self.assertEqual(result["tops"], ["top"])
        self.assertAlmostEqual(result["devices_m2"] * 1e12, 346.0, delta=0.01)
        self.assertAlmostEqual(result["total_m2"], result["devices_m2"] + area.COIL_M2, places=18)

    def test_standard_cells_from_the_lef(self):
        # The definition of a kit cell in the netlist is ignored: an inverter
        # counts its LEF footprint, 1.44 um x 3.78 um, and an unused cell none
        print("area: kit standard cells take their LEF footprint")
        netlist = NETLIST + """.subckt sg13g2_inv_1 A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=100u l=100u
.ends
.subckt sg13g2_buf_8 A X VDD VSS
XM1 X A VSS VSS sg13_lv_nmos w=100u l=100u
.ends
.subckt user a y vdd vss
Xcell a y vdd vss sg13g2_inv_1
.ends user
"""
        result = area.estimate(self.write(netlist))
        self.assertEqual(sorted(result["tops"]), ["top", "user"])
        self.assertAlmostEqual(result["blocks_m2"]["user"] * 1e12, 1.44 * 3.78, delta=0.01)

    def test_unknown_device_fails(self):
        print("area: an unknown device or an undefined parameter fails")
        with self.assertRaises(ValueError):
            area.estimate(self.write(NETLIST.replace("cap_cmim", "cap_mystery")))
        with self.assertRaises(ValueError):
            area.estimate(self.write(NETLIST.replace("w={wn}", "w={wq}")))
        with self.assertRaises(ValueError):
            area.estimate(self.write(NETLIST.replace("l=1u ng", "l=1x1 ng")))

    def test_missing_file_fails(self):
        print("area: a missing netlist fails")
        with self.assertRaises(OSError):
            area.estimate("/nonexistent/cells.spice")


if __name__ == "__main__":
    unittest.main()
