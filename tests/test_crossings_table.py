# ============================================================================
# test_crossings_table.py  Tests of the crossing summary
# ============================================================================
import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import crossings_table  # noqa: E402

LEVELS = [0.05, 1.0]
SENSE = {"wrong_decisions": 0, "t_clk_flag_ps": 512.5, "i_resid_na": 130.25,
         "v_low_latch_mv": 0.75, "dv_kick_mv": 4.5, "ml_settle_mv": 2.25, "refs_settle_mv": 3.5}
ARRAY = {"t_far_miss_09_ps": 410, "t_far_miss_03_ps": 380, "droop_09_mv": 12.5,
         "droop_03_mv": 6.25, "sl_edge_ps": 95, "sl_fall_ps": 88, "c_ml_ff": 27.5,
         "write_errors": 0}


def write_log(path, figures, extra=""):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("tp = 1e-9 targ=1e-9\n")
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")
        handle.write(extra)


def sense_log(root, crossing, level):
    return os.path.join(root, crossing, "sense", "spec", "sense",
                        f"{crossing}_vcm_{level}_vdiff_0.05", "run.log")


def array_log(root, crossing):
    return os.path.join(root, crossing, "array", "spec", "array", crossing, "run.log")


def write_crossing(root, crossing, scale=1):
    for level in LEVELS:
        write_log(sense_log(root, crossing, level),
                  {name: value * scale for name, value in SENSE.items()})
    write_log(array_log(root, crossing), {name: value * scale for name, value in ARRAY.items()})


def rows(text):
    """Rows of the sense and array tables, keyed by their first cells."""
    sense, array = text.split("Array bench")
    result = {}
    for part, width in ((sense, 2), (array, 1)):
        for line in part.splitlines():
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if line.startswith("| ") and cells[0] != "Crossing":
                result[tuple(cells[:width])] = cells
    return result


class Summary(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = self.folder.name

    def summary(self, crossings=("ss_hot_1v08", "ff_hot_wcs")):
        return crossings_table.summary(self.root, list(crossings), LEVELS)

    def test_known_figures(self):
        write_crossing(self.root, "ss_hot_1v08")
        write_crossing(self.root, "ff_hot_wcs", scale=2)
        text, problems = self.summary()
        self.assertEqual(problems, [])
        table = rows(text)
        self.assertEqual(table[("ss_hot_1v08", "1")][3], "512.5")
        self.assertEqual(table[("ff_hot_wcs", "0.05")][3], "1025")
        self.assertEqual(table[("ff_hot_wcs", "0.05")][8], "7")
        self.assertEqual(table[("ss_hot_1v08",)][1], "410")
        self.assertEqual(table[("ff_hot_wcs",)][7], "55")

    def test_wrong_decision_has_no_delay(self):
        write_crossing(self.root, "ss_hot_1v08")
        write_crossing(self.root, "ff_hot_wcs")
        figures = dict(SENSE, wrong_decisions=1)
        del figures["t_clk_flag_ps"]
        write_log(sense_log(self.root, "ss_hot_1v08", 0.05), figures)
        text, problems = self.summary()
        self.assertEqual(problems, [])
        self.assertEqual(rows(text)[("ss_hot_1v08", "0.05")][3], "wrong decision")

    def test_missing_delay_without_wrong_decision_fails(self):
        write_crossing(self.root, "ss_hot_1v08")
        write_crossing(self.root, "ff_hot_wcs")
        figures = dict(SENSE)
        del figures["t_clk_flag_ps"]
        write_log(sense_log(self.root, "ff_hot_wcs", 1.0), figures)
        text, problems = self.summary()
        self.assertEqual(len(problems), 1)
        self.assertEqual(rows(text)[("ff_hot_wcs", "1")][3], "missing")

    def test_missing_runs_fail(self):
        write_crossing(self.root, "ss_hot_1v08")
        _, problems = self.summary()
        self.assertEqual(len(problems), 3)
        os.remove(array_log(self.root, "ss_hot_1v08"))
        _, problems = self.summary(["ss_hot_1v08"])
        self.assertEqual(len(problems), 1)

    def test_garbled_figures_fail(self):
        for extra in ("i_resid_na = 140\n", "i_resid_na = x\n"):
            write_crossing(self.root, "ss_hot_1v08")
            write_log(array_log(self.root, "ss_hot_1v08"),
                      {name: value for name, value in ARRAY.items() if name != "c_ml_ff"},
                      "c_ml_ff = 2O.5\n")
            write_log(sense_log(self.root, "ss_hot_1v08", 1.0), SENSE, extra)
            _, problems = self.summary(["ss_hot_1v08"])
            self.assertEqual(len(problems), 2, msg=extra)

    def test_command_line(self):
        write_crossing(self.root, "ss_hot_1v08")
        arguments = ["--vcm", "0.05,1.0", self.root, "ss_hot_1v08"]
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            self.assertEqual(crossings_table.main(arguments), 0)
            self.assertEqual(crossings_table.main(arguments + ["ff_hot_wcs"]), 1)
            self.assertEqual(crossings_table.main(["--vcm", "0.05;1.0", self.root,
                                                   "ss_hot_1v08"]), 1)
        self.assertIn("ff_hot_wcs vcm 0.05: no sense run", output.getvalue())


if __name__ == "__main__":
    unittest.main()
