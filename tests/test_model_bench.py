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


# block figures with a known answer: R_t is 0.3 V over 75 nA, 4 MOhm; 0.4 V on it is 100 nA. The charge
# copy gives 96 nA at 0.125 V, so 1.2 pF charges at 0.08 V/us, and 100, 80 and 100 nA at the quarter
# points, a harmonic mean of 1200/13 nA: the ratio is 13/12 and the ramp takes 5.2 us.
BIAS = {"sg_rise_v": 2.65, "sg_fall_v": 2.3}
COMPARATOR = {"rise_mv": 3.0, "hysteresis_mv": 8.0, "delay_us": 3.5, "empty_mv": 45.0, "empty_delay_us": 0.3,
              "idle_na": 300.0, "awake_ua": 2.0}
ONESHOT = {"t_set": 30e-9, "v_th": 0.4, "slope": 0.08e6, "t_tail": 6e-6, "t_holdoff": 1.5e-3,
           "t_timeout": 28e-6, "t_ready_rise": 80e-6, "r_t": 4e6, "c_t": 1e-12, "i_idle_a": 100e-9,
           "i_pulse_a": 70e-6}
PARTS = {"armed_v": 3.6, "gate_v": 3.6, "i_c0": 96e-9, "i_c1": 100e-9, "i_c2": 80e-9, "i_c3": 100e-9,
         "v_thresh": 0.4, "i_rt": -75e-9, "t_os": 0.9e-6}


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
        values = model_bench.settings(BIAS, COMPARATOR, ONESHOT, PARTS, 3.6)
        self.assertAlmostEqual(values["r_t"], 4e6, places=3)
        self.assertAlmostEqual(values["ratio"], 13 / 12, places=9)
        self.assertAlmostEqual(values["c_ramp"], 0.2e-12, places=20)
        self.assertAlmostEqual(values["ratio"] * values["r_t"] * (values["c_t"] + values["c_ramp"]), 5.2e-6,
                               places=15)
        self.assertAlmostEqual(values["t_os"], 0.9e-6, places=15)
        self.assertAlmostEqual(values["t_ready"], 80e-6 - 100e-6 * 2.65 / 3.6, places=15)
        self.assertAlmostEqual(values["v_good_rise"], 2.65)
        self.assertAlmostEqual(values["v_good_fall"], 2.3)
        self.assertAlmostEqual(values["v_rise"], 3e-3, places=12)
        self.assertAlmostEqual(values["v_hyst"], 8e-3, places=12)
        self.assertAlmostEqual(values["t_cmp"], 3.5e-6, places=15)
        self.assertAlmostEqual(values["t_empty_det"], 0.3e-6, places=15)
        self.assertAlmostEqual(values["i_idle"], 400e-9, places=15)
        self.assertAlmostEqual(values["i_pulse"], 72e-6, places=12)
        self.assertAlmostEqual(values["s_cmp"], 20e3 * 47 / 5877, places=6)

    def test_negative_setting_fails(self):
        parts = dict(PARTS, i_c0=50e-9)
        with self.assertRaisesRegex(model_bench.BenchError, "c_ramp came out negative"):
            model_bench.settings(BIAS, COMPARATOR, ONESHOT, parts, 3.6)

    def test_dead_charge_copy_fails(self):
        parts = dict(PARTS, i_c2=0.0)
        with self.assertRaisesRegex(model_bench.BenchError, "not all positive"):
            model_bench.settings(BIAS, COMPARATOR, ONESHOT, parts, 3.6)

    def test_written_file_reads_back(self):
        values = model_bench.settings(BIAS, COMPARATOR, ONESHOT, PARTS, 3.6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settings.txt")
            model_bench.write_settings(values, path, "tt")
            with open(path) as handle:
                lines = [line.split() for line in handle if not line.startswith("#")]
        self.assertEqual([name for name, _ in lines], model_bench.SETTINGS)
        self.assertAlmostEqual(float(dict(lines)["ratio"]), 13 / 12, places=5)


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
