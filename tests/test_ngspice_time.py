import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ngspice_time  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "ngspice_time.py")


def case(name):
    return os.path.join(HERE, "cases", "ngspice_time_" + name)


def run_tool(*folders):
    return subprocess.run([sys.executable, TOOL, *folders], capture_output=True, text=True)


class KnownRunTest(unittest.TestCase):
    # trip: 40.5 s and 12.25 s; delay: 100 s; model: a 30 s and a 20 s deck in one run;
    # the mirror fault's rerun of trip: 45 s
    def setUp(self):
        self.rows = ngspice_time.table(case("known"))

    def test_benches(self):
        self.assertEqual(self.rows["trip"][0], 2)
        self.assertAlmostEqual(self.rows["trip"][1], 52.75)
        self.assertEqual(self.rows["delay"], (1, 100.0))
        self.assertEqual(self.rows["model"], (1, 50.0))

    def test_fault_apart(self):
        self.assertEqual(self.rows["trip (fault oneshot_mirror_ratio)"], (1, 45.0))
        self.assertEqual(len(self.rows), 4)

    def test_total(self):
        text, total = ngspice_time.report([case("known")])
        self.assertAlmostEqual(total, 247.75)
        self.assertRegex(text.splitlines()[-1], r"^\s+total\s+5\s+247\.8$")

    def test_command(self):
        result = run_tool(case("known"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[0], "ngspice_time_known")


class ParentFolderTest(unittest.TestCase):
    # build/signoff holds one folder for each configuration: trip 10 s in blotrig, oneshot_block 5 s in core
    def test_both_configurations(self):
        result = run_tool(case("parent"))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("blotrig", lines)
        self.assertIn("core", lines)
        self.assertRegex(lines[-1], r"^\s+total\s+2\s+15\.0$")

    def test_empty_parent(self):
        with self.assertRaisesRegex(ngspice_time.ReadError, "no configuration"):
            ngspice_time.report([case("parent/core/spec/oneshot_block/tt")])


class OrderTest(unittest.TestCase):
    # the longer bench comes first, whichever name sorts first
    def benches(self, name):
        text, _ = ngspice_time.report([case(name)])
        return [line.split()[0] for line in text.splitlines()[2:-1]]

    def test_longer_second_by_name(self):
        self.assertEqual(self.benches("order_a"), ["beta", "alpha"])

    def test_longer_first_by_name(self):
        self.assertEqual(self.benches("order_b"), ["alpha", "beta"])


class UnreadRunTest(unittest.TestCase):
    def assert_fails(self, name, message):
        with self.assertRaisesRegex(ngspice_time.ReadError, message):
            ngspice_time.report([case(name)])
        result = run_tool(case(name))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")

    def test_no_elapsed(self):
        self.assert_fails("no_elapsed", "0 elapsed times")

    def test_garbled(self):
        self.assert_fails("garbled", "not a number")

    def test_two_sessions(self):
        self.assert_fails("two_sessions", "2 elapsed times")

    def test_no_log(self):
        self.assert_fails("no_log", "no ngspice deck with its log")

    def test_command_bench_deck_unread(self):
        self.assert_fails("command_unread", "chain.log")

    def test_missing_folder(self):
        result = run_tool(case("absent"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a folder", result.stderr)


if __name__ == "__main__":
    unittest.main()
