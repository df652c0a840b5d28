import os
import re
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from icarus import assert_fails_without_tools, compile_command, tool  # noqa: E402

ROOT = os.path.dirname(HERE)
SOURCES = [os.path.join(ROOT, "model", "doubler.sv"), os.path.join(ROOT, "model", "tb_doubler.sv")]
SUMMARY = re.compile(r"^tb_doubler: (\d+) passed, (\d+) failed$")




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


if __name__ == "__main__":
    unittest.main()
