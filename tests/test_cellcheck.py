import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import cellcheck  # noqa: E402

CASES = os.path.join(HERE, "cases")
TOOL = os.path.join(HERE, "..", "tools", "cellcheck.py")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class CellCheckTest(unittest.TestCase):
    def test_good_cell_has_no_finding(self):
        self.assertEqual(cellcheck.check(read("cellcheck_good.spice"), {"good", "pair"}), [])

    def test_each_fault_is_found_once(self):
        findings = cellcheck.check(read("cellcheck_bad.spice"), {"bad", "bad2"})
        self.assertEqual(len(findings), 5, findings)
        joined = "\n".join(findings)
        self.assertIn("xp: no ps", joined)
        self.assertIn("x2: m= on the project's own bad2", joined)
        self.assertIn("vshort: ideal or behavioural element", joined)
        self.assertIn("c1: ideal capacitor larger than a wire load", joined)
        self.assertIn("r1: ideal resistor", joined)

    def test_wire_load_bound_is_in_farads(self):
        # 1 pF passes and 2 pF fails, so a slip of a factor of 2 in the scale shows
        self.assertEqual(cellcheck.check(".subckt a x y\nc1 x y 1p\n.ends\n", {"a"}), [])
        self.assertEqual(len(cellcheck.check(".subckt a x y\nc1 x y 2000f\n.ends\n", {"a"})), 1)
        self.assertAlmostEqual(cellcheck.value("4.7meg"), 4.7e6)
        self.assertAlmostEqual(cellcheck.value("3n") / 3e-9, 1.0)

    def test_garbled_value_cannot_be_checked(self):
        with self.assertRaises(cellcheck.CellError):
            cellcheck.check(read("cellcheck_garbled.spice"), {"garbled"})

    def test_file_without_subcircuit_cannot_be_checked(self):
        with self.assertRaises(cellcheck.CellError):
            cellcheck.check("xn a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n", set())

    def test_unbalanced_subcircuit_cannot_be_checked(self):
        with self.assertRaises(cellcheck.CellError):
            cellcheck.check(".subckt a x y\nc1 x y 1f\n", {"a"})

    def test_command_fails_on_findings_and_missing_files(self):
        bad = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "cellcheck_bad.spice")],
                             capture_output=True, text=True)
        self.assertEqual(bad.returncode, 1)
        garbled = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "cellcheck_garbled.spice")],
                                 capture_output=True, text=True)
        self.assertEqual(garbled.returncode, 1)
        missing = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "no_such_cell.spice")],
                                 capture_output=True, text=True)
        self.assertNotEqual(missing.returncode, 0)
        empty = subprocess.run([sys.executable, TOOL], capture_output=True, text=True)
        self.assertNotEqual(empty.returncode, 0)


if __name__ == "__main__":
    unittest.main()
