import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from icarus import assert_fails_without_tools, compile_command, tool  # noqa: E402

ROOT = os.path.dirname(HERE)
SOURCES = [os.path.join(ROOT, "model", "doubler.sv"), os.path.join(ROOT, "model", "tb_doubler.sv")]
SUMMARY = re.compile(r"^tb_doubler: (\d+) passed, (\d+) failed$")
TURN_SOURCES = [os.path.join(ROOT, "model", "doubler.sv"), os.path.join(ROOT, "model", "tb_doubler_turn.sv")]
PARAMETERS = ("c_node1", "c_min", "c_max", "v_diode", "c_node2", "c_node3", "r_leak")
STATE = ("phase", "v1", "v2", "v3", "hold")


def case(name):
    return os.path.join(HERE, "cases", name)


def read_case(name):
    values = {}
    with open(case(name)) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if words:
                values[words[0]] = words[1:]
    return values


def series(first, second):
    return first * second / (first + second) if first + second else Fraction(0)


class HalfCycle:
    """One turn of the doubler from the charge-conservation equations of its three islands.

    Node 1 holds c1 to ground, Ca joins nodes 1 and 2, Cb joins nodes 2 and 3, and nodes 2 and 3 hold
    c2 and c3 to ground. The islands keep their charges while the capacitors swap, and then each
    conducting diode ends at its drop, which with the island charges fixes every node.
    """

    def __init__(self, values):
        def exact(name, default="0"):
            return Fraction(values.get(name, [default])[0])

        self.c1, self.c_min, self.c_max = exact("c_node1"), exact("c_min"), exact("c_max")
        self.vd, self.c2, self.c3 = exact("v_diode"), exact("c_node2"), exact("c_node3")
        self.phase = int(values["phase"][0])
        self.loaded = [exact("v1"), exact("v2"), exact("v3")]
        self.conducting = set(values["conducting"])

        ca, cb = self.capacitors(self.phase)
        charges = self.islands(self.loaded, ca, cb)

        # leakage of node 1 with nodes 2 and 3 floating
        self.leak = Fraction(0)
        self.held = list(self.loaded)
        hold = float(exact("hold"))
        if hold > 0.0:
            capacitance = self.c1 + series(ca, self.c2 + series(cb, self.c3))
            decay = Fraction(math.exp(-hold / (float(exact("r_leak")) * float(capacitance))))
            charges[0] += capacitance * self.loaded[0] * (decay - 1)
            self.leak = capacitance * self.loaded[0] ** 2 * (1 - decay ** 2) / 2
            self.held = self.voltages(charges, ca, cb)

        self.new_phase = 3 - self.phase
        ca, cb = self.capacitors(self.new_phase)
        swapped = self.voltages(charges, ca, cb)
        self.work = self.energy(swapped, ca, cb) - self.energy(self.held, *self.capacitors(self.phase))
        self.swapped_forward = self.forward(swapped)
        self.turned, self.flows = self.settle(charges, ca, cb)
        self.diodes = sum((self.swapped_forward[k] + self.vd) * self.flows[k] / 2 for k in range(3))
        self.own_change = (self.energy(self.turned, ca, cb, own=True)
                           - self.energy(self.loaded, *self.capacitors(self.phase), own=True))
        self.delivered = self.c1 * (self.turned[0] ** 2 - self.loaded[0] ** 2) / 2 + self.leak

    def capacitors(self, phase):
        return (self.c_min, self.c_max) if phase == 1 else (self.c_max, self.c_min)

    def matrix(self, ca, cb):
        return [[self.c1 + ca, -ca, 0], [-ca, ca + cb + self.c2, -cb], [0, -cb, cb + self.c3]]

    def islands(self, v, ca, cb):
        return [sum(row[k] * v[k] for k in range(3)) for row in self.matrix(ca, cb)]

    def voltages(self, charges, ca, cb):
        matrix = self.matrix(ca, cb)

        def determinant(a):
            return (a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
                    + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]))

        whole = determinant(matrix)
        result = []
        for k in range(3):
            column = [row[:] for row in matrix]
            for j in range(3):
                column[j][k] = charges[j]
            result.append(determinant(column) / whole)
        return result

    def energy(self, v, ca, cb, own=False):
        stored = ca * (v[0] - v[1]) ** 2 + cb * (v[1] - v[2]) ** 2 + self.c2 * v[1] ** 2 + self.c3 * v[2] ** 2
        return (stored + (0 if own else self.c1 * v[0] ** 2)) / 2

    @staticmethod
    def forward(v):
        return [v[2] - v[0], v[1], -v[2]]

    def settle(self, charges, ca, cb):
        q1, q2, q3 = charges
        c1, c2, c3, vd = self.c1, self.c2, self.c3, self.vd
        if self.conducting == {"d1", "d2"}:
            # islands 1 and 3 together keep their charge, with node 2 at vd and node 3 at v1 + vd
            v2 = vd
            v1 = (q1 + q3 + (ca - c3) * vd) / (c1 + ca + cb + c3)
            v3 = v1 + vd
        elif self.conducting == {"d2"}:
            v2 = vd
            v1 = (q1 + ca * vd) / (c1 + ca)
            v3 = (q3 + cb * vd) / (cb + c3)
        elif self.conducting == {"d3"}:
            # islands 1 and 2 keep their charge, with node 3 at -vd
            v3 = -vd
            whole = (c1 + ca) * (ca + cb + c2) - ca * ca
            v1 = ((ca + cb + c2) * q1 + ca * (q2 - cb * vd)) / whole
            v2 = (ca * q1 + (c1 + ca) * (q2 - cb * vd)) / whole
        else:
            raise AssertionError(f"no closed form for diodes {sorted(self.conducting)}")
        v = [v1, v2, v3]
        after = self.islands(v, ca, cb)
        flows = [after[0] - q1, q2 - after[1], 0]
        flows[2] = after[2] - q3 + flows[0]
        return v, flows


