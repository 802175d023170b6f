# ============================================================================
# test_measure.py  Known-answer tests of the benches' measurements
# ============================================================================
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def run_deck(circuit, measure, params, mismatch=False, edit=None):
    """Run a test circuit with one bench's measurement, return its figures.

    edit = [(old, new), ...] garbles the circuit text before the run.
    """
    lines = ["* measurement test"]
    if mismatch:
        lines.append(f".lib {KIT}/models/cornerMOSlv.lib mos_tt_mismatch")
        lines.append(".option seed=3")
    lines += [f".param {name}={value}" for name, value in params.items()]
    body = read(circuit).split("\n", 1)[1]
    for old, new in edit or []:
        if old not in body:
            raise AssertionError(f"{circuit} has no {old!r}")
        body = body.replace(old, new)
    lines += [body, read(measure), ".end", ""]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            for model in ("psp103", "psp103_nqs"):
                init.write(f"osdi '{KIT}/osdi/{model}.osdi'\n")
        deck = os.path.join(folder, "deck.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines))
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"ngspice failed:\n{log[-2000:]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, log


class OffsetBisection(unittest.TestCase):
    circuit = "tests/measure/offset_known.sp"
    measure = "benches/offset_measure.inc"

    def offset(self, vos, scale=1, vcm=0.3):
        return run_deck(self.circuit, self.measure,
                        {"vos": vos, "scale": scale, "vcm": vcm}, mismatch=True)

    def test_known_positive_offset(self):
        figures, log = self.offset(7.3e-3)
        self.assertAlmostEqual(figures["vos_mv"], 7.3, delta=0.5)
        self.assertEqual(figures["mismatch_change_uv"], 0)
        first = re.search(r"probe device delvto, first and last trial: (\S+) (\S+)", log)
        self.assertIsNotNone(first)
        self.assertNotEqual(float(first.group(1)), 0.0)

    def test_missing_probe_device_gives_no_mismatch_figure(self):
        figures, _ = run_deck(self.circuit, self.measure, {"vos": 7.3e-3, "scale": 1, "vcm": 0.3},
                              mismatch=True, edit=[("XMN_PROBE 0 0 0 0", "XMN_OTHER 0 0 0 0")])
        self.assertNotIn("mismatch_change_uv", figures)

    def test_known_negative_offset(self):
        figures, _ = self.offset(-41.1e-3)
        self.assertAlmostEqual(figures["vos_mv"], -41.1, delta=0.5)

    def test_small_flip_point_to_the_last_step(self):
        # the row with no mismatch judges a few millivolts: read to 0.25 mV
        figures, _ = self.offset(-2.6e-3)
        self.assertAlmostEqual(figures["vos_mv"], -2.6, delta=0.25)
        figures, _ = self.offset(0.4e-3, vcm=0.05)
        self.assertAlmostEqual(figures["vos_mv"], 0.4, delta=0.25)

    def test_dead_amplifier_gives_no_offset(self):
        figures, _ = self.offset(5e-3, scale=0)
        self.assertNotIn("vos_mv", figures)

    def test_flip_point_out_of_range_gives_no_offset(self):
        figures, _ = self.offset(0.2)
        self.assertNotIn("vos_mv", figures)


class SenseMeasurements(unittest.TestCase):
    circuit = "tests/measure/sense_known.sp"
    measure = "benches/sense_measure.inc"
    answers = {"vdd": 1.2, "d1": 450e-12, "d2": 600e-12, "i1": 120e-9, "i2": 300e-9,
               "j1": 140e-9, "j2": 290e-9,
               "l1": 3e-3, "l2": -7e-3, "k1": 5e-3, "k2": 12e-3, "p1": 16e-3, "p2": 3e-3,
               "cut": 0.9,
               "m1": 4e-3, "m2": -9e-3, "m3": 2e-3, "r1": -3e-3, "r2": 1e-3, "r3": 2.5e-3,
               "ireset": 40e-9}

    def sense(self, edit=None, **change):
        return run_deck(self.circuit, self.measure, dict(self.answers, **change), edit=edit)[0]

    def check(self, figures, delay, resid, low, kick, peak):
        self.assertAlmostEqual(figures["t_clk_flag_ps"], delay, delta=2)
        self.assertAlmostEqual(figures["i_resid_na"], resid, delta=resid * 0.02)
        self.assertAlmostEqual(figures["v_low_latch_mv"], low, delta=0.1)
        self.assertAlmostEqual(figures["dv_kick_mv"], kick, delta=0.2)
        self.assertAlmostEqual(figures["dv_kick_peak_mv"], peak, delta=0.2)

    def check_settle(self, figures, ml, refs):
        for number in (1, 2, 3):
            self.assertAlmostEqual(figures[f"ml_less_vpre_mv_{number}"], ml[number - 1], delta=0.05)
            self.assertAlmostEqual(figures[f"refs_less_ref_mv_{number}"], refs[number - 1], delta=0.05)
        # the set-up precharge is not counted
        self.assertNotIn("ml_less_vpre_mv_0", figures)

    def test_known_answers(self):
        figures = self.sense()
        self.assertEqual(figures["wrong_decisions"], 0)
        self.check(figures, 600, 300, 7, 12, 16)
        self.assertAlmostEqual(figures["dv_out_at_cut_mv"], 900, delta=5)
        self.assertAlmostEqual(figures["i_reset_na"], 40, delta=0.5)
        self.check_settle(figures, (4, -9, 2), (-3, 1, 2.5))
        self.assertAlmostEqual(figures["ml_settle_mv"], 9, delta=0.05)
        self.assertAlmostEqual(figures["refs_settle_mv"], 3, delta=0.05)
        self.assertAlmostEqual(figures["i_resid_abs_na"], 300, delta=1)
        self.assertAlmostEqual(figures["di_resid_na"], 20, delta=0.5)

    def test_worst_in_the_other_order(self):
        figures = self.sense(d1=600e-12, d2=450e-12, i1=300e-9, i2=120e-9, j1=290e-9, j2=140e-9,
                             l1=-7e-3, l2=3e-3, k1=12e-3, k2=5e-3, p1=3e-3, p2=16e-3,
                             m1=2e-3, m2=4e-3, m3=-9e-3, r1=2.5e-3, r2=-3e-3, r3=1e-3)
        self.check(figures, 600, 300, 7, 12, 16)
        self.check_settle(figures, (2, 4, -9), (2.5, -3, 1))
        self.assertAlmostEqual(figures["ml_settle_mv"], 9, delta=0.05)
        self.assertAlmostEqual(figures["refs_settle_mv"], 3, delta=0.05)
        self.assertAlmostEqual(figures["i_resid_abs_na"], 300, delta=1)
        self.assertAlmostEqual(figures["di_resid_na"], 20, delta=0.5)

    def test_returned_residual_current_counts_by_size(self):
        # the miss returns 300 nA to VDDA: the locked figure reads -300 nA
        # for it, the settled figures its size and the change to 2 ns
        figures = self.sense(i1=120e-9, i2=-300e-9, j1=125e-9, j2=-240e-9)
        self.assertAlmostEqual(figures["i_resid_na"], 120, delta=2)
        self.assertAlmostEqual(figures["i_resid_abs_na"], 300, delta=1)
        self.assertAlmostEqual(figures["di_resid_na"], 60, delta=0.5)
        figures = self.sense(i1=-300e-9, i2=120e-9, j1=-240e-9, j2=125e-9)
        self.assertAlmostEqual(figures["i_resid_abs_na"], 300, delta=1)
        self.assertAlmostEqual(figures["di_resid_na"], 60, delta=0.5)

    def test_change_of_residual_current_either_way(self):
        # a current that falls and one that rises by the same amount
        figures = self.sense(i1=200e-9, j1=150e-9, i2=100e-9, j2=110e-9)
        self.assertAlmostEqual(figures["di_resid_na"], 50, delta=0.5)
        figures = self.sense(i1=200e-9, j1=210e-9, i2=100e-9, j2=170e-9)
        self.assertAlmostEqual(figures["di_resid_na"], 70, delta=0.5)

    def test_second_window_ends_at_the_sense_phase(self):
        # SCLK falls at 8.9 ns, inside the match's window 2 ns after
        # resolution (8.8 to 8.9 ns): the second window ends 0.1 ns before
        # the fall (8.68 to 8.78 ns), where the current is held at j1 from
        # 8.6 ns
        figures = self.sense(edit=[("6.475n 0 6.525n {vdd} 9.475n {vdd} 9.525n 0",
                                    "6.475n 0 6.525n {vdd} 8.875n {vdd} 8.925n 0"),
                                   ("8.79n 1u 8.8n {j1}", "8.59n 1u 8.6n {j1}")])
        self.assertAlmostEqual(figures["di_resid_na"], 20, delta=0.5)
        self.assertAlmostEqual(figures["t_resid_span_ns"], 0.88, delta=0.02)
        figures = self.sense()
        self.assertAlmostEqual(figures["t_resid_span_ns"], 1.0, delta=0.01)

    def test_window_past_the_sense_phase_gives_no_change(self):
        # SCLK falls at 8.4 ns: 0.38 ns between the windows
        figures = self.sense(edit=[("6.475n 0 6.525n {vdd} 9.475n {vdd} 9.525n 0",
                                    "6.475n 0 6.525n {vdd} 8.375n {vdd} 8.425n 0")])
        self.assertNotIn("di_resid_na", figures)
        self.assertAlmostEqual(figures["i_resid_abs_na"], 300, delta=1)
        self.assertAlmostEqual(figures["i_resid_na"], 300, delta=6)
        # SCLK falls at 7.85 ns, inside the window 1 ns after resolution
        figures = self.sense(edit=[("6.475n 0 6.525n {vdd} 9.475n {vdd} 9.525n 0",
                                    "6.475n 0 6.525n {vdd} 7.825n {vdd} 7.875n 0")])
        self.assertNotIn("di_resid_na", figures)
        self.assertNotIn("i_resid_abs_na", figures)

    def test_kick_of_opposite_sign(self):
        # ML ends up 15 mV higher after the first window, with no swing
        figures = self.sense(k1=-15e-3, p1=0)
        self.assertAlmostEqual(figures["dv_kick_mv"], 15, delta=0.2)
        self.assertAlmostEqual(figures["dv_kick_peak_mv"], 15, delta=0.2)

    def test_kick_counts_the_move_ahead_of_the_amplifier_clock(self):
        # ML moves by p1 between the SCLK pin and the amplifier's clock, and
        # ends where it was held: a window from the amplifier's clock would
        # read most of p1 as a kick
        figures = self.sense(k1=0, p1=18e-3, k2=1e-3, p2=0)
        self.assertAlmostEqual(figures["dv_kick_mv"], 1, delta=0.2)
        self.assertAlmostEqual(figures["dv_kick_peak_mv"], 18, delta=0.2)

    def test_wrong_decision(self):
        # the match at 6.5 ns resolves the wrong way: OUTN rises, not OUTP
        figures = self.sense(edit=[
            ("VOUTP outp 0 PWL(0 0 6.775n 0 6.825n {vdd} 9.5n {vdd} 9.55n 0",
             "VOUTP outp 0 PWL(0 0 6.775n 0 6.825n 0 9.5n 0 9.55n 0"),
            ("VOUTN outn 0 PWL(0 0 11.825n",
             "VOUTN outn 0 PWL(0 0 6.775n 0 6.825n {vdd} 9.5n {vdd} 9.55n 0 11.825n")])
        self.assertEqual(figures["wrong_decisions"], 1)
        self.assertNotIn("t_clk_flag_ps", figures)
        # the low node is then LN, still high in this circuit at 7.8 ns
        self.assertAlmostEqual(figures["v_low_latch_mv"], 1200, delta=1)

    def test_no_clock_edge_gives_no_figures(self):
        figures = self.sense(edit=[("VSCLK sclk 0 PWL", "VSCLK sclk 0 0\nVSPARE spare 0 PWL")])
        for name in ("t_clk_flag_ps", "i_resid_na", "i_resid_abs_na", "di_resid_na",
                     "dv_out_at_cut_mv", "dv_kick_mv", "dv_kick_peak_mv",
                     "ml_settle_mv", "refs_settle_mv"):
            self.assertNotIn(name, figures)

    def test_no_precharge_end_gives_no_settling(self):
        # the last precharge never ends: no worst is printed over two of three
        figures = self.sense(edit=[("+ 15.525n 0 15.575n {vdd} 16.025n {vdd} 16.075n 0)",
                                    "+ 15.525n 0 15.575n {vdd})")])
        self.assertNotIn("ml_settle_mv", figures)
        self.assertNotIn("refs_settle_mv", figures)

    def test_no_slen_edge_gives_no_settling(self):
        # REF is still sampled when SCLK rises in the miss
        figures = self.sense(edit=[("+ 11.025n 0 11.075n {vdd} 14.475n {vdd} 14.525n 0",
                                    "+ 11.025n 0 11.075n 0 14.475n 0 14.525n 0")])
        self.assertNotIn("ml_settle_mv", figures)
        self.assertNotIn("refs_settle_mv", figures)
        self.assertIn("ml_less_vpre_mv_1", figures)
        self.assertNotIn("ml_less_vpre_mv_2", figures)


class ChannelMeasurements(unittest.TestCase):
    circuit = "tests/measure/channel_known.sp"
    measure = "benches/channel_measure.inc"
    answers = {"vdd": 1.2, "f1": 1.2, "f2": 0, "f3": 1.2, "q2": 1.2, "q3": 1.2,
               "tq2": 5.0e-9, "early": 0, "ia": 40e-6, "ip": 3e-6, "ir": 0.5e-6,
               "m1": 4e-3, "m2": -9e-3, "m3": 1e-3, "r1": 2e-3, "r2": 0.5e-3, "r3": -3e-3,
               "ta": 1.08e-9, "tb": 1.10e-9,
               "k1": 5e-3, "k2": 12e-3, "k3": -8e-3}

    def channel(self, edit=None, **change):
        return run_deck(self.circuit, self.measure, dict(self.answers, **change), edit=edit)[0]

    def test_right_flags_and_current(self):
        figures = self.channel()
        self.assertEqual(figures["flag_errors"], 0)
        self.assertEqual(figures["key_timing_errors"], 0)
        self.assertAlmostEqual(figures["i_search_ua"], 43.5, delta=0.05)
        self.assertAlmostEqual(figures["i_vdda_ua"], 40, delta=0.05)

    def test_kick_from_the_sclk_pin_to_resolution(self):
        # ML is 200 mV less r over REFS as the SCLK pin leaves ground, falls
        # by 10 mV up to the amplifier's clock and by k more to resolution
        figures = self.channel()
        self.assertAlmostEqual(figures["ml_less_refs_mv_before_2"], 199.5, delta=0.1)
        self.assertAlmostEqual(figures["ml_less_refs_mv_resolved_2"], 177.5, delta=0.1)
        self.assertAlmostEqual(figures["ml_less_refs_mv_before_3"], 154, delta=0.1)
        self.assertAlmostEqual(figures["dv_kick_mv_1"], -15, delta=0.1)
        self.assertAlmostEqual(figures["dv_kick_mv_2"], -22, delta=0.1)
        self.assertAlmostEqual(figures["dv_kick_mv_3"], -2, delta=0.1)
        self.assertAlmostEqual(figures["dv_kick_mv"], 22, delta=0.1)

    def test_worst_kick_in_the_other_order(self):
        figures = self.channel(k1=12e-3, k2=5e-3, k3=-3e-3)
        self.assertAlmostEqual(figures["dv_kick_mv"], 22, delta=0.1)
        figures = self.channel(k1=2e-3, k2=3e-3, k3=-35e-3)
        self.assertAlmostEqual(figures["dv_kick_mv"], 25, delta=0.1)

    def test_settling_as_each_input_is_held(self):
        figures = self.channel()
        self.assertAlmostEqual(figures["ml_less_vpre_mv_1"], 4, delta=0.05)
        self.assertAlmostEqual(figures["ml_less_vpre_mv_2"], -9, delta=0.05)
        self.assertAlmostEqual(figures["ml_less_vpre_mv_3"], 1, delta=0.05)
        self.assertAlmostEqual(figures["refs_less_ref_mv_1"], 2, delta=0.05)
        self.assertAlmostEqual(figures["refs_less_ref_mv_3"], -3, delta=0.05)
        self.assertAlmostEqual(figures["ml_settle_mv"], 9, delta=0.05)
        self.assertAlmostEqual(figures["refs_settle_mv"], 3, delta=0.05)
        # the first search line leaves ground 55 and 80 ps after PRE falls;
        # with no search line moving ML is read at the SCLK pin
        self.assertAlmostEqual(figures["t_ml_read_ps_1"], 55, delta=2)
        self.assertAlmostEqual(figures["t_ml_read_ps_2"], 80, delta=2)
        self.assertAlmostEqual(figures["t_ml_read_ps_3"], 980, delta=2)

    def test_ml_read_at_the_earlier_search_line_in_either_order(self):
        figures = self.channel(ta=1.10e-9, tb=1.08e-9)
        self.assertAlmostEqual(figures["ml_less_vpre_mv_2"], -9, delta=0.05)
        self.assertAlmostEqual(figures["t_ml_read_ps_2"], 80, delta=2)
        figures = self.channel(ta=1.12e-9, tb=1.15e-9)
        self.assertAlmostEqual(figures["ml_less_vpre_mv_2"], -9, delta=0.05)
        self.assertAlmostEqual(figures["t_ml_read_ps_2"], 120, delta=2)

    def test_worst_settling_in_the_other_order(self):
        figures = self.channel(m1=-9e-3, m2=4e-3, m3=2e-3, r1=-3e-3, r2=0.5e-3, r3=2e-3)
        self.assertAlmostEqual(figures["ml_settle_mv"], 9, delta=0.05)
        self.assertAlmostEqual(figures["refs_settle_mv"], 3, delta=0.05)
        figures = self.channel(m1=1e-3, m2=2e-3, m3=6e-3, r1=1e-3, r2=7e-3, r3=2e-3)
        self.assertAlmostEqual(figures["ml_settle_mv"], 6, delta=0.05)
        self.assertAlmostEqual(figures["refs_settle_mv"], 7, delta=0.05)

    def test_wrong_and_unclear_flags(self):
        # search 2 reads a match where a miss is expected; search 3 sits mid-rail
        figures = self.channel(f2=1.2, f3=0.6)
        self.assertEqual(figures["flag_errors"], 2)
        figures = self.channel(f1=0, f3=0)
        self.assertEqual(figures["flag_errors"], 2)

    def test_flag_needs_valid_at_the_start_of_the_next_search(self):
        # valid of search 2 never rises, then rises 0.6 ns late, while
        # MATCH still holds the right flag
        figures = self.channel(edit=[("+ 10.1n 0 10.12n {vdd} 11.0n {vdd} 11.02n 0", "")])
        self.assertEqual(figures["flag_errors"], 1)
        figures = self.channel(edit=[("+ 10.1n 0 10.12n {vdd} 11.0n {vdd} 11.02n 0",
                                      "+ 10.6n 0 10.62n {vdd} 11.0n {vdd} 11.02n 0")])
        self.assertEqual(figures["flag_errors"], 1)

    def test_late_launch(self):
        figures = self.channel(q3=0)
        self.assertEqual(figures["key_timing_errors"], 1)
        self.assertEqual(figures["flag_errors"], 0)

    def test_early_launch_is_checked_at_its_own_time(self):
        # key_request of search 2 rises at 5.1 ns: after an early launch
        # (5.05 ns), before a normal one (5.25 ns)
        figures = self.channel(tq2=5.1e-9)
        self.assertEqual(figures["key_timing_errors"], 0)
        figures = self.channel(tq2=5.1e-9, early=2)
        self.assertEqual(figures["key_timing_errors"], 1)
        figures = self.channel(early=2)
        self.assertEqual(figures["key_timing_errors"], 0)

    def test_missing_clock_counts_as_error(self):
        figures = self.channel(edit=[("VSCLK sclk 0 PWL", "VSCLK sclk 0 0\nVSPARE spare 0 PWL")])
        self.assertEqual(figures["flag_errors"], 3)
        self.assertNotIn("ml_less_refs_mv_before_1", figures)
        self.assertNotIn("dv_kick_mv", figures)
        self.assertNotIn("ml_settle_mv", figures)

    def test_missing_amplifier_clock_gives_no_kick(self):
        figures = self.channel(edit=[("VCLK clk 0 PWL", "VCLK clk 0 0\nVSPARE spare 0 PWL")])
        self.assertNotIn("dv_kick_mv", figures)
        self.assertNotIn("dv_kick_mv_1", figures)
        self.assertIn("ml_settle_mv", figures)

    def test_unresolved_decision_gives_no_kick(self):
        # search 3 never resolves, and then resolves only after its clock falls
        figures = self.channel(edit=[("12.475n 0 12.525n {vdd} 14.08n {vdd} 14.13n 0)", "0)")])
        self.assertNotIn("dv_kick_mv", figures)
        self.assertIn("dv_kick_mv_2", figures)
        figures = self.channel(edit=[("12.475n 0 12.525n {vdd} 14.08n {vdd} 14.13n 0)",
                                      "14.475n 0 14.525n {vdd})")])
        self.assertNotIn("dv_kick_mv", figures)

    def test_missing_precharge_gives_no_settling(self):
        figures = self.channel(edit=[("VPRE pre 0 PWL", "VPRE pre 0 0\nVSPARE spare 0 PWL")])
        self.assertNotIn("ml_settle_mv", figures)
        self.assertNotIn("refs_settle_mv", figures)
        self.assertIn("dv_kick_mv", figures)

    def test_missing_slen_gives_no_settling(self):
        # REF is still sampled when SCLK rises in search 2
        figures = self.channel(edit=[("+ 6.975n 0 7.025n {vdd} 9.975n {vdd} 10.025n 0", "")])
        self.assertNotIn("ml_settle_mv", figures)
        self.assertNotIn("refs_settle_mv", figures)
        self.assertIn("ml_less_vpre_mv_1", figures)
        self.assertNotIn("ml_less_vpre_mv_2", figures)


if __name__ == "__main__":
    unittest.main()
