# ============================================================================
# test_offset_shares.py  Tests of the offset share copy and table
# ============================================================================
import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset_shares  # noqa: E402

# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------
TOP = """* mlsa
.include amp.sp
.subckt mlsa A B VDD VSS
XMN_CK1  B A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XC_REFS  B VSS cap_cmim w=4u l=4u
XAMP     A B VDD VSS sense_amp
XW_ML    A VSS cparasitic c=2f
XPRE     A B B VDD VSS ml_precharge
.ends mlsa
"""
AMP = """* amp
.subckt sense_amp A B VDD VSS
XMN_INP  D1 A T VSS sg13_lv_nmos w=3.0u l=0.3u  $ pair
XMN_INN  D2 B T VSS
+ sg13_lv_nmos w=3.0u l=0.3u mm_ok=1
XMP_INP  F1 A C C sg13_lv_pmos w=4.0u l=0.2u
XMP_INN  F2 B C C sg13_lv_pmos w=4.0u l=0.2u
XMN_FDP  F1 F1 VSS VSS sg13_lv_nmos w=1.5u l=0.25u
XMN_FMN  D2 F1 T VSS sg13_lv_nmos w=3.0u l=0.25u
XMN_LP   L1 L2 D1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_NEW  L1 L2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends sense_amp
.subckt ml_precharge PRE VPRE ML VDD VSS
XMN_SW   ML PRE VPRE VSS sg13_lv_nmos w=1.0u l=0.13u
.ends ml_precharge
"""


def make_project(folder, top=TOP, amp=AMP):
    for name in offset_shares.COPIED:
        os.makedirs(os.path.join(folder, name))
    with open(os.path.join(folder, "ip", "mlsa.sp"), "w") as handle:
        handle.write(top)
    with open(os.path.join(folder, "ip", "amp.sp"), "w") as handle:
        handle.write(amp)


def switched_off(folder):
    """Instance names that carry mm_ok=0 in the copy."""
    names = set()
    for name in ("mlsa.sp", "amp.sp"):
        with open(os.path.join(folder, "ip", name)) as handle:
            text = handle.read().replace("\n+", " ")
        for line in text.splitlines():
            if "mm_ok=0" in line:
                names.add(line.split()[0])
    return names


class Groups(unittest.TestCase):
    def test_listed_devices(self):
        self.assertEqual(offset_shares.group_of("sense_amp", "XMN_INP"), "input_pairs")
        self.assertEqual(offset_shares.group_of("sense_amp", "xmp_inn"), "input_pairs")
        self.assertEqual(offset_shares.group_of("sense_amp", "XMN_FMP"), "fold_mirrors")
        self.assertEqual(offset_shares.group_of("sense_amp", "XMN_KN2"), "latch_keepers")
        self.assertEqual(offset_shares.group_of("ml_precharge", "XMP_SW"), "precharge_switches")

    def test_unlisted_devices_fall_in_other(self):
        self.assertEqual(offset_shares.group_of("sense_amp", "XMN_TAIL"), "other")
        self.assertEqual(offset_shares.group_of("mlsa", "XMN_SW"), "other")

    def test_every_group_names_a_device_of_the_core(self):
        with tempfile.TemporaryDirectory() as folder:
            for group in offset_shares.group_keys():
                offset_shares.copy(group, os.path.join(folder, group), root=ROOT)


class Copy(unittest.TestCase):
    def copy(self, group, **texts):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        project = os.path.join(self.folder.name, "project")
        make_project(project, **texts)
        target = os.path.join(self.folder.name, group)
        offset_shares.copy(group, target, root=project)
        return target

    def test_one_group_keeps_its_mismatch(self):
        target = self.copy("input_pairs")
        self.assertEqual(switched_off(target), {"XMN_CK1", "XC_REFS", "XMN_FDP", "XMN_FMN",
                                                "XMN_LP", "XMN_NEW", "XMN_SW"})
        with open(os.path.join(target, "ip", "amp.sp")) as handle:
            text = handle.read()
        # a comment stays a comment, and a continued device gets one mm_ok
        self.assertIn("XMN_INP  D1 A T VSS sg13_lv_nmos w=3.0u l=0.3u  $ pair\n", text)
        self.assertIn("+ sg13_lv_nmos w=3.0u l=0.3u mm_ok=1\n", text)

    def test_other_and_whole(self):
        target = self.copy("other")
        self.assertEqual(switched_off(target), {"XMN_INP", "XMN_INN", "XMP_INP", "XMP_INN",
                                                "XMN_FDP", "XMN_FMN", "XMN_LP", "XMN_SW"})
        target = self.copy("whole")
        self.assertEqual(switched_off(target), set())

    def test_existing_mm_ok_is_replaced(self):
        target = self.copy("fold_mirrors")
        with open(os.path.join(target, "ip", "amp.sp")) as handle:
            text = handle.read()
        self.assertIn("+ sg13_lv_nmos w=3.0u l=0.3u mm_ok=0\n", text)
        self.assertNotIn("mm_ok=1", text)

    def test_unknown_group_fails(self):
        with self.assertRaises(offset_shares.ShareError):
            self.copy("nokit")

    def test_missing_include_fails(self):
        with self.assertRaises(offset_shares.ShareError):
            self.copy("whole", top=TOP.replace("amp.sp", "gone.sp"))

    def test_empty_group_fails(self):
        with self.assertRaises(offset_shares.ShareError):
            self.copy("whole", amp=AMP.replace("XMN_SW ", "XMN_SX "))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# Sample sigmas (n - 1) of 3, 4, 0, 0 and 12 mV: a root-sum-square of 13 mV.
