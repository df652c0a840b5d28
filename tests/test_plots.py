import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plots  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "plots.py")


def case(name):
    return os.path.join(HERE, "cases", name)


def figures(name):
    return plots.corner_figures(plots.read_values(case(name)))


def shot(name):
    return plots.shot_trace(plots.read_raw(case(name)), name)


class ValuesTest(unittest.TestCase):
    def test_known_figures(self):
        result = figures("plots_values.csv")
        self.assertEqual(list(result.width), ["tt", "fast_hot"])
        self.assertEqual(result.width["tt"].value, 12.0)
        self.assertEqual(result.width["fast_hot"].value, 10.5)
        self.assertEqual(result.width_low["tt"].value, 12.2)
        self.assertEqual(result.width_high["tt"].value, 11.8)
        self.assertEqual(result.width_silicon["fast_hot"].value, 10.1)
        self.assertEqual(result.quiescent["fast_hot"].value, 0.56)
        self.assertEqual(result.model_error["tt"].value, 1.5)
        self.assertEqual(result.model_error["fast_hot"].value, 3.0)
        self.assertEqual(result.netlists["pulse_width"], {"schematic"})

    def test_spread_ends_by_value_in_both_orders(self):
        result = figures("plots_values.csv")
        # tt is listed low first and fast_hot high first, for both rows
        self.assertEqual((result.trip["tt"].low, result.trip["tt"].high), (148.5, 151.25))
        self.assertEqual((result.trip["fast_hot"].low, result.trip["fast_hot"].high), (147.0, 152.75))
        self.assertEqual((result.width_spread["tt"].low, result.width_spread["tt"].high), (11.75, 12.25))
        self.assertEqual((result.width_spread["fast_hot"].low, result.width_spread["fast_hot"].high), (10.25, 10.75))
        self.assertEqual(result.trip["tt"].samples, 30)

    def test_rows_with_conditions_are_kept_apart(self):
        values = plots.read_values(case("plots_values.csv"))
        startup = [value for value in values if value.row == "startup_time"][0]
        self.assertEqual((startup.corner, startup.condition, startup.statistic), ("tt", "vdd=3.0", ""))
        sample = [value for value in values if value.row == "fire_once_samples"][0]
        self.assertEqual((sample.corner, sample.condition), ("tt", "sample 1"))

    def test_missing_model_row_is_none_not_zero(self):
        result = figures("plots_values_no_model.csv")
        self.assertIsNone(result.model_error)
        self.assertEqual(result.width["tt"].value, 12.0)

    def test_missing_row_fails(self):
        with self.assertRaisesRegex(plots.InputError, "quiescent_every_corner"):
            figures("plots_values_no_quiescent.csv")

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(plots.InputError, "supply_low_width has no value at fast_hot"):
            figures("plots_values_no_corner.csv")

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(plots.InputError, "line 7: '10.5.1'"):
            figures("plots_values_garbled.csv")

    def test_single_spread_end_fails(self):
        with self.assertRaisesRegex(plots.InputError, "trip_voltage has 1 3-sigma ends at fast_hot"):
            figures("plots_values_one_end.csv")

    def test_wrong_unit_fails(self):
        with self.assertRaisesRegex(plots.InputError, "supply_high_width at tt is in 'ns'"):
            figures("plots_values_wrong_unit.csv")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.InputError, "cannot read"):
            plots.read_values(case("plots_values_absent.csv"))

    def test_other_columns_fail(self):
        with self.assertRaisesRegex(plots.InputError, "column line"):
            plots.read_values(case("plots_harvest.csv"))


class SourceTest(unittest.TestCase):
    def test_extracted_cells(self):
        text = "* The cells of bench trip\n* comparator, extracted by Magic\nX0 a b c\n* oneshot, extracted by Magic\n* bias\n"
        self.assertEqual(plots.extracted_cells(text), ["comparator", "oneshot"])
        self.assertEqual(plots.extracted_cells("* bias\n* driver\n"), [])

    def test_source_text(self):
        self.assertEqual(plots.source_text({"schematic"}, []), "schematic")
        self.assertEqual(plots.source_text({"schematic"}, ["comparator", "oneshot"]),
                         "schematic netlist, comparator and oneshot extracted")


