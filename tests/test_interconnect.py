import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import interconnect  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def folder(name):
    return os.path.join(CASES, f"interconnect_{name}")


def run_main(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = interconnect.main(list(args))
    return code, out.getvalue(), err.getvalue()


def wires(name):
    with open(os.path.join(folder(name), "top.spice")) as handle:
        ports, instances = interconnect.schematic(handle.readlines(), "top")
    with open(os.path.join(folder(name), "wired.spice")) as handle:
        return instances, interconnect.wires(handle.readlines(), "top_wired", "top", ports, instances)


def measure(name):
    instances, wires_found = wires(name)
    cells = {}
    for cell in ("a", "b", "top"):
        with open(os.path.join(folder(name), "extracted", f"{cell}.spice")) as handle:
            cells[cell] = handle.readlines()
    top = cells.pop("top")
    return interconnect.measure(top, "top", cells, instances, [net for _, net, _, _ in wires_found])


class Measure(unittest.TestCase):
    def test_known_answer(self):
        values = measure("known")
        self.assertAlmostEqual(values["mid"], 2.75e-15)
        self.assertAlmostEqual(values["in"], 2.0e-15)

    def test_both_orders(self):
        self.assertEqual(set(measure("reversed")), {"mid", "in"})
        for net, value in measure("known").items():
            self.assertAlmostEqual(measure("reversed")[net], value)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            measure("garbled")

    def test_missing_net_fails(self):
        with self.assertRaises(ValueError):
            interconnect.measure([".subckt top a b\n", "C0 a b 1f\n", ".ends\n"], "top", {}, [], ["mid"])

    def test_inner_and_port_nets(self):
        _, found = wires("known")
        self.assertEqual([(name, net, reference) for name, net, reference, _ in found],
                         [("cwmid", "mid", "vss"), ("cwin", "in", "vdd")])

    def test_wrapper_without_wires_fails(self):
        ports, instances = interconnect.schematic([".subckt top a\n", "xa a n a\n", ".ends\n"], "top")
        with self.assertRaises(ValueError):
            interconnect.wires([".subckt w a\n", "xt a top\n", ".ends\n"], "w", "top", ports, instances)

    def test_unknown_inner_net_fails(self):
        ports, instances = interconnect.schematic([".subckt top a\n", "xa a n a\n", ".ends\n"], "top")
        with self.assertRaises(ValueError):
            interconnect.wires([".subckt w a\n", "xt a top\n", "c1 xt.m a 1f\n", ".ends\n"], "w", "top", ports, instances)

    def test_node_outside_the_instance_fails(self):
        ports, instances = interconnect.schematic([".subckt top a\n", "xa a n a\n", ".ends\n"], "top")
        with self.assertRaises(ValueError):
            interconnect.wires([".subckt w a\n", "xt a top\n", "c1 n a 1f\n", ".ends\n"], "w", "top", ports, instances)

    def test_capacitor_in_the_drawn_schematic_fails(self):
        with self.assertRaises(ValueError):
            interconnect.schematic([".subckt top a\n", "xa a n a\n", "c1 n a 1f\n", ".ends\n"], "top")


class Command(unittest.TestCase):
    def args(self, name, *more):
        return [os.path.join(folder(name), "top.spice"), "--cell", "top",
                "--wires", os.path.join(folder(name), "wired.spice"), "--wrapper", "top_wired",
                "--extracted", os.path.join(folder(name), "extracted"), *more]

    def test_table(self):
        code, out, _ = run_main(*self.args("known"))
        self.assertEqual(code, 0)
        self.assertIn("| cwmid | mid | vss | 2.8 fF | 10f |", out)
        self.assertIn("| cwin | in | vdd | 2.0 fF | 3f |", out)

    def test_write(self):
        with tempfile.TemporaryDirectory() as work:
            shutil.copytree(folder("known"), work, dirs_exist_ok=True)
            path = os.path.join(work, "wired.spice")
            code, _, _ = run_main(os.path.join(work, "top.spice"), "--cell", "top", "--wires", path,
                                  "--wrapper", "top_wired", "--extracted", os.path.join(work, "extracted"), "--write")
            self.assertEqual(code, 0)
            with open(path) as handle:
                text = handle.read()
        self.assertIn("cwmid xtop.mid vss 2.8f\ncwin in vdd 2.0f\n", text)
        self.assertIn("\n".join(interconnect.COMMENT) + "\ncwmid", text)
        self.assertNotIn("estimates", text)
        self.assertTrue(text.startswith(".subckt top_wired vdd vss in out\nxtop vdd vss in out top\n\n"))
        self.assertTrue(text.endswith(".ends top_wired\n"))

    def test_garbled_file_fails(self):
        code, _, err = run_main(*self.args("garbled"))
        self.assertEqual(code, 2)
        self.assertIn("unreadable capacitance", err)

    def test_negative_wire_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as work:
            shutil.copytree(folder("negative"), work, dirs_exist_ok=True)
            path = os.path.join(work, "wired.spice")
            code, _, err = run_main(os.path.join(work, "top.spice"), "--cell", "top", "--wires", path,
                                    "--wrapper", "top_wired", "--extracted", os.path.join(work, "extracted"), "--write")
            with open(path) as handle:
                text = handle.read()
        self.assertEqual(code, 1)
        self.assertIn("mid", err)
        self.assertIn("cwmid xtop.mid vss 10f", text)

    def test_missing_extraction_fails(self):
        code, _, _ = run_main(os.path.join(folder("known"), "top.spice"), "--cell", "top",
                              "--wires", os.path.join(folder("known"), "wired.spice"), "--wrapper", "top_wired",
                              "--extracted", CASES)
        self.assertEqual(code, 2)


if __name__ == "__main__":
    unittest.main()
