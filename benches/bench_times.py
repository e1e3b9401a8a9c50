#!/usr/bin/env python3
"""Wall and CPU time of each bench run of a signoff configuration, from its run folders."""
import math
import pathlib
import re
import sys

# the line that benchlib.sim prints as a bench ends
CPU_PATTERN = re.compile(r"^# cpu of this bench run: (\S*) s\b", re.MULTILINE)


class TimesError(RuntimeError):
    pass


def cpu_seconds(log_text, run="log"):
    """CPU seconds from a bench's last cpu line; a missing or unreadable one fails."""
    found = CPU_PATTERN.findall(log_text)
    if not found:
        raise TimesError(f"{run}: no cpu line in its command.log")
    try:
        seconds = float(found[-1])
    except ValueError as error:
        raise TimesError(f"{run}: unreadable cpu time {found[-1]!r}") from error
    if not math.isfinite(seconds) or seconds < 0:
        raise TimesError(f"{run}: cpu time {found[-1]} is not a time")
    return seconds


def run_times(spec_folder):
    """{(bench, corner): (wall seconds, cpu seconds)}; wall runs from the header written at
    a run's start to its last log."""
    spec_folder = pathlib.Path(spec_folder)
    runs = sorted(path for path in spec_folder.glob("*/*") if path.is_dir())
    if not runs:
        raise TimesError(f"no bench runs under {spec_folder}")
    times = {}
    for run in runs:
        header = run / "header.spice"
        log = run / "command.log"
        if not header.exists() or not log.exists():
            raise TimesError(f"{run} has no header.spice or command.log")
        seconds = log.stat().st_mtime - header.stat().st_mtime
        if seconds < 0:
            raise TimesError(f"{run}: its log is older than its header")
        times[(run.parent.name, run.name)] = (seconds, cpu_seconds(log.read_text(errors="replace"), run))
    return times


def slowest(times, column=0):
    """The run with the largest wall (column 0) or cpu (column 1) time."""
    if not times:
        raise TimesError("no times")
    return max(times.items(), key=lambda item: item[1][column])


def total_cpu(times):
    return sum(cpu for _, cpu in times.values())


def main(spec_folder):
    times = run_times(spec_folder)
    print(f"{'bench':<10} {'corner':<8} {'wall s':>8} {'cpu s':>8}")
    for (bench, corner), (wall, cpu) in sorted(times.items()):
        print(f"{bench:<10} {corner:<8} {wall:8.0f} {cpu:8.0f}")
    (bench, corner), (wall, _) = slowest(times)
    print(f"slowest bench run: {bench} at {corner}, {wall:.0f} s")
    (bench, corner), (_, cpu) = slowest(times, column=1)
    print(f"costliest bench run: {bench} at {corner}, {cpu:.0f} s of cpu")
    print(f"cpu of every bench run: {total_cpu(times):.0f} s ({total_cpu(times) / 60:.1f} min)")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (TimesError, IndexError, OSError) as error:
        print(f"bench times failed: {error}", file=sys.stderr)
        sys.exit(1)
