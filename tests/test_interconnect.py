import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import interconnect  # noqa: E402


class TreeLength(unittest.TestCase):
    def test_two_ports(self):
        self.assertAlmostEqual(interconnect.tree_length([(0, 0), (30, 40)]), 70.0)

    def test_three_ports_in_any_order(self):
        points = [(0, 0), (100, 0), (100, 50)]
        for order in (points, points[::-1], [points[1], points[0], points[2]]):
            self.assertAlmostEqual(interconnect.tree_length(order), 150.0)

    def test_one_port_fails(self):
        with self.assertRaises(ValueError):
            interconnect.tree_length([(0, 0)])


class Estimate(unittest.TestCase):
    NETS = {"trip": [("comparator", "trip"), ("oneshot", "trip")], "pulse": [("oneshot", "pulse"), ("driver", "in")]}

    def test_known_answer(self):
        labels = {("comparator", "trip"): (10, 20), ("oneshot", "trip"): (210, 70),
                  ("oneshot", "pulse"): (300, 5), ("driver", "in"): (320, 5)}
        rows = interconnect.estimate(labels, self.NETS)
        self.assertEqual([row[0] for row in rows], ["trip", "pulse"])
        self.assertAlmostEqual(rows[0][2], 250.0)
        self.assertAlmostEqual(rows[0][3], 25.0)
        self.assertAlmostEqual(rows[1][3], 2.0)

    def test_missing_port_fails(self):
        with self.assertRaises(ValueError):
            interconnect.estimate({("comparator", "trip"): (0, 0)}, self.NETS)


if __name__ == "__main__":
    unittest.main()
