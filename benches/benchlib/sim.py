"""Running ngspice decks for the command benches and reading their vectors."""
import atexit
import contextlib
import fcntl
import os
import pathlib
import resource
import subprocess
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ngspice prints these for a deck that did not simulate as written
FATAL = ("error", "fatal", "aborted", "singular matrix", "timestep too small",
         "could not find", "unknown subckt", "no such vector")


# every run but the loop bench's yields the processor, because the typical transient
# and the serial chains of the other corners' loop runs set the wall time of a whole
# sign-off; the loop bench sets critical
YIELDING_NICE = 10
critical = False


class SimError(RuntimeError):
    pass


# every simulator process of every bench in one build takes one of as many slots as the
# machine has processors, so that eight benches at once, each with its own parallel runs,
# never put thirty simulators on eight processors: oversubscribed, each run here cost two
# to three times its processor time alone. A slot is a locked file; the kernel frees it
# when its holder ends, however it ends
SLOT_DIRECTORY = ROOT / "build" / "slots"
SLOT_COUNT = os.cpu_count() or 1
# the loop bench asks for a free slot more often, so it gets the next one first
SLOT_POLL_S = {True: 0.1, False: 1.0}


@contextlib.contextmanager
def simulator_slot(directory=None, count=None):
    """Hold one of the build's simulator slots for the body of a with statement."""
    directory = pathlib.Path(directory or SLOT_DIRECTORY)
    count = count or SLOT_COUNT
    directory.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(directory / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL_S[critical])


# a bench's cost, read back by bench_times.py; the leading '#' keeps it out of the figures
CPU_LINE = "# cpu of this bench run: {total:.1f} s (user {user:.1f} s, system {system:.1f} s, children included)"


def cpu_seconds():
    """User and system time of this process and of every child that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + children.ru_utime, own.ru_stime + children.ru_stime


def print_cpu():
    user, system = cpu_seconds()
    print(CPU_LINE.format(total=user + system, user=user, system=system), flush=True)


# every bench run under signoff prints its cost as it ends, whether it passed or failed
if os.environ.get("SIGNOFF_DIR"):
    atexit.register(print_cpu)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run the bench through signoff")
    return value


def corner():
    return {
        "name": env("SIGNOFF_CORNER"),
        "vdd": float(env("SIGNOFF_VDD")),
        "temp": float(env("SIGNOFF_TEMP")),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
    }


def workdir():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def preamble(parents=()):
    """Model header, leaf cells and the .include of each parent block."""
    lines = [f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / 'ip' / (parent + '.spice')}" for parent in parents]
    return "\n".join(lines)


def failure_words(text):
    """The FATAL words in ngspice's output, except those that stand only on warning lines."""
    lowered = text.lower()
    return [word for word in FATAL if word in lowered
            and not all("warning" in line for line in lowered.splitlines() if word in line)]


def run(deck, name, directory=None, timeout=3600):
    """Run one deck in batch mode; raise SimError on any sign of a failed run."""
    directory = pathlib.Path(directory or workdir())
    directory.mkdir(parents=True, exist_ok=True)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        command = ["ngspice", "-b", deck_path.name]
        if not critical:
            command = ["nice", "-n", str(YIELDING_NICE)] + command
        try:
            with simulator_slot():
                result = subprocess.run(command, cwd=directory,
                                        stdout=log, stderr=subprocess.STDOUT, timeout=timeout,
                                        env={**os.environ, "OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired as error:
            raise SimError(f"{name}: ngspice ran past {timeout} s") from error
    text = log_path.read_text(errors="replace")
    bad = failure_words(text)
    if result.returncode != 0 or bad:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimError(f"{name}: ngspice exit {result.returncode}, {bad}\n{tail}")
    return text


class Session:
    """ngspice in pipe mode with one deck, started by its first analysis. A search that
    changes only sources alters them and runs again, so the kit's models are expanded
    once and not at every run."""

    def __init__(self, deck, name, directory, timeout=3600):
        self.deck = deck
        self.name = name
        self.directory = pathlib.Path(directory)
        self.timeout = timeout
        self.process = None
        self.log = None
        self.count = 0

    def start(self):
        self.launch()
        self.send("set noaskquit")

    def launch(self):
        self.directory.mkdir(parents=True, exist_ok=True)
        (self.directory / f"{self.name}.sp").write_text(self.deck)
        self.log = open(self.directory / f"{self.name}.log", "w")
        command = ["ngspice", "-p", f"{self.name}.sp"]
        if not critical:
            command = ["nice", "-n", str(YIELDING_NICE)] + command
        self.process = subprocess.Popen(command, cwd=self.directory, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True,
                                        env={**os.environ, "OMP_NUM_THREADS": "1"})

    def send(self, command):
        """ngspice's answer to one command, each command under its own time-out."""
        timer = threading.Timer(self.timeout, self.process.kill)
        timer.start()
        try:
            return self.exchange(command, timer)
        finally:
            timer.cancel()

    def exchange(self, command, timer):
        """The answer to one command; a closed pipe, a kill by the timer or a sign of a
        failed run raises SimError."""
        self.count += 1
        mark = f"{ANSWERED} {self.count}"
        try:
            self.process.stdin.write(f"{command}\necho {mark}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SimError(f"{self.name}: ngspice no longer reads commands ({command})") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                late = "" if timer.is_alive() else f" (stopped after {self.timeout} s)"
                raise SimError(f"{self.name}: ngspice ended during '{command}'{late}\n" + "".join(lines[-15:]))
            if line.strip() == mark:
                break
            lines.append(line)
        answer = "".join(lines)
        self.log.write(answer)
        self.log.flush()
        bad = failure_words(answer)
        if bad:
            raise SimError(f"{self.name}: {bad} after '{command}'\n" + "".join(lines[-15:]))
        return answer

    def close(self):
        if self.process is None:
            return 0
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write(self.process.stdout.read() or "")
        self.process.stdout.close()
        self.log.close()
        code = self.process.returncode
        self.process = None
        return code


# ends ngspice's answer to each command sent to a session
ANSWERED = "caiq-answered"


def analyse(session, commands):
    """Commands of one analysis in a session, holding a simulator slot; the session's
    deck is loaded in the same slot before its first analysis."""
    with simulator_slot():
        if session.process is None:
            session.start()
        return "".join(session.send(command) for command in commands)


def read_vectors(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names but {data.shape} values")
    return {name: data[:, index] for index, name in enumerate(names)}


def measures(log_text, names):
    """Values of .meas results printed as 'name = value'; a missing one fails."""
    found = {}
    for line in log_text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip().lower() in names:
            try:
                found[parts[0].strip().lower()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"measures not found: {missing}")
    return found
