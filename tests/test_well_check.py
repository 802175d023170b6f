# ============================================================================
# test_well_check.py  Tests of the n-well junctions added to the core
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import well_check  # noqa: E402

CELLS = """* extracted
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends sg13g2_inv_1
.subckt mlsa PRE ML REF VDD VDDA VSS
X0 VDDA xamp_ptg xamp_csp VDDA sg13_lv_pmos w=4u l=0.2u
C0 ML VSS 1f
.ends mlsa
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Rectangle(unittest.TestCase):
    def test_known_rectangle(self):
        width, length = well_check.rectangle(18.0, 22.0)
        self.assertAlmostEqual(width, 2.0, places=6)
        self.assertAlmostEqual(length, 9.0, places=6)

    def test_square(self):
        width, length = well_check.rectangle(16.0, 16.0)
        self.assertAlmostEqual(width, 4.0, places=4)
        self.assertAlmostEqual(length, 4.0, places=4)

    def test_edge_too_short_fails(self):
        with self.assertRaises(ValueError):
            well_check.rectangle(18.0, 10.0)


class AddWells(unittest.TestCase):
    def test_diode_inside_mlsa_only(self):
        cells = well_check.add_wells(CELLS, [("VDDA", 18.0, 22.0)])
        mlsa = cells.split(".subckt mlsa")[1].split(".ends mlsa")[0]
        self.assertIn("XWELL0 VDDA VSS ddnwpsub w=2.0000u l=9.0000u", mlsa)
        self.assertEqual(cells.count("ddnwpsub"), 1)
        inverter = cells.split(".ends sg13g2_inv_1")[0]
        self.assertNotIn("ddnwpsub", inverter)

    def test_inner_net_accepted(self):
        cells = well_check.add_wells(CELLS, [("xamp_csp", 9.0, 12.0)])
        self.assertIn("XWELL0 xamp_csp VSS ddnwpsub", cells)

    def test_unknown_net_fails(self):
        with self.assertRaises(ValueError):
            well_check.add_wells(CELLS, [("nokit_net", 9.0, 12.0)])

    def test_no_mlsa_fails(self):
        with self.assertRaises(ValueError):
            well_check.add_wells(CELLS.replace("mlsa", "other"), [("VDDA", 9.0, 12.0)])


class ReadWells(unittest.TestCase):
    def test_known_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "wells.txt", "# net area edge\nVDDA 120.5 60.2\nREF 6.0 10.0\n")
            self.assertEqual(well_check.read_wells(path), [("VDDA", 120.5, 60.2), ("REF", 6.0, 10.0)])

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "wells.txt", "VDDA 120.5\n")
            with self.assertRaises(ValueError):
                well_check.read_wells(path)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "wells.txt", "\n")
            with self.assertRaises(ValueError):
                well_check.read_wells(path)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            well_check.read_wells("/nonexistent/wells.txt")


class Command(unittest.TestCase):
    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            wells = write(folder, "wells.txt", "VDDA 18 22\n")
            result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "well_check.py"),
                                     wells, os.path.join(folder, "out"), os.path.join(folder, "norun")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
