# ============================================================================
# test_channel_flags.py  Tests of the flag report of `make sim`
# ============================================================================
import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import channel_flags  # noqa: E402

EXPECTED = [1, 0, 1]
SIM_LOG = """channel tt vpre=0.3: t_pre=1e-08..5e-08, flag_errors=0, and 20 more
channel tt vpre=0.9: t_pre=1e-08..5e-08, flag_errors=0, and 20 more
row search_current, missed on the schematic: 96.9 uA (at most 70) at tt vpre=0.3
row channel_kickback, missed on the schematic: 203 mV (at most 20) at tt vpre=0.3; 2 values
Not a sign-off.
"""


def run_log(flags=None, errors=None, extra=""):
    flags = EXPECTED if flags is None else flags
    lines = ["ml_less_vpre_mv_1 = 4.2"]
    for number, (got, expected) in enumerate(zip(flags, EXPECTED), 1):
        level = 1.2 if got == 1 else -0.02 if got == 0 else 0.6
        lines.append(f"search {number}: flag {got}, expected {expected} (MATCH at {level} V)")
    wrong = sum(got != expected for got, expected in zip(flags, EXPECTED))
    lines.append(f"flag_errors = {wrong if errors is None else errors}")
    lines.append("i_search_ua = 56.8")
    return "\n".join(lines) + "\n" + extra


class ChannelFlags(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.sim_log = SIM_LOG
        for level in ("0.3", "0.9"):
            self.write(level, run_log())

    def tearDown(self):
        for path in sorted(self.folder.rglob("*"), reverse=True):
            path.rmdir() if path.is_dir() else path.unlink()
        self.folder.rmdir()

    def write(self, level, log, n_search=3):
        run = self.folder / f"tt_vpre_{level}"
        run.mkdir(exist_ok=True)
        (run / "run.log").write_text(log)
        (run / "run.sp").write_text(f"* deck\n.csparam n_search     = {n_search}\n.csparam t_first = 9e-9\n")

    def run_check(self, levels=("0.3", "0.9")):
        out, err = io.StringIO(), io.StringIO()
        log = self.folder / "sim.log"
        log.write_text(self.sim_log)
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = channel_flags.main(["channel_flags.py", str(log), str(self.folder), "tt", *levels])
        return status, out.getvalue(), err.getvalue()

    def test_right_flags_pass_whatever_other_rows_miss(self):
        status, out, err = self.run_check()
        self.assertEqual(status, 0, err)
        self.assertEqual(out.count("search "), 6)
        self.assertIn("== vpre 0.9\nsearch 1: flag 1, expected 1", out)
        self.assertIn("every flag right", out)

    def test_wrong_flag_at_either_level_fails(self):
        self.write("0.9", run_log(flags=[1, 1, 1]))
        status, out, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("vpre 0.9: 1 wrong flags", err)
        # every flag is still printed
        self.assertEqual(out.count("search "), 6)
        self.write("0.9", run_log())
        self.write("0.3", run_log(flags=[1, 0, -1]))
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("vpre 0.3: 1 wrong flags", err)

    def test_bench_count_of_wrong_flags_is_checked_too(self):
        self.write("0.3", run_log(errors=2))
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("counts 2", err)

    def test_failed_run_fails(self):
        self.sim_log = SIM_LOG.replace(
            "channel tt vpre=0.9: t_pre=1e-08..5e-08, flag_errors=0, and 20 more",
            "channel tt vpre=0.9: ngspice: Error: no such vector xdut.ml; see build/x/run.log")
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("vpre 0.9: the run failed", err)

    def test_missing_level_fails(self):
        self.sim_log = SIM_LOG.replace("channel tt vpre=0.9: t_pre=1e-08..5e-08, flag_errors=0, and 20 more\n", "")
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("vpre 0.9: signoff printed 0 summaries", err)
        (self.folder / "tt_vpre_0.3" / "run.log").unlink()
        self.sim_log = SIM_LOG
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("no run.log", err)

    def test_missing_or_garbled_search_fails(self):
        log = run_log().replace("search 2: flag 0, expected 0 (MATCH at -0.02 V)\n", "")
        self.write("0.3", log)
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("searches [1, 3], expected 1 to 3", err)
        self.write("0.3", run_log().replace("search 2: flag 0,", "search 2: flag zero,"))
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("unreadable flag line", err)

    def test_run_cut_short_fails(self):
        self.write("0.3", run_log(), n_search=4)
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("expected 1 to 4", err)
        self.write("0.3", run_log().replace("flag_errors = 0\n", ""), n_search=3)
        status, _, err = self.run_check()
        self.assertEqual(status, 1)
        self.assertIn("0 flag_errors lines", err)

    def test_no_level_given_is_refused(self):
        status, _, _ = self.run_check(levels=())
        self.assertEqual(status, 2)


if __name__ == "__main__":
    unittest.main()
