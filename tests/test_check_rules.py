# ============================================================================
# test_check_rules.py  Known-answer tests of the layout rule measurement
# ============================================================================
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return result.returncode, figures


def measure(shapes):
    """Draw boxes, given as (layer, x1, y1, x2, y2) in um, and measure them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for number, *box in shapes:
        top.shapes(layout.layer(*number)).insert(db.DBox(*box))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "probe.gds")
        layout.write(path)
        code, figures = run(path)
    if code != 0:
        raise AssertionError(f"check_rules.py failed with exit code {code}")
    return figures


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


class LatchUpTieDistance(unittest.TestCase):

    def test_inside_reach(self):
        # far edge of the N+ area 19.5 um from the tie
        self.assertEqual(measure(tie(0, 0) + [(ACTIV, 20.0, 0, 20.5, 1)])["lu_b"], 0)

    def test_beyond_reach(self):
        # nearest edge 20.5 um from the tie
        self.assertEqual(measure(tie(0, 0) + [(ACTIV, 21.5, 0, 22.0, 1)])["lu_b"], 1)

    def test_both_sides(self):
        shapes = tie(0, 0) + [(ACTIV, 21.5, 0, 22.0, 1), (ACTIV, -21.5, 0, -21.0, 1), (ACTIV, -19.0, 0, -18.5, 1)]
        self.assertEqual(measure(shapes)["lu_b"], 2)

    def test_part_of_a_strip(self):
        self.assertEqual(measure(tie(0, 0) + [(ACTIV, 5.0, 0, 30.0, 1)])["lu_b"], 1)

    def test_n_plus_in_a_well(self):
        shapes = tie(0, 0) + [(ACTIV, 40.0, 0, 41.0, 1), (NWELL, 39.0, -1, 42.0, 2)]
        self.assertEqual(measure(shapes)["lu_b"], 0)

    def test_no_tie(self):
        self.assertEqual(measure([(ACTIV, 0, 0, 1, 1)])["lu_b"], 1)

    def test_tie_in_a_well_is_no_tie(self):
        shapes = tie(0, 0) + [(NWELL, -1, -1, 2, 2), (ACTIV, 10.0, 0, 11.0, 1)]
        self.assertEqual(measure(shapes)["lu_b"], 1)


class WideMetalSpace(unittest.TestCase):

    def pair(self, metal, width, space, run=3.0, wide_first=True):
        """A line of the given width beside a narrow one, the wide line left or right."""
        narrow = 0.16 if metal == METAL1 else 0.2
        if wide_first:
            return [(metal, 0, 0, width, run), (metal, width + space, 0, width + space + narrow, run)]
        return [(metal, 0, 0, narrow, run), (metal, narrow + space, 0, narrow + space + width, run)]

    def test_metal1_too_close(self):
        for wide_first in (True, False):
            figures = measure(self.pair(METAL1, 0.5, 0.20, wide_first=wide_first))
            self.assertEqual(figures["wide_space_metal1"], 1)
            self.assertEqual(figures["wide_space"], 1)

    def test_metal1_at_the_space(self):
        self.assertEqual(measure(self.pair(METAL1, 0.5, 0.22))["wide_space"], 0)

    def test_metal1_not_wider(self):
        self.assertEqual(measure(self.pair(METAL1, 0.30, 0.20))["wide_space"], 0)

    def test_metal1_short_run(self):
        self.assertEqual(measure(self.pair(METAL1, 0.5, 0.20, run=0.9))["wide_space"], 0)

    def test_metal2_space(self):
        self.assertEqual(measure(self.pair(METAL2, 0.5, 0.23))["wide_space_metal2"], 1)
        self.assertEqual(measure(self.pair(METAL2, 0.5, 0.24))["wide_space_metal2"], 0)

    def test_metal1_takes_its_own_space(self):
        self.assertEqual(measure(self.pair(METAL1, 0.5, 0.23))["wide_space"], 0)

    def test_metal2_threshold(self):
        self.assertEqual(measure(self.pair(METAL2, 0.39, 0.22))["wide_space"], 0)
        self.assertEqual(measure(self.pair(METAL2, 0.40, 0.22))["wide_space"], 1)

    def test_stub_on_a_plate(self):
        # a narrow stub leaving a wide plate, with a narrow neighbour at 0.22
        shapes = [(METAL2, 0, 0, 3, 3), (METAL2, 3, 1, 6, 1.2), (METAL2, 3.5, 1.42, 6, 1.62)]
        self.assertEqual(measure(shapes)["wide_space"], 0)

    def test_very_wide_metal3(self):
        shapes = [(METAL3, 0, 0, 11, 12), (METAL3, 11.5, 0, 11.7, 12)]
        figures = measure(shapes)
        self.assertEqual(figures["wide_space_metal3"], 1)
        shapes = [(METAL3, 0, 0, 11, 12), (METAL3, 11.6, 0, 11.8, 12)]
        self.assertEqual(measure(shapes)["wide_space_metal3"], 0)
        shapes = [(METAL3, 0, 0, 11, 12), (METAL3, 11.5, 0, 11.7, 9)]
        self.assertEqual(measure(shapes)["wide_space_metal3"], 0)

    def test_topmetal2(self):
        shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.5, 0, 12.5, 60)]
        self.assertEqual(measure(shapes)["wide_space_topmetal2"], 1)
        shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11.0, 0, 13.0, 60)]
        self.assertEqual(measure(shapes)["wide_space_topmetal2"], 0)
        shapes = [(TOPMETAL2, 0, 0, 6, 45), (TOPMETAL2, 10.5, 0, 12.5, 45)]
        self.assertEqual(measure(shapes)["wide_space_topmetal2"], 0)

    def test_clean_layout(self):
        figures = measure(tie(0, 0) + self.pair(METAL1, 0.5, 0.30))
        self.assertEqual(figures["lu_b"], 0)
        self.assertEqual(figures["wide_space"], 0)


class BadInput(unittest.TestCase):

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures = run(os.path.join(folder, "absent.gds"))
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(path, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02\x02\x58not a stream")
            code, figures = run(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_two_top_cells(self):
        layout = db.Layout()
        for name in ("one", "two"):
            layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "two.gds")
            layout.write(path)
            code, figures = run(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
