import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bench_times  # noqa: E402
from benchlib import sim  # noqa: E402


def cpu_line(seconds):
    return sim.CPU_LINE.format(total=seconds, user=seconds * 0.9, system=seconds * 0.1)


def make_run(root, bench, corner, start, end, log=None):
    run = pathlib.Path(root) / bench / corner
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* header\n")
    (run / "command.log").write_text("x = 1\n" + (cpu_line(end - start) if log is None else log) + "\n")
    os.utime(run / "header.spice", (start, start))
    os.utime(run / "command.log", (end, end))


class Times(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "loop", "tt", 1000.0, 1900.0, log=cpu_line(1750.4))
            make_run(root, "vco", "slow", 1000.0, 1450.0, log=cpu_line(610.0))
            times = bench_times.run_times(root)
        self.assertAlmostEqual(times[("loop", "tt")][0], 900.0)
        self.assertAlmostEqual(times[("loop", "tt")][1], 1750.4)
        self.assertAlmostEqual(times[("vco", "slow")][0], 450.0)
        self.assertAlmostEqual(times[("vco", "slow")][1], 610.0)
        self.assertAlmostEqual(bench_times.total_cpu(times), 2360.4)

    def test_cpu_line_as_the_benches_print_it(self):
        self.assertAlmostEqual(bench_times.cpu_seconds(cpu_line(83.4) + "\n"), 83.4)
        self.assertAlmostEqual(bench_times.cpu_seconds("a = 1\n" + cpu_line(4.0) + "\nb = 2\n"), 4.0)

    def test_slowest_both_orders(self):
        first = {("a", "tt"): (5.0, 70.0), ("b", "tt"): (9.0, 30.0)}
        second = {("b", "tt"): (9.0, 30.0), ("a", "tt"): (5.0, 70.0)}
        for times in (first, second):
            self.assertEqual(bench_times.slowest(times)[0], ("b", "tt"))
            self.assertEqual(bench_times.slowest(times, column=1)[0], ("a", "tt"))

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(bench_times.TimesError):
                bench_times.run_times(root)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "pfd", "fast", 1000.0, 1100.0)
            (pathlib.Path(root) / "pfd" / "fast" / "command.log").unlink()
            with self.assertRaises(bench_times.TimesError):
                bench_times.run_times(root)

    def test_reversed_times_fail(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "pfd", "fast", 2000.0, 1000.0, log=cpu_line(10.0))
            with self.assertRaises(bench_times.TimesError):
                bench_times.run_times(root)

    def test_missing_cpu_line_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "vco", "tt", 1000.0, 1100.0, log="f_min_ghz = 3.6")
            with self.assertRaises(bench_times.TimesError):
                bench_times.run_times(root)

    def test_garbled_cpu_line_fails(self):
        for garbled in ("# cpu of this bench run: 1x2.5 s (user 1 s)",
                        "# cpu of this bench run:  s (user 1 s)",
                        "# cpu of this bench run: nan s (user 1 s)",
                        "# cpu of this bench run: -4.0 s (user 1 s)"):
            with tempfile.TemporaryDirectory() as root:
                make_run(root, "vco", "tt", 1000.0, 1100.0, log=garbled)
                with self.assertRaises(bench_times.TimesError, msg=garbled):
                    bench_times.run_times(root)


if __name__ == "__main__":
    unittest.main()
