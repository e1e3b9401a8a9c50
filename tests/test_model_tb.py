import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
PARAMETERS = MODEL / "nominal_tt.txt"
WALL_LIMIT_S = 600

LANDING = "first divided edge beyond 0.25 ns"


def sources():
    package = MODEL / "caiq_model_pkg.sv"
    others = sorted(path for path in MODEL.glob("*.sv") if path != package)
    return [package] + others


class ModelTestbench(unittest.TestCase):
    """model/tb_model.sv in Icarus on the nominal typical figures."""

    @classmethod
    def setUpClass(cls):
        cls.directory = tempfile.TemporaryDirectory()
        binary = pathlib.Path(cls.directory.name) / "tb_model.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources()],
                                  capture_output=True, text=True)
        cls.compile_log = compiled.stdout + compiled.stderr
        cls.compiled = compiled.returncode == 0
        cls.log = ""
        if cls.compiled:
            run = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMETERS}"], cwd=cls.directory.name,
                                 capture_output=True, text=True, timeout=WALL_LIMIT_S)
            cls.log = run.stdout + run.stderr

    @classmethod
    def tearDownClass(cls):
        cls.directory.cleanup()

    def failures(self):
        return [line[len("tb_model: "):] for line in self.log.splitlines()
                if line.startswith("tb_model: ") and line.strip() not in ("tb_model: PASS", "tb_model: FAIL")]

    def test_every_other_check_passes(self):
        self.assertTrue(self.compiled, self.compile_log)
        self.assertIn("closed-loop -3 dB bandwidth", self.log, self.log[-2000:])
        self.assertEqual(set(self.failures()) - {LANDING}, set(), self.log[-2000:])
        fatal = re.findall(r"FATAL: .*?: (.*)$", self.log, re.MULTILINE)
        self.assertTrue(set(fatal) <= {"tb_model: FAIL"}, fatal)

    def test_landing(self):
        self.assertTrue(self.compiled, self.compile_log)
        self.assertNotIn(LANDING, self.failures())
        self.assertIn("tb_model: PASS", self.log)


if __name__ == "__main__":
    unittest.main()
