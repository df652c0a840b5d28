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
BOARD = os.path.join(ROOT, "model", "board.sv")
BENCH = os.path.join(ROOT, "model", "tb_board.sv")
SUMMARY = re.compile(r"^tb_board: (\d+) passed, (\d+) failed$")

# the clamp of reverse inductor current, and the sign it had before it was fixed
FIXED = "      q_node += 0.5 * i_inductor * h;\n"
OLD = "      q_node -= 0.5 * i_inductor * h;\n"


def run_bench(folder, board):
    image = os.path.join(folder, "tb_board.vvp")
    built = subprocess.run(compile_command(image, [board, BENCH]), capture_output=True, text=True)
    if built.returncode != 0:
        raise AssertionError("iverilog could not build the testbench:\n" + built.stdout + built.stderr)
    return subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True)


class BoardTest(unittest.TestCase):
    def test_testbench_passes(self):
        with tempfile.TemporaryDirectory(prefix="board_") as folder:
            result = run_bench(folder, BOARD)

        output = result.stdout + result.stderr
        lines = result.stdout.strip().splitlines()
        self.assertTrue(lines, output)
        self.assertNotIn("FAIL", output)
        summary = SUMMARY.match(lines[-1])
        self.assertIsNotNone(summary, output)
        self.assertEqual(summary.group(2), "0", output)
        self.assertEqual(int(summary.group(1)), sum(line.startswith("PASS ") for line in lines))
        self.assertIn("PASS a shot from 5.0 V ends in reverse inductor current", lines)
        self.assertEqual(result.returncode, 0, output)

    def test_old_sign_fails(self):
        with open(BOARD) as handle:
            text = handle.read()
        self.assertEqual(text.count(FIXED), 1)

        with tempfile.TemporaryDirectory(prefix="board_old_sign_") as folder:
            board = os.path.join(folder, "board.sv")
            with open(board, "w") as handle:
                handle.write(text.replace(FIXED, OLD))
            result = run_bench(folder, board)

        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
        self.assertEqual(len(failed), 4, output)
        for line in failed:
            self.assertRegex(line, r"^FAIL node 1's charge ledger closes after the shot from \d\.\d V")


class ToolTest(unittest.TestCase):
    def test_missing_tool_fails_rather_than_skips(self):
        assert_fails_without_tools(self, BoardTest)


if __name__ == "__main__":
    unittest.main()
