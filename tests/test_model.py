import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from icarus import assert_fails_without_tools, compile_command, tool  # noqa: E402

ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SOURCES = [os.path.join(ROOT, "model", "blotrig.sv"), os.path.join(ROOT, "model", "tb_blotrig.sv")]
SUMMARY = re.compile(r"^tb_blotrig: (\d+) passed, (\d+) failed$")




def case(name):
    return os.path.join(CASES, name)


class IcarusCase(unittest.TestCase):
    """Builds one testbench image for the class in a folder of its own."""

    sources = SOURCES
    image_name = "tb_blotrig.vvp"

    @classmethod
    def setUpClass(cls):
        cls.vvp = tool("vvp")
        cls.folder = tempfile.mkdtemp(prefix="blotrig_model_")
        cls.image = os.path.join(cls.folder, cls.image_name)
        result = subprocess.run(compile_command(cls.image, cls.sources), capture_output=True, text=True)
        if result.returncode != 0:
            shutil.rmtree(cls.folder)
            raise AssertionError("iverilog could not build the testbench:\n" + result.stdout + result.stderr)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)


class ModelTest(IcarusCase):

    def simulate(self, *plusargs):
        return subprocess.run([self.vvp, "-n", self.image] + list(plusargs), capture_output=True, text=True)

    def assert_stops(self, result, *words):
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertIn("FATAL", output)
        for word in words:
            self.assertIn(word, output)
        self.assertNotIn("PASS", output)

    def test_testbench_passes(self):
        result = self.simulate("+blotrig_params=" + case("model_params.txt"))
        lines = result.stdout.strip().splitlines()
        self.assertTrue(lines, result.stderr)
        summary = SUMMARY.match(lines[-1])
        self.assertIsNotNone(summary, result.stdout + result.stderr)
        self.assertEqual(summary.group(2), "0", result.stdout)
        self.assertGreater(int(summary.group(1)), 0)
        self.assertEqual(int(summary.group(1)), sum(line.startswith("PASS ") for line in lines))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_missing_plusarg_stops(self):
        self.assert_stops(self.simulate(), "+blotrig_params")

    def test_missing_file_stops(self):
        path = os.path.join(self.folder, "no_such_params.txt")
        self.assert_stops(self.simulate("+blotrig_params=" + path), path, "cannot be opened")

    def test_missing_name_stops(self):
        self.assert_stops(self.simulate("+blotrig_params=" + case("model_params_missing.txt")),
                          "model_params_missing.txt", "t_os is missing")

    def test_unknown_name_stops(self):
        self.assert_stops(self.simulate("+blotrig_params=" + case("model_params_unknown.txt")),
                          "model_params_unknown.txt", "unknown name t_off")

    def test_value_not_a_number_stops(self):
        self.assert_stops(self.simulate("+blotrig_params=" + case("model_params_garbled.txt")),
                          "model_params_garbled.txt", "c_t is not a number (2.6pF)")

    def test_name_given_twice_stops(self):
        self.assert_stops(self.simulate("+blotrig_params=" + case("model_params_duplicate.txt")),
                          "model_params_duplicate.txt", "t_set is given twice")

    def test_third_word_stops(self):
        self.assert_stops(self.simulate("+blotrig_params=" + case("model_params_extra.txt")),
                          "model_params_extra.txt line 27", "expected a name and a value")


    def test_crossed_supply_levels_stop(self):
        self.assert_stops(self.simulate("+blotrig_params=" + case("model_params_levels.txt")),
                          "model_params_levels.txt", "v_good_fall must be below v_good_rise")


WIDTH_SOURCES = [os.path.join(ROOT, "model", name) for name in ("blotrig.sv", "board.sv", "tb_width.sv")]
WIDTH = re.compile(r"^width_us = (\S+)$", re.MULTILINE)


class WidthTest(IcarusCase):
    """The tail is ratio * R_t * (C_t + C_ramp) + t_os, so a doubled C_t adds ratio * R_t * C_t."""

    sources = WIDTH_SOURCES
    image_name = "tb_width.vvp"

    def width(self, path):
        result = subprocess.run([self.vvp, "-n", self.image, "+blotrig_params=" + path, "+vdd=3.6"],
                                capture_output=True, text=True)
        found = WIDTH.search(result.stdout)
        self.assertIsNotNone(found, result.stdout + result.stderr)
        return float(found.group(1)) * 1e-6

    def test_doubled_timing_capacitor_moves_the_width(self):
        with open(case("model_params.txt")) as handle:
            text = handle.read()
        settings = dict(line.split()[:2] for line in text.splitlines() if line.strip() and not line.startswith("#"))
        doubled = os.path.join(self.folder, "doubled.txt")
        with open(doubled, "w") as handle:
            handle.write(re.sub(r"^c_t\s+\S+", f"c_t {2 * float(settings['c_t']):g}", text, flags=re.MULTILINE))
        expected = float(settings["ratio"]) * float(settings["r_t"]) * float(settings["c_t"])
        moved = self.width(doubled) - self.width(case("model_params.txt"))
        self.assertAlmostEqual(moved / expected, 1.0, places=3)


class ToolTest(unittest.TestCase):
    def test_missing_tool_fails_rather_than_skips(self):
        assert_fails_without_tools(self, ModelTest)


if __name__ == "__main__":
    unittest.main()
