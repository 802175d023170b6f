# ============================================================================
# test_gen_channel_stimulus.py  Tests of the channel stimulus generator
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import gen_channel_stimulus as gen  # noqa: E402

WORD = "0110 1X01 0011 X101"
KEYS = """
first      0110 1001 0011 1101  0 other normal 1
second     0110 1X01 0011 X100  3 vpre  normal 0
all_miss   1001 0X10 1100 X010  0 vpre  early  0
all_miss   1001 0X10 1100 X010  0 vpre  normal 0
all_miss   1001 0X10 1100 X010  0 vpre  normal 0
"""


class CompareRules(unittest.TestCase):

    def test_stored_and_key_encodings(self):
        self.assertEqual(gen.stored_bits("0"), (1, 0))
        self.assertEqual(gen.stored_bits("1"), (0, 1))
        self.assertEqual(gen.stored_bits("X"), (0, 0))
        self.assertEqual(gen.key_bits("1"), (1, 0))
        self.assertEqual(gen.key_bits("0"), (0, 0))
        self.assertEqual(gen.key_bits("X"), (0, 1))

    def test_match(self):
        word = gen.parse_word(WORD)
        self.assertEqual(gen.match(word, "0110100100111101"), 1)
        self.assertEqual(gen.match(word, "X" * 16), 1)
        # one trit off at the far cell, and at the near cell
        self.assertEqual(gen.match(word, "0110100100111100"), 0)
        self.assertEqual(gen.match(word, "1110100100111101"), 0)
        # a stored X never misses
        self.assertEqual(gen.match(word, "0110110100110101"), 1)


class Schedule(unittest.TestCase):

    def setUp(self):
        self.word = gen.parse_word(WORD)
        self.searches = gen.parse_keys(KEYS)
        self.text = gen.generate(self.word, self.searches)

    def test_key_changes_inside_request_window(self):
        # search 2 starts 4 ns after the first; its inputs change 3.25 ns
        # into search 1, so 0.75 ns before its own start
        first = gen.FIRST_SEARCH_NS
        self.assertAlmostEqual(gen.key_change(1), first + 3.25)
        # the far cell's KEY is 1 in the first search and 0 from the second on
        line = next(l for l in self.text.splitlines() if l.startswith("Vkey_15 "))
        self.assertTrue(line.endswith(
            f"pwl(0 {{vdd}} {first + 3.25:.3f}n {{vdd}} {first + 3.30:.3f}n 0)"), line)

    def test_sdly_bits(self):
        line0 = next(l for l in self.text.splitlines() if l.startswith("Vsdly0 "))
        line1 = next(l for l in self.text.splitlines() if l.startswith("Vsdly1 "))
        self.assertIn(f"{gen.key_change(1) + 0.05:.3f}n {{vdd}}", line0)
        self.assertIn(f"{gen.key_change(1) + 0.05:.3f}n {{vdd}}", line1)

    def test_early_launch(self):
        # search 3 is launched 2.05 ns into search 2, 50 ps after key_request
        # rises; search 4 at the normal 3.25 ns
        first = gen.FIRST_SEARCH_NS
        self.assertAlmostEqual(gen.key_change(2, "early"), first + 6.05)
        self.assertAlmostEqual(gen.key_change(3, "normal"), first + 11.25)
        line = next(l for l in self.text.splitlines() if l.startswith("Vkey_0 "))
        self.assertIn(f"{first + 6.05:.3f}n 0 {first + 6.10:.3f}n {{vdd}}", line)
        self.assertIn(".csparam early_bits   = 4\n", self.text)
        self.assertIn(".csparam early_lead   = 1.95e-9\n", self.text)

    def test_expected_flags_and_current_window(self):
        # flags 1, 0, 0, 0, 0: only bit 0 set
        self.assertIn(".csparam expect_bits  = 1\n", self.text)
        start = gen.FIRST_SEARCH_NS
        self.assertIn(f".csparam miss_from    = {start + 12.0}e-9", self.text)
        self.assertIn(f".csparam miss_to      = {start + 20.0}e-9", self.text)

    def test_current_window_ignores_a_lone_all_miss(self):
        # a lone all-miss after the run of three must not move the window
        keys = KEYS + "last_x    XXXX XXXX XXXX XXXX  3 vpre normal 1\n" \
                      "all_miss  1001 0X10 1100 X010  3 vpre early  0\n"
        self.assertEqual(gen.steady_misses(gen.parse_keys(keys)), (3, 4))
        keys = KEYS.replace("all_miss   1001 0X10 1100 X010  0 vpre  normal 0\n", "", 1)
        with self.assertRaises(gen.CaseError):
            gen.steady_misses(gen.parse_keys(keys))

    def test_write_data_of_a_stored_zero(self):
        lines = self.text.splitlines()
        d0 = next(l for l in lines if l.startswith("Vd0_0 "))
        d1 = next(l for l in lines if l.startswith("Vd1_0 "))
        self.assertIn("{vdd}", d0)
        self.assertNotIn("{vdd}", d1)


class BadInput(unittest.TestCase):

    def test_wrong_flag_in_case_file(self):
        searches = gen.parse_keys(KEYS.replace("vpre  normal 0\nall_miss", "vpre  normal 1\nall_miss", 1))
        with self.assertRaises(gen.CaseError):
            gen.check_flags(gen.parse_word(WORD), searches)

    def test_garbled_lines(self):
        with self.assertRaises(gen.CaseError):
            gen.parse_word("0110 1X01 0011 X10")
        with self.assertRaises(gen.CaseError):
            gen.parse_word("0110 1X01 0011 X10Z")
        with self.assertRaises(gen.CaseError):
            gen.parse_keys("first 0110 1001 0011 1101 4 other normal 1")
        with self.assertRaises(gen.CaseError):
            gen.parse_keys("first 0110 1001 0011 1101 0 vpre normal 1")
        with self.assertRaises(gen.CaseError):
            gen.parse_keys("first 0110 1001 0011 1101 0 other soon 1")
        with self.assertRaises(gen.CaseError):
            gen.parse_keys("first 0110 1001 0011 1101 0 other 1")
        with self.assertRaises(gen.CaseError):
            gen.parse_keys("first 0110 1001 0011 1101 0 other early 1")
        with self.assertRaises(gen.CaseError):
            gen.parse_keys("")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, os.path.join(HERE, "..", "benches", "gen_channel_stimulus.py"),
                 os.path.join(folder, "none.txt"), os.path.join(folder, "none.txt"),
                 os.path.join(folder, "out.inc")],
                capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.inc")))


if __name__ == "__main__":
    unittest.main()
