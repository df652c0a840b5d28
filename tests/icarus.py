import os
import shutil
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(os.path.dirname(HERE), "model")
TOOLS = ("iverilog", "vvp")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH, so the model cannot be checked")
    return path


def compile_command(image, sources):
    return [tool("iverilog"), "-g2012", "-I", MODEL, "-o", image] + sources


def assert_fails_without_tools(test, case):
    # every test of case must fail, not skip, when either Icarus tool is missing
    for missing in TOOLS:
        present = [name for name in TOOLS if name != missing]
        with test.subTest(missing=missing), tempfile.TemporaryDirectory() as folder:
            for name in present:
                os.symlink(tool(name), os.path.join(folder, name))
            suite = unittest.defaultTestLoader.loadTestsFromTestCase(case)
            result = unittest.TestResult()
            with mock.patch.dict(os.environ, {"PATH": folder}):
                suite.run(result)
            test.assertFalse(result.wasSuccessful())
            test.assertEqual(result.skipped, [])
            reported = "".join(trace for _, trace in result.errors + result.failures)
            test.assertIn(f"{missing} is not on PATH", reported)
