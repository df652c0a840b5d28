import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import values  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


class ReadTest(unittest.TestCase):
    def test_places_are_split(self):
        read = values.read_values(case("plots_values.csv"))
        first = read[0]
        self.assertEqual((first.row, first.corner, first.condition, first.statistic, first.value, first.line),
                         ("trip_voltage", "tt", "", "3sigma of 30 samples", 148.5, 2))
        self.assertEqual(first.where, "tt, 3sigma of 30 samples")
        self.assertEqual(values.split_where("fast_hot vdd=3.0 sample 4"), ("fast_hot", "vdd=3.0 sample 4", ""))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(values.InputError, "cannot read .*values_absent.csv"):
            values.read_values(case("values_absent.csv"))

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(values.InputError, "values_empty.csv is empty"):
            values.read_values(case("values_empty.csv"))

    def test_other_header_fails(self):
        with self.assertRaisesRegex(values.InputError, "line 1: expected the column line row,where,value,unit,netlist"):
            values.read_values(case("values_other_header.csv"))

    def test_field_count_fails(self):
        with self.assertRaisesRegex(values.InputError, "line 3: 4 fields, expected 5"):
            values.read_values(case("values_short_line.csv"))

    def test_non_number_fails(self):
        with self.assertRaisesRegex(values.InputError, "line 7: '10.5.1' is not a number"):
            values.read_values(case("plots_values_garbled.csv"))

    def test_non_finite_fails(self):
        with self.assertRaisesRegex(values.InputError, "line 3: pulse_width is nan"):
            values.read_values(case("values_nonfinite.csv"))


if __name__ == "__main__":
    unittest.main()