def run_turn(folder, values):
    image = os.path.join(folder, "tb_doubler_turn.vvp")
    overrides = [f"-Ptb_doubler_turn.{name}={values[name][0]}" for name in PARAMETERS if name in values]
    built = subprocess.run(compile_command(image, TURN_SOURCES)[:1] + overrides + compile_command(image, TURN_SOURCES)[1:],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise AssertionError("iverilog could not build the turn testbench:\n" + built.stdout + built.stderr)
    plusargs = [f"+{name}={values[name][0]}" for name in STATE if name in values]
    result = subprocess.run([tool("vvp"), "-n", image] + plusargs, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError("the turn testbench failed:\n" + result.stdout + result.stderr)
    printed = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] in ("loaded", "held", "turned", "through", "energy"):
            printed[words[0]] = [float(word) for word in words[1:]]
    return printed


class HalfCycleTest(unittest.TestCase):
    CASES = ["doubler_doubling_node2_heavier.txt", "doubler_doubling_node3_heavier.txt",
             "doubler_copy_node2_heavier.txt", "doubler_copy_node3_heavier.txt", "doubler_leak.txt"]

    def assert_close(self, value, expected, scale, what):
        self.assertLessEqual(abs(value - float(expected)), 1e-9 * float(scale),
                             f"{what}: {value!r}, expected {float(expected)!r}")

    def test_known_answers(self):
        with tempfile.TemporaryDirectory(prefix="bennet_turn_") as folder:
            for name in self.CASES:
                with self.subTest(case=name):
                    values = read_case(name)
                    printed = run_turn(folder, values)
                    known = HalfCycle(values)
                    self.check_known(known)
                    self.check_model(known, printed)

    def check_known(self, known):
        # each conducting diode passes forward charge and every other stays within its drop
        forward = HalfCycle.forward(known.turned)
        for k, diode in enumerate(("d1", "d2", "d3")):
            if diode in known.conducting:
                self.assertGreater(known.flows[k], 0, diode)
                self.assertEqual(forward[k], known.vd, diode)
            else:
                self.assertEqual(known.flows[k], 0, diode)
                self.assertLessEqual(forward[k], known.vd, diode)
                self.assertLessEqual(HalfCycle.forward(known.held)[k], known.vd, diode)
        self.assertEqual(known.work, known.own_change + known.diodes + known.delivered)

    def check_model(self, known, printed):
        volts = 1 + max(abs(v) for v in known.loaded + known.turned)
        self.assertEqual(printed["loaded"][0], known.phase)
        self.assertEqual(printed["turned"][0], known.new_phase)
        for label, expected in (("loaded", known.loaded), ("held", known.held), ("turned", known.turned)):
            for k in range(3):
                self.assert_close(printed[label][k + 1], expected[k], volts, f"{label} node {k + 1}")

        charge = max(abs(flow) for flow in known.flows)
        for k in range(3):
            self.assert_close(printed["through"][k], known.flows[k], charge, f"charge through D{k + 1}")

        work, diodes, leak, own_change, delivered, unaccounted = printed["energy"]
        energy = max(abs(known.work), abs(known.diodes), abs(known.own_change), abs(known.delivered))
        for value, expected, what in ((work, known.work, "work"), (diodes, known.diodes, "diode losses"),
                                      (leak, known.leak, "leakage"), (own_change, known.own_change, "stored"),
                                      (delivered, known.delivered, "delivered to node 1"), (unaccounted, 0, "unaccounted")):
            self.assert_close(value, expected, energy, what)

    def test_parasitic_order_matters(self):
        # node 2's capacitance is held at the drop by D2 and drops out of node 1, node 3's does not
        first = HalfCycle(read_case("doubler_doubling_node2_heavier.txt"))
        second = HalfCycle(read_case("doubler_doubling_node3_heavier.txt"))
        self.assertLess(second.turned[0], first.turned[0])
        self.assertLess(second.flows[0], first.flows[0])


class DoublerTest(unittest.TestCase):
    def test_testbench_passes(self):
        simulator = tool("vvp")
        with tempfile.TemporaryDirectory(prefix="bennet_doubler_") as folder:
            image = os.path.join(folder, "tb_doubler.vvp")
            built = subprocess.run(compile_command(image, SOURCES), capture_output=True, text=True)
            self.assertEqual(built.returncode, 0,
                             "iverilog could not build the testbench:\n" + built.stdout + built.stderr)
            result = subprocess.run([simulator, "-n", image], capture_output=True, text=True)

        output = result.stdout + result.stderr
        lines = result.stdout.strip().splitlines()
        self.assertTrue(lines, output)
        self.assertNotIn("FAIL", output)
        summary = SUMMARY.match(lines[-1])
        self.assertIsNotNone(summary, output)
        self.assertEqual(summary.group(2), "0", output)
        self.assertGreater(int(summary.group(1)), 0)
        self.assertEqual(int(summary.group(1)), sum(line.startswith("PASS ") for line in lines))
        self.assertEqual(result.returncode, 0, output)


class ToolTest(unittest.TestCase):
    def test_missing_tool_fails_rather_than_skips(self):
        assert_fails_without_tools(self, DoublerTest)
        assert_fails_without_tools(self, HalfCycleTest)


if __name__ == "__main__":
    unittest.main()
