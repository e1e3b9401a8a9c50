"""Logic bench: the RTL closed around the real-number model, and the reset test."""
import pathlib
import re
import subprocess
import sys

from benchlib import sim

ROOT = sim.ROOT
TESTBENCHES = ROOT / "benches" / "logic"
MODEL = ROOT / "model"
PARAMETERS = MODEL / "nominal_tt.txt"
SOURCE = "source of the figures below: RTL closed around the real-number model (model, tt)"

# a backstop only: each testbench ends itself on a simulated-time limit
WALL_LIMIT_S = 900

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class LogicError(sim.SimError):
    pass


def figure(line, name):
    match = FIGURE.match(line.strip())
    if not match or match.group(1) != name:
        raise LogicError(f"expected '{name} = N', found {line.strip()!r}")
    return int(match.group(2))


def last_lines(text, count):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < count:
        raise LogicError(f"log has {len(lines)} lines, the figures need {count}")
    return lines[-count:]


def parse_logic(text):
    """failures and no_band_case from the last two lines of tb_logic's log."""
    if "watchdog:" in text:
        raise LogicError("tb_logic ran into its simulated-time limit")
    failures_line, no_band_line = last_lines(text, 2)
    failures = figure(failures_line, "failures")
    no_band = figure(no_band_line, "no_band_case")
    if failures < 0 or no_band not in (0, 1):
        raise LogicError(f"figures out of range: failures {failures}, no_band_case {no_band}")
    return {"failures": failures, "no_band_case": no_band}


def parse_reset(text):
    count = figure(last_lines(text, 1)[0], "reset_unknown_outputs")
    if count < 0:
        raise LogicError(f"negative count of unknown outputs: {count}")
    return count


def failed_cases(text):
    return re.findall(r"^case (.+): FAIL at ", text, re.MULTILINE)


def case_counts(text):
    """Cases that passed and cases run; every case that starts must end with a verdict."""
    started = re.findall(r"^case ([^:\n]+)$", text, re.MULTILINE)
    ended = re.findall(r"^case (.+): (pass|FAIL) at ", text, re.MULTILINE)
    if not started or [name for name, _ in ended] != started:
        raise LogicError(f"{len(started)} cases started, {len(ended)} ended with a verdict")
    return sum(verdict == "pass" for _, verdict in ended), len(started)


def model_sources():
    package = MODEL / "caiq_model_pkg.sv"
    if not package.exists():
        raise LogicError(f"{package} is missing")
    others = sorted(path for path in MODEL.glob("*.sv")
                    if path != package and not path.name.startswith("tb_"))
    return [package] + others


def simulate(name, sources, directory, plusargs=()):
    binary = directory / f"{name}.vvp"
    log_path = directory / f"{name}.log"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    command = ["nice", "-n", str(sim.YIELDING_NICE), "vvp", "-n", str(binary)] + list(plusargs)
    try:
        with sim.simulator_slot():
            result = subprocess.run(command, cwd=directory, capture_output=True, text=True,
                                    timeout=WALL_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{name}: vvp ran past {WALL_LIMIT_S} s") from error
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LogicError(f"{name}: vvp exit {result.returncode}\n{tail}")
    return result.stdout


def main():
    # nothing of the kit's netlist enters the logic bench, but it runs only under signoff
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        path = pathlib.Path(sim.env(name))
        if not path.is_file() or not path.read_text(errors="replace").strip():
            raise LogicError(f"{name} names no readable file: {path}")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise LogicError("no RTL under rtl/")
    directory = sim.workdir()

    reset_log = simulate("tb_reset", [TESTBENCHES / "tb_reset.sv"] + rtl, directory)
    unknown = parse_reset(reset_log)

    logic_log = simulate("tb_logic", [TESTBENCHES / "tb_logic.sv"] + rtl + model_sources(),
                         directory, [f"+params={PARAMETERS}"])
    figures = parse_logic(logic_log)
    passed, cases = case_counts(logic_log)
    for case in failed_cases(logic_log):
        print(f"failed case: {case}")
    print(f"{passed} of {cases} cases passed")

    print(SOURCE)
    print(f"failures = {figures['failures']}")
    print(f"no_band_case = {figures['no_band_case']}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
