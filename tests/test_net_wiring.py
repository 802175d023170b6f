# ============================================================================
# test_net_wiring.py  Known-answer tests of the wiring measurement
# ============================================================================
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "layout", "net_wiring.py")
LINE = re.compile(r"^wiring (\S+)\s+=\s+(\S+) fF$")

NETLIST = """* probe, extracted by Magic
.subckt probe A B VSS
X0 a b VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 a VSS 1.5e-15
Cw1 a b 0.25f
Cw2 b VSS
+ 2e-15
Cw3 VSS xamp_csp 500e-18
.ends probe
"""


def run(text=None, path=None):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            path = os.path.join(folder, "probe.spice")
            with open(path, "w") as netlist:
                netlist.write(text)
        result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    nets = {m.group(1): float(m.group(2)) for m in map(LINE.match, result.stdout.splitlines()) if m}
    total = re.search(r"^total = (\S+) fF$", result.stdout, re.M)
    return result.returncode, nets, float(total.group(1)) if total else None


class KnownNetlist(unittest.TestCase):

    def test_each_net_sums_its_capacitors(self):
        code, nets, total = run(NETLIST)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(nets["a"], 1.75, places=3)
        self.assertAlmostEqual(nets["b"], 2.25, places=3)
        self.assertAlmostEqual(nets["VSS"], 4.0, places=3)
        self.assertAlmostEqual(nets["xamp_csp"], 0.5, places=3)

    def test_total_counts_each_capacitor_once(self):
        self.assertAlmostEqual(run(NETLIST)[2], 4.25, places=3)

    def test_net_in_both_orders(self):
        text = ".subckt probe\nC1 a b 1f\nC2 b a 3f\nC3 a c 2f\n.ends\n"
        code, nets, total = run(text)
        self.assertEqual((nets["a"], nets["b"], nets["c"], total), (6.0, 4.0, 2.0, 6.0))


class BadInput(unittest.TestCase):

    def test_missing_file(self):
        self.assertNotEqual(run(path="/nonexistent/mlsa.spice")[0], 0)

    def test_garbled_value(self):
        self.assertNotEqual(run(".subckt probe\nC1 a b one_fF\n.ends\n")[0], 0)

    def test_capacitor_without_value(self):
        self.assertNotEqual(run(".subckt probe\nC1 a b\n.ends\n")[0], 0)

    def test_no_capacitor(self):
        self.assertNotEqual(run(".subckt probe\nX0 a b c d sg13_lv_nmos\n.ends\n")[0], 0)

    def test_not_a_netlist(self):
        self.assertNotEqual(run("C1 a b 1f\n")[0], 0)


if __name__ == "__main__":
    unittest.main()