class RawTest(unittest.TestCase):
    def test_vectors_in_order(self):
        raw = plots.read_raw(case("plots_shot_raw.txt"))
        self.assertEqual(len(raw), 1)
        vectors = raw[0].vectors
        self.assertEqual(list(vectors), ["time", "v(node1)", "v(sense)", "v(gate)", "i(vdd)", "v(count)"])
        self.assertAlmostEqual(vectors["time"][1], 10e-6)
        self.assertAlmostEqual(vectors["time"][-1], 60e-6)
        self.assertEqual(vectors["v(node1)"][3], 125.0)
        self.assertEqual(vectors["v(sense)"][3], 1.0)
        self.assertEqual(vectors["v(gate)"][5], 4.0)
        self.assertEqual(vectors["i(vdd)"][0], -4e-7)

    def test_shot_window(self):
        result = shot("plots_shot_raw.txt")
        self.assertAlmostEqual(result.rise_s, 30e-6)
        self.assertAlmostEqual(result.width_us, 12.0)
        self.assertAlmostEqual(result.trip_v, 150.0)
        self.assertEqual([round(time, 6) for time in result.time_us], [-5.0, -1.0, 1.0, 5.0, 11.0, 13.0, 20.0])
        self.assertEqual(list(result.node1), [125.0, 145.0, 155.0, 80.0, 0.0, 0.0, 0.0])
        self.assertAlmostEqual(result.sense[0], 1.0)
        self.assertEqual(list(result.gate), [0.0, 0.0, 4.0, 4.0, 4.0, 0.0, 0.0])

    def test_write_command_layout(self):
        raw = plots.read_raw(case("plots_shot_written_raw.txt"))
        self.assertEqual(list(raw[0].vectors), ["time", "v(node1)", "v(sense)", "v(gate)"])
        result = shot("plots_shot_written_raw.txt")
        self.assertAlmostEqual(result.rise_s, 30e-6)
        self.assertAlmostEqual(result.width_us, 12.0)
        self.assertEqual(list(result.node1), [125.0, 145.0, 155.0, 80.0, 0.0, 0.0, 0.0])

    def test_truncated_fails(self):
        with self.assertRaisesRegex(plots.InputError, "ends at point 10 of 12"):
            plots.read_raw(case("plots_shot_truncated_raw.txt"))

    def test_garbled_fails(self):
        with self.assertRaisesRegex(plots.InputError, "line 40: '1.16e\\+00.5'"):
            plots.read_raw(case("plots_shot_garbled_raw.txt"))

    def test_missing_vector_fails(self):
        with self.assertRaisesRegex(plots.InputError, "no vector v\\(gate\\)"):
            shot("plots_shot_no_gate_raw.txt")

    def test_other_file_fails(self):
        with self.assertRaisesRegex(plots.InputError, "not a header line"):
            plots.read_raw(case("plots_values.csv"))


class TimingTest(unittest.TestCase):
    def timing(self, name):
        return plots.timing_trace(plots.read_raw(case(name)), name)

    def test_known_edges(self):
        result = self.timing("plots_timing_raw.txt")
        self.assertAlmostEqual(result.width_us, 12.0)
        self.assertAlmostEqual(result.empty_us, 6.4)
        self.assertAlmostEqual(result.supply, 3.6)
        self.assertEqual([round(time, 6) for time in result.time_us], [-1.0, -0.5, 0.5, 6.0, 6.8, 11.5, 12.5])

    def test_lanes_in_order(self):
        result = self.timing("plots_timing_raw.txt")
        self.assertEqual([label for label, _, _ in result.lanes],
                         ["node 1 (V)", "sense (V)", "trip", "pulse and\ngate (dashed)", "empty", "clear"])
        label, traces, analog = result.lanes[3]
        self.assertEqual([name for name, _ in traces], ["v(xdut.xblotrig.pulse)", "v(gate)"])
        self.assertFalse(analog)
        self.assertEqual(list(traces[1][1]), [0.0, 0.0, 3.6, 3.6, 3.6, 3.6, 0.0])
        self.assertEqual(list(result.lanes[5][1][0][1]), [0.0, 0.0, 0.0, 0.0, 3.6, 3.6, 0.0])

    def test_missing_vector_fails(self):
        with self.assertRaisesRegex(plots.InputError, "no vector v\\(xdut.xblotrig.clear\\), which the timing"):
            self.timing("plots_timing_no_clear_raw.txt")

    def test_chain_without_block_nets_fails(self):
        with self.assertRaisesRegex(plots.InputError, "no vector v\\(xdut.xblotrig.trip\\), v\\(xdut.xblotrig.pulse\\), "
                                    "v\\(xdut.xblotrig.empty\\), v\\(xdut.xblotrig.clear\\)"):
            self.timing("plots_shot_raw.txt")


class HarvestTest(unittest.TestCase):
    def test_known_series(self):
        result = plots.read_harvest(case("plots_harvest.csv"))
        self.assertEqual(list(result.time), [0.05, 0.1, 0.15, 0.2, 0.25, 0.3])
        self.assertEqual(list(result.peak), [50.0, 100.0, 151.0, 60.0, 120.0, 152.0])
        self.assertEqual([round(charge, 9) for charge in result.battery_uc], [0.0, 0.0, 10.0, 10.0, 10.0, 22.0])
        self.assertAlmostEqual(result.controller_uc[-1], 0.14)
        self.assertEqual(result.shots, 2)
        self.assertEqual(result.params, "tests/cases/model_params.txt")

    def test_unended_run_fails(self):
        with self.assertRaisesRegex(plots.InputError, "without its end mark"):
            plots.read_harvest(case("plots_harvest_unended.csv"))

    def test_nonfinite_fails(self):
        with self.assertRaisesRegex(plots.InputError, "not finite"):
            plots.read_harvest(case("plots_harvest_nonfinite.csv"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.InputError, "cannot read"):
            plots.read_harvest(case("plots_harvest_absent.csv"))


class CommandTest(unittest.TestCase):
    def run_tool(self, values, shot_name, harvest):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, TOOL, "--values", case(values), "--shot", case(shot_name),
                                     "--harvest", case(harvest), "--out", folder], capture_output=True, text=True)
            return result, os.listdir(folder)

    def test_missing_input_draws_nothing(self):
        result, written = self.run_tool("plots_values.csv", "plots_shot_absent_raw.txt", "plots_harvest.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)
        self.assertEqual(written, [])

    def test_missing_row_draws_nothing(self):
        result, written = self.run_tool("plots_values_no_quiescent.csv", "plots_shot_raw.txt", "plots_harvest.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("row quiescent_every_corner is not in the values", result.stderr)
        self.assertEqual(written, [])


if __name__ == "__main__":
    unittest.main()
