# ============================================================================
# test_plots.py  Tests of the readers behind the datasheet plots
# ============================================================================
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))

from plot_data import (PlotDataError, crossings, current_text, curves, read_figure,  # noqa: E402
                       read_offsets, read_rows, read_supply_wave, read_wrdata, run_folder, sigma)

VALUES = """row,where,value,unit,netlist
keys_typical,tt vpre=0.3,0.0,,schematic
clock_to_flag,tt vcm=1.0 vdiff=0.05,403.5,ps,schematic
clock_to_flag,ss_cold vcm=0.3 vdiff=0.05,1154.25,ps,schematic
clock_to_flag,tt vcm=0.05 vdiff=0.05,467.75,ps,schematic
clock_to_flag,ss_cold vcm=0.05 vdiff=0.05,942.5,ps,schematic
offset_sigma,"tt vcm=0.05, sigma of 30 samples",8.25,mV,schematic
"""

OFFSET_LOG = """Circuit: * run at tt, 1.2 v, 27 c
No. of Data Rows : 506
vos_mv = {value}
slow_trials = 0
mismatch_change_uv = 0
"""

WAVES = """ time           i(vvdda)       v(sclk)
 0.0000000e+00  3.3000000e-12  1.0000000e-11
 1.0000000e-09 -5.8750000e-05  6.0000000e-01
 2.0000000e-09 -5.0000000e-09  1.2000000e+00
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = self.folder.name

    def path(self, *parts):
        return os.path.join(self.root, *parts)


# ----------------------------------------------------------------------------
# values.csv rows
# ----------------------------------------------------------------------------
class Rows(Folder):
    def rows(self, text=VALUES, row="clock_to_flag"):
        write(self.path("values.csv"), text)
        return read_rows(self.path("values.csv"), row)

    def test_known_rows(self):
        rows = self.rows()
        self.assertEqual(len(rows), 4)
        self.assertEqual(rows[1], {"corner": "ss_cold", "settings": {"vcm": 0.3, "vdiff": 0.05},
                                   "value": 1154.25, "unit": "ps"})

    def test_curves_sorted_by_common_mode(self):
        delays = curves(self.rows(), "vcm", "ps")
        self.assertEqual(delays["tt"], [(0.05, 467.75), (1.0, 403.5)])
        self.assertEqual(delays["ss_cold"], [(0.05, 942.5), (0.3, 1154.25)])

    def test_wrong_unit_fails(self):
        with self.assertRaisesRegex(PlotDataError, "unit 'ns'"):
            curves(self.rows(VALUES.replace("403.5,ps", "0.4035,ns")), "vcm", "ps")

    def test_repeated_common_mode_fails(self):
        with self.assertRaisesRegex(PlotDataError, "two values"):
            curves(self.rows(VALUES.replace("tt vcm=1.0", "tt vcm=0.05")), "vcm", "ps")

    def test_garbled_or_missing_rows_fail(self):
        for text in (VALUES.replace("467.75", "46 7.75"), VALUES.replace("467.75", "nan"),
                     VALUES.replace("467.75", ""), VALUES.replace("tt vcm=0.05", "tt vcm:0.05"),
                     VALUES.replace("tt vcm=0.05", "tt vcm=0.O5"),
                     VALUES.replace("tt vcm=0.05 vdiff=0.05", ""),
                     VALUES.replace("row,where", "name,where")):
            with self.assertRaises(PlotDataError, msg=text):
                self.rows(text)
        with self.assertRaisesRegex(PlotDataError, "no row residual_current"):
            self.rows(row="residual_current")
        with self.assertRaisesRegex(PlotDataError, "missing"):
            read_rows(self.path("none.csv"), "clock_to_flag")


# ----------------------------------------------------------------------------
# Offset samples
# ----------------------------------------------------------------------------
class Offsets(Folder):
    LOW = [-6.25, 4.5, -12.0, 0.5, -3.25, 7.0, -1.5, 2.25, -9.75, 5.5, -0.25]
    HIGH = [3.0, -8.5, 1.25, -2.0, 10.5, -4.75, 6.25, -7.0, 0.0, 2.5, -5.5]

    def write_run(self, level, sample, text, corner="tt"):
        write(self.path("spec", "offset", f"{corner}_vcm_{level}_sample_{sample}", "run.log"), text)

    def write_runs(self):
        for level, values in ((0.05, self.LOW), (1.0, self.HIGH)):
            for sample, value in enumerate(values, start=1):
                self.write_run(level, sample, OFFSET_LOG.format(value=value))

    def test_known_offsets_in_sample_order(self):
        self.write_runs()
        corner, offsets = read_offsets(self.root, 11)
        self.assertEqual(corner, "tt")
        self.assertEqual(offsets, {0.05: self.LOW, 1.0: self.HIGH})

    def test_run_with_no_mismatch_is_left_out(self):
        self.write_runs()
        write(self.path("spec", "offset", "tt_vcm_0.05", "run.log"), OFFSET_LOG.format(value=99.0))
        corner, offsets = read_offsets(self.root, 11)
        self.assertEqual(offsets, {0.05: self.LOW, 1.0: self.HIGH})
        write(self.path("spec", "offset", "tt_vcm_0.05_extra", "run.log"), OFFSET_LOG.format(value=1.0))
        with self.assertRaisesRegex(PlotDataError, "not an offset run folder"):
            read_offsets(self.root, 11)

    def test_sigma_takes_n_minus_one(self):
        self.assertAlmostEqual(sigma([2, 4, 4, 4, 5, 5, 7, 9]), 2.138090, places=6)
        self.assertAlmostEqual(sigma([-9, -7, -5, -5, -4, -4, -4, -2]), 2.138090, places=6)
        with self.assertRaises(PlotDataError):
            sigma([1.5])

    def test_wrong_sample_count_fails(self):
        self.write_runs()
        with self.assertRaisesRegex(PlotDataError, "vcm 0.05 has 11 samples, expected 1 to 30"):
            read_offsets(self.root, 30)
        self.write_run(1.0, 12, OFFSET_LOG.format(value=1.0))
        with self.assertRaisesRegex(PlotDataError, "vcm 1 has 12 samples"):
            read_offsets(self.root, 11)

    def test_bad_logs_fail(self):
        for text in ("No. of Data Rows : 506\n", OFFSET_LOG.format(value="-6.2.5"),
                     OFFSET_LOG.format(value="nan"), OFFSET_LOG.format(value=""),
                     OFFSET_LOG.replace("vos_mv = ", "vos_mv=").format(value=1.0),
                     OFFSET_LOG.format(value="1.0") + "vos_mv = 2.0\n"):
            self.write_runs()
            self.write_run(1.0, 7, text)
            with self.assertRaises(PlotDataError, msg=text):
                read_offsets(self.root, 11)
        self.write_runs()
        os.remove(self.path("spec", "offset", "tt_vcm_0.05_sample_3", "run.log"))
        with self.assertRaisesRegex(PlotDataError, "sample_3/run.log: missing"):
            read_offsets(self.root, 11)

    def test_other_corner_or_no_runs_fail(self):
        with self.assertRaisesRegex(PlotDataError, "no offset runs"):
            read_offsets(self.root, 11)
        self.write_runs()
        self.write_run(0.05, 1, OFFSET_LOG.format(value=1.0), corner="ff_hot")
        with self.assertRaisesRegex(PlotDataError, "expected one corner"):
            read_offsets(self.root, 11)


# ----------------------------------------------------------------------------
# Waveforms and run logs
# ----------------------------------------------------------------------------
class Waves(Folder):
    def waves(self, text=WAVES, names=("i(vvdda)", "v(sclk)")):
        write(self.path("supply_wave.txt"), text)
        return read_wrdata(self.path("supply_wave.txt"), list(names))

    def test_known_columns(self):
        columns = self.waves()
        self.assertEqual(columns["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(columns["i(vvdda)"], [3.3e-12, -5.875e-05, -5e-09])
        self.assertEqual(columns["v(sclk)"], [1e-11, 0.6, 1.2])

    def test_bad_waveforms_fail(self):
        lines = WAVES.splitlines(keepends=True)
        for text in ("", "\n", lines[0], WAVES.replace("6.0000000e-01", ""),
                     WAVES.replace("6.0000000e-01", "6.O000000e-01"),
                     lines[0] + lines[2] + lines[1] + lines[3]):
            with self.assertRaises(PlotDataError, msg=text):
                self.waves(text)
        with self.assertRaisesRegex(PlotDataError, "no column v\\(clk\\)"):
            self.waves(names=["v(clk)"])
        with self.assertRaisesRegex(PlotDataError, "missing"):
            read_wrdata(self.path("none.txt"), ["i(vvdda)"])

    def test_crossings_interpolated(self):
        edges = crossings([0, 1, 2, 3, 4], [0.0, 1.0, 1.2, 0.2, 0.0], 0.6)
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0][0], 0.6)
        self.assertEqual(edges[0][1], 1)
        self.assertAlmostEqual(edges[1][0], 2.6)
        self.assertEqual(edges[1][1], -1)
        self.assertEqual(crossings([0, 1], [0.1, 0.2], 0.6), [])

    def test_figure_of_a_log(self):
        write(self.path("run.log"), "iq = -5.07e-09 from= 7.9e-09\ni_vdda_match_na = 5.0705\n")
        self.assertEqual(read_figure(self.path("run.log"), "i_vdda_match_na"), 5.0705)
        for text in ("iq = 1\n", "i_vdda_match_na = 5.07x\n", "i_vdda_match_na = 5.0 nA\n",
                     "i_vdda_match_na = 5\ni_vdda_match_na = 6\n"):
            write(self.path("run.log"), text)
            with self.assertRaises(PlotDataError, msg=text):
                read_figure(self.path("run.log"), "i_vdda_match_na")

    def test_supply_wave_drawn_in_microamps(self):
        run = self.path("spec", "supply_wave", "tt_vcm_0.3_vdiff_0.05")
        write(os.path.join(run, "supply_wave.txt"), WAVES)
        write(os.path.join(run, "run.log"), "i_vdda_match_na = 5.25\ni_vdda_miss_na = 58740\n")
        wave = read_supply_wave(self.root, 1.2, 0, 3)
        self.assertEqual(wave["ns"], [0.0, 1.0, 2.0])
        for got, expected in zip(wave["ua"], [-3.3e-6, 58.75, 0.005]):
            self.assertAlmostEqual(got, expected, places=9)
        self.assertEqual(wave["edges"], [(1.0, 1)])
        self.assertEqual(wave["after_na"], [5.25, 58740])
        self.assertEqual(read_supply_wave(self.root, 1.2, 0.5, 1.5)["ns"], [1.0])
        with self.assertRaisesRegex(PlotDataError, "nothing from 5 to 15 ns"):
            read_supply_wave(self.root, 1.2, 5, 15)
        write(os.path.join(run, "run.log"), "i_vdda_match_na = 5.25\n")
        with self.assertRaisesRegex(PlotDataError, "0 i_vdda_miss_na lines"):
            read_supply_wave(self.root, 1.2, 0, 3)

    def test_current_text(self):
        self.assertEqual(current_text(5.07), "5.1 nA")
        self.assertEqual(current_text(-77.0), "-77.0 nA")
        self.assertEqual(current_text(58727), "58.7 uA")

    def test_one_run_folder(self):
        with self.assertRaisesRegex(PlotDataError, "0 runs"):
            run_folder(self.root, "supply_wave")
        write(self.path("spec", "supply_wave", "tt_vcm_0.3_vdiff_0.05", "run.log"), "")
        self.assertEqual(run_folder(self.root, "supply_wave"),
                         self.path("spec", "supply_wave", "tt_vcm_0.3_vdiff_0.05"))
        write(self.path("spec", "supply_wave", "tt_vcm_0.8_vdiff_0.05", "run.log"), "")
        with self.assertRaisesRegex(PlotDataError, "2 runs"):
            run_folder(self.root, "supply_wave")


if __name__ == "__main__":
    unittest.main()
