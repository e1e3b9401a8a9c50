"""Loop transfer of the noise budget, its shaping of each source and the integrated jitter."""
import dataclasses
import math

import numpy as np

N = 32
F_REF = 125e6
F_OUT = N * F_REF
BAND = (10e3, 62.5e6)
GRID_POINTS = 200
# a grid is fine enough when doubling its points moves the integral by less than this
REFINEMENT = 0.01
MAX_DOUBLINGS = 8

# where each kind of source enters the loop
KINDS = ("input", "oscillator", "control", "output")


class LoopError(ValueError):
    pass


def check_positive(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or not value > 0:
            raise LoopError(f"{name} must be positive and finite, not {value}")


@dataclasses.dataclass(frozen=True)
class Loop:
    kvco: float
    icp: float
    r: float
    c1: float
    c2: float
    n: int = N

    def __post_init__(self):
        check_positive(kvco=self.kvco, icp=self.icp, r=self.r, c1=self.c1, c2=self.c2, n=self.n)

    def impedance(self, f):
        """The filter seen by the pump, R in series with C1, with C2 across both."""
        s = 2j * np.pi * np.asarray(f, float)
        series = self.r + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, float)
        return self.icp / (2 * np.pi) * self.impedance(f) * 2 * np.pi * self.kvco / (self.n * s)

    def transfer(self, kind, f):
        """|H|^2 from a source of this kind to the output phase.

        input: phase at the reference (rad), oscillator: free-running output phase (rad),
        control: volts on vctrl with the pump open, output: phase added after the loop."""
        f = np.asarray(f, float)
        gain = self.open_loop(f)
        if kind == "input":
            return np.abs(self.n * gain / (1 + gain)) ** 2
        if kind == "oscillator":
            return np.abs(1 / (1 + gain)) ** 2
        if kind == "control":
            s = 2j * np.pi * f
            return np.abs(2 * np.pi * self.kvco / s / (1 + gain)) ** 2
        if kind == "output":
            return np.ones_like(f)
        raise LoopError(f"unknown source kind {kind!r}")

    def bandwidth(self, low=1e4, high=1e9, points=20001):
        """Closed-loop -3 dB frequency of the reference-to-output phase transfer (Hz)."""
        f = np.logspace(math.log10(low), math.log10(high), points)
        gain = self.open_loop(f)
        closed = np.abs(gain / (1 + gain))
        below = np.nonzero(closed < 1 / math.sqrt(2))[0]
        if below.size == 0 or below[0] == 0:
            raise LoopError(f"no -3 dB point between {low:g} and {high:g} Hz")
        k = below[0]
        x0, x1 = math.log(f[k - 1]), math.log(f[k])
        y0, y1 = closed[k - 1], closed[k]
        return math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))

    def phase_margin(self, low=1e3, high=1e9):
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise LoopError(f"the open loop does not cross unity between {low:g} and {high:g} Hz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return 180.0 + math.degrees(np.angle(self.open_loop(math.sqrt(low * high))))


def power_law(white, flicker):
    """S(f) = white / f^2 + flicker / f^3, a free-running oscillator's phase noise."""
    if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0 or flicker < 0 or white + flicker == 0:
        raise LoopError(f"phase noise coefficients {white}, {flicker} are not finite and positive")
    return lambda f: white / np.asarray(f, float) ** 2 + flicker / np.asarray(f, float) ** 3


def spectrum(frequencies, values):
    """S(f) interpolated in log-log between measured points; asking outside them fails."""
    frequencies = np.asarray(frequencies, float)
    values = np.asarray(values, float)
    if (frequencies.ndim != 1 or frequencies.size < 2 or frequencies.size != values.size
            or not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(values))):
        raise LoopError("a spectrum is short, unequal or not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise LoopError("a spectrum's frequencies do not rise from above zero")
    if np.any(values <= 0):
        raise LoopError("a spectrum has a value at or below zero")
    x, y = np.log(frequencies), np.log(values)

    def value(f):
        f = np.asarray(f, float)
        if np.any(f < frequencies[0] * (1 - 1e-9)) or np.any(f > frequencies[-1] * (1 + 1e-9)):
            raise LoopError(f"asked for {f.min():g} to {f.max():g} Hz of a spectrum from "
                            f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
        return np.exp(np.interp(np.log(f), x, y))

    return value


def grid(low, high, points):
    check_positive(low=low, high=high, points=points)
    if not high > low:
        raise LoopError(f"band {low:g} to {high:g} Hz is empty")
    return np.logspace(math.log10(low), math.log10(high), int(points))


def integrate(function, low, high, points):
    """Integral of function(f) df over a log grid (trapezoids in ln f)."""
    f = grid(low, high, points)
    values = np.asarray(function(f), float)
    if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise LoopError("a spectrum to integrate is not finite and non-negative")
    return float(np.trapezoid(values * f, np.log(f)))


def converged(function, low=BAND[0], high=BAND[1], points=GRID_POINTS):
    """The integral over [low, high] and the grid's points, doubled until a further
    doubling moves it by less than REFINEMENT."""
    coarse = integrate(function, low, high, points)
    for _ in range(MAX_DOUBLINGS):
        points *= 2
        fine = integrate(function, low, high, points)
        if abs(fine - coarse) <= REFINEMENT * abs(fine):
            return fine, points
        coarse = fine
    raise LoopError(f"the integral still moves by more than {REFINEMENT:.0%} with {points} points")


def jitter(variance, f0=F_OUT):
    """rms jitter (s) of a phase variance (rad^2) at carrier f0."""
    if not math.isfinite(variance) or variance < 0:
        raise LoopError(f"phase variance {variance} is not finite and non-negative")
    return math.sqrt(variance) / (2 * math.pi * f0)


def shaped(loop, kind, source):
    """The source's S(f) as output phase noise (rad^2/Hz)."""
    if kind not in KINDS:
        raise LoopError(f"unknown source kind {kind!r}")
    return lambda f: np.asarray(source(f), float) * loop.transfer(kind, f)


def budget(loop, sources, low=BAND[0], high=BAND[1], f0=F_OUT):
    """Each source's integrated output phase variance, its jitter and its share of the
    total variance, and the total. sources: {name: (kind, S(f))}."""
    if not sources:
        raise LoopError("no noise source to integrate")
    results = {}
    for name, (kind, source) in sources.items():
        variance, points = converged(shaped(loop, kind, source), low, high)
        results[name] = {"kind": kind, "variance": variance, "jitter": jitter(variance, f0), "points": points}
    total = sum(result["variance"] for result in results.values())
    if not total > 0:
        raise LoopError("the sources add up to no noise")
    for result in results.values():
        result["share"] = result["variance"] / total
    return results, {"variance": total, "jitter": jitter(total, f0)}
