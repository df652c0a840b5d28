import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# block figures with a known answer: a 0.4 V threshold on 4 MOhm is 100 nA, and a 1 pF ramp rising at
# 0.08 V/us takes 80 nA, so k is 1.25 and the ramp takes 5 us of a 6 us tail
COMPARATOR = {"rise_mv": 3.0, "hysteresis_mv": 8.0, "delay_us": 3.5, "empty_mv": 45.0, "empty_delay_us": 0.3,
              "idle_na": 300.0, "awake_ua": 2.0}
ONESHOT = {"t_set": 30e-9, "v_th": 0.4, "slope": 0.08e6, "t_tail": 6e-6, "t_holdoff": 1.5e-3,
           "t_timeout": 28e-6, "t_ready": 0.5e-6, "r_t": 4e6, "c_t": 1e-12, "i_idle_a": 100e-9,
           "i_pulse_a": 70e-6}


class FiguresTest(unittest.TestCase):
    def test_reads_first_value_of_each_name(self):
        found = model_bench.figures(case("model_bench_log.txt"), ["trip_v", "width_us", "pulses"], "log")
        self.assertEqual(found, {"trip_v": 150.3978, "width_us": 11.8258, "pulses": 1.0})

    def test_failed_measure_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "width_us is not a number"):
            model_bench.figures(case("model_bench_log_failed.txt"), ["width_us"], "log")

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "empty_us was not measured"):
            model_bench.figures(case("model_bench_log.txt"), ["empty_us"], "log")

    def test_non_finite_figure_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "trip_v is nan"):
            model_bench.figures("trip_v = nan\n", ["trip_v"], "log")


class NetlistTest(unittest.TestCase):
    def test_extracted_devices(self):
        resistor, capacitor = model_bench.copies(case("model_bench_extracted.spice"))
        self.assertEqual(resistor, "xrt rtop 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=509.92999")
        self.assertEqual(capacitor, "xct ctop 0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5")

    def test_schematic_devices_and_continuation(self):
        resistor, capacitor = model_bench.copies(case("model_bench_schematic.spice"))
        self.assertEqual(resistor, "xrt rtop 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=510")
        self.assertEqual(capacitor, "xct ctop 0 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=21")

    def test_missing_device_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "no cap_mim_m3_1 on net ramp"):
            model_bench.copies("x1 thresh 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=510\n")


class SettingsTest(unittest.TestCase):
    def test_known_answer(self):
        values = model_bench.settings(COMPARATOR, ONESHOT)
        self.assertAlmostEqual(values["k"], 1.25, places=9)
        self.assertAlmostEqual(values["t_os"], 1e-6, places=15)
        self.assertAlmostEqual(values["v_rise"], 3e-3, places=12)
        self.assertAlmostEqual(values["v_hyst"], 8e-3, places=12)
        self.assertAlmostEqual(values["t_cmp"], 3.5e-6, places=15)
        self.assertAlmostEqual(values["t_empty_det"], 0.3e-6, places=15)
        self.assertAlmostEqual(values["i_idle"], 400e-9, places=15)
        self.assertAlmostEqual(values["i_pulse"], 72e-6, places=12)
        self.assertAlmostEqual(values["s_cmp"], 20e3 * 47 / 5877, places=6)

    def test_negative_setting_fails(self):
        oneshot = dict(ONESHOT, t_tail=4e-6)
        with self.assertRaisesRegex(model_bench.BenchError, "t_os came out negative"):
            model_bench.settings(COMPARATOR, oneshot)

    def test_written_file_reads_back(self):
        values = model_bench.settings(COMPARATOR, ONESHOT)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settings.txt")
            model_bench.write_settings(values, path, "tt")
            with open(path) as handle:
                lines = [line.split() for line in handle if not line.startswith("#")]
        self.assertEqual([name for name, _ in lines], model_bench.SETTINGS)
        self.assertAlmostEqual(float(dict(lines)["k"]), 1.25)


class ErrorTest(unittest.TestCase):
    def test_width_error_both_ways(self):
        self.assertAlmostEqual(model_bench.width_error_pct(12.6, 12.0), 5.0)
        self.assertAlmostEqual(model_bench.width_error_pct(11.4, 12.0), 5.0)
        self.assertAlmostEqual(model_bench.width_error_pct(12.0, 11.4), 100 * 0.6 / 11.4)

    def test_width_error_needs_a_width(self):
        with self.assertRaisesRegex(model_bench.BenchError, "transistor width"):
            model_bench.width_error_pct(12.0, 0.0)

    def test_delay_known_answer(self):
        # static level 1.203 V x 125 = 150.375 V; 150.475 V on a 20 V/ms ramp is 5 us later
        self.assertAlmostEqual(model_bench.delay_us(150.475, 3.0, 1 / 125), 5.0, places=9)
        self.assertAlmostEqual(model_bench.delay_us(150.275, 3.0, 1 / 125), -5.0, places=9)


class CommandTest(unittest.TestCase):
    def test_missing_environment_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_bench.py")],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not set: SIGNOFF_HEADER", result.stderr)
        self.assertNotIn("width_error_pct", result.stdout)


if __name__ == "__main__":
    unittest.main()
