import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import wirecap  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def lines(name):
    with open(case(name)) as handle:
        return handle.readlines()


class WireCapacitance(unittest.TestCase):
    def test_top_cell_only(self):
        totals = wirecap.wire_capacitance(lines("wirecap_hierarchy.spice"), "top")
        self.assertAlmostEqual(totals["out1"], 3.75e-15)
        self.assertAlmostEqual(totals["diode1"], 4.0e-15)
        self.assertAlmostEqual(totals["vdd"], -0.25e-15)
        self.assertNotIn("c", totals)

    def test_flat_counts_every_subcircuit(self):
        totals = wirecap.wire_capacitance(lines("wirecap_hierarchy.spice"))
        self.assertAlmostEqual(totals["a"], 2.5e-15)
        self.assertAlmostEqual(totals["VSUBS"], 7e-15 + 3e-15 + 2e-15)

    def test_prefixes(self):
        self.assertAlmostEqual(wirecap.farads("0.002p"), 2e-15)
        self.assertAlmostEqual(wirecap.farads("3e-15"), 3e-15)
        self.assertAlmostEqual(wirecap.farads("1.5f"), 1.5e-15)
        self.assertAlmostEqual(wirecap.farads("-0.5f"), -0.5e-15)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            wirecap.wire_capacitance(lines("wirecap_garbled.spice"))

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            wirecap.wire_capacitance(lines("wirecap_hierarchy.spice"), "nocell")

    def test_no_capacitor_fails(self):
        with self.assertRaises(ValueError):
            wirecap.wire_capacitance(lines("wirecap_no_caps.spice"))


class Command(unittest.TestCase):
    def run_main(self, *args):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = wirecap.main(list(args))
        return code, out.getvalue(), err.getvalue()

    def test_targets_met_and_missed_in_both_orders(self):
        for order in (("out1=4", "diode1=3"), ("diode1=3", "out1=4")):
            args = [case("wirecap_hierarchy.spice"), "--cell", "top"]
            for target in order:
                args += ["--target", target]
            code, out, _ = self.run_main(*args)
            self.assertEqual(code, 1)
            self.assertIn("| out1 | 3.8 fF | 4 fF | yes |", out)
            self.assertIn("| diode1 | 4.0 fF | 3 fF | no |", out)

    def test_all_met(self):
        code, _, _ = self.run_main(case("wirecap_hierarchy.spice"), "--cell", "top", "--target", "out1=10")
        self.assertEqual(code, 0)

    def test_unknown_net_fails(self):
        code, _, err = self.run_main(case("wirecap_hierarchy.spice"), "--cell", "top", "--target", "latch=15")
        self.assertEqual(code, 2)
        self.assertIn("no net latch", err)

    def test_missing_file_fails(self):
        code, _, _ = self.run_main(case("wirecap_absent.spice"))
        self.assertEqual(code, 2)

    def test_garbled_file_fails(self):
        code, _, _ = self.run_main(case("wirecap_garbled.spice"), "--target", "out1=15")
        self.assertEqual(code, 2)


if __name__ == "__main__":
    unittest.main()