KNOWN = {"input_pairs": [-3, 0, 3], "fold_mirrors": [4, 0, -4], "latch_keepers": [1, 1, 1],
         "precharge_switches": [5, 5, 5], "other": [12, -12, 0], "whole": [0, 13, -13]}


def write_runs(folder, offsets, levels=(0.05, 1.0), scale=None):
    for group, values in offsets.items():
        for level in levels:
            factor = (scale or {}).get(level, 1)
            for sample, value in enumerate(values, 1):
                run = os.path.join(folder, group, "sim", "spec", "offset",
                                   f"tt_vcm_{level:g}_sample_{sample}")
                os.makedirs(run, exist_ok=True)
                with open(os.path.join(run, "run.log"), "w") as handle:
                    handle.write(f"trial 1\nvos_mv = {value * factor}\nslow_trials = 0\n")


def rows(text):
    result = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 3:
            try:
                result[cells[0]] = [float(cell) for cell in cells[1:]]
            except ValueError:
                pass
    return result


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = self.folder.name

    def table(self):
        return rows(offset_shares.table(self.root, 3, [0.05, 1.0]))

    def run_log(self, group="fold_mirrors", level="0.05", sample=2):
        return os.path.join(self.root, group, "sim", "spec", "offset",
                            f"tt_vcm_{level}_sample_{sample}", "run.log")

    def test_known_sigmas(self):
        # the second common mode is scaled by 2, so both columns are checked
        write_runs(self.root, KNOWN, scale={1.0: 2})
        table = self.table()
        expected = {"input pairs": 3, "fold mirrors": 4, "latch and keepers": 0,
                    "precharge switches": 0, "everything else": 12, "root-sum-square": 13,
                    "whole core": 13}
        for title, value in expected.items():
            self.assertAlmostEqual(table[title][0], value, places=2, msg=title)
            self.assertAlmostEqual(table[title][1], 2 * value, places=2, msg=title)

    def test_sample_sigma(self):
        self.assertAlmostEqual(offset_shares.sigma([1, 2, 3, 4]), 1.2910, places=4)
        with self.assertRaises(offset_shares.ShareError):
            offset_shares.sigma([5])

    def test_missing_log_fails(self):
        write_runs(self.root, KNOWN)
        os.remove(self.run_log())
        with self.assertRaises(offset_shares.ShareError):
            self.table()

    def test_missing_group_fails(self):
        write_runs(self.root, {key: KNOWN[key] for key in KNOWN if key != "other"})
        with self.assertRaises(offset_shares.ShareError):
            self.table()

    def test_missing_sample_fails(self):
        write_runs(self.root, KNOWN)
        os.rename(os.path.dirname(self.run_log(sample=3)),
                  os.path.dirname(self.run_log(sample=4)))
        with self.assertRaises(offset_shares.ShareError):
            self.table()

    def test_garbled_figures_fail(self):
        for text in ("vos_mv = 1.5x\n", "offset search void: no flip point\n",
                     "vos_mv = nan\n", "vos_mv = 1\nvos_mv = 2\n"):
            write_runs(self.root, KNOWN)
            with open(self.run_log(), "w") as handle:
                handle.write(text)
            with self.assertRaises(offset_shares.ShareError, msg=text):
                self.table()

    def test_stray_folder_fails(self):
        write_runs(self.root, KNOWN)
        os.makedirs(os.path.join(self.root, "whole", "sim", "spec", "offset", "check"))
        with self.assertRaises(offset_shares.ShareError):
            self.table()

    def test_command_line_fails_on_error(self):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            code = offset_shares.main(["table", "--samples", "3", "--vcm", "0.05,1.0", self.root])
        self.assertEqual(code, 1)
        self.assertIn("no offset runs", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
