"""Third-order charge-pump loop: pump current, filter values, bandwidth and phase margin."""
import argparse
import math
import sys

import numpy as np

N = 32
RATIO = 13.0


class DesignError(ValueError):
    pass


def open_loop(f, kvco, icp, r, c1, c2, n=N):
    """Open-loop gain at f (Hz); kvco in Hz/V, icp in A, the pump gain taken as icp/(2 pi)."""
    for name, value in (("kvco", kvco), ("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("n", n)):
        if not value > 0 or not math.isfinite(value):
            raise DesignError(f"{name} must be positive, not {value}")
    s = 2j * np.pi * np.asarray(f, float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (n * s)


def crossover(kvco, icp, r, c1, c2, n=N):
    """Frequency (Hz) where the open-loop gain falls through 1, by bisection on a log scale."""
    low, high = 1e3, 1e9
    if abs(open_loop(low, kvco, icp, r, c1, c2, n)) < 1 or abs(open_loop(high, kvco, icp, r, c1, c2, n)) > 1:
        raise DesignError("crossover outside 1 kHz to 1 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, kvco, icp, r, c1, c2, n)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(kvco, icp, r, c1, c2, n=N):
    f = crossover(kvco, icp, r, c1, c2, n)
    return 180.0 + math.degrees(np.angle(open_loop(f, kvco, icp, r, c1, c2, n)))


def bandwidth(kvco, icp, r, c1, c2, n=N):
    """Closed-loop -3 dB frequency (Hz) of the reference-to-output phase transfer."""
    f = np.logspace(4, 9, 20001)
    gain = open_loop(f, kvco, icp, r, c1, c2, n)
    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise DesignError("no -3 dB point between 10 kHz and 1 GHz")
    k = below[0]
    # interpolate in log frequency between the bracketing points
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = closed[k - 1], closed[k]
    return math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))


def design(kvco, cvar, r, target_bandwidth, ratio=RATIO, n=N):
    """Icp, C1 and the MIM part of C2 for a filter resistor r, a closed-loop bandwidth and C1/C2.

    The crossover sits at the geometric mean of the zero and the pole, which
    is the phase-margin peak for the ratio. Scaling the crossover with icp fixed
    leaves the shape, so the bandwidth is met by bisection on the crossover."""
    x = math.sqrt(1 + ratio)

    def values(fc):
        wc = 2 * math.pi * fc
        c1 = x / (wc * r)
        c2 = c1 / ratio
        # unity gain at wc: icp kvco x / (n wc^2 ctotal) = 1
        icp = n * wc ** 2 * (c1 + c2) / (kvco * x)
        return icp, c1, c2

    low, high = target_bandwidth / 5, target_bandwidth
    for _ in range(100):
        middle = math.sqrt(low * high)
        icp, c1, c2 = values(middle)
        if bandwidth(kvco, icp, r, c1, c2, n) < target_bandwidth:
            low = middle
        else:
            high = middle
    icp, c1, c2 = values(math.sqrt(low * high))
    if c2 <= cvar:
        raise DesignError(f"C2 of {c2 * 1e12:.2f} pF is no larger than the varactor load")
    return {"icp": icp, "r": r, "c1": c1, "c2": c2, "c2_mim": c2 - cvar}


def state_matrix(kvco, icp, r, c1, c2, t_ref=8e-9, f_out=4e9):
    """Averaged loop as x' = A x with x = (phase error in s, C1 volts, vctrl volts), each
    from lock. A divided edge late by e gives icp e / t_ref into the filter, and vctrl
    above lock makes the divided edges come earlier by kvco vctrl / f_out each second."""
    for name, value in (("kvco", kvco), ("icp", icp), ("r", r), ("c1", c1), ("c2", c2),
                        ("t_ref", t_ref), ("f_out", f_out)):
        if not value > 0 or not math.isfinite(value):
            raise DesignError(f"{name} must be positive, not {value}")
    return np.array([[0.0, 0.0, -kvco / f_out],
                     [0.0, -1 / (r * c1), 1 / (r * c1)],
                     [icp / (t_ref * c2), 1 / (r * c2), -1 / (r * c2)]])


def fast_mode_preset(kvco, icp, r, c1, c2, start_error, t_ref=8e-9, f_out=4e9):
    """Volts to move both filter nodes from lock, so that a start start_error late (s)
    leaves the loop's slowest mode unexcited.

    The slowest mode's left eigenvector w gives its amplitude w . x0; with both filter
    nodes moved by d, w0 e + (w1 + w2) d = 0."""
    matrix = state_matrix(kvco, icp, r, c1, c2, t_ref=t_ref, f_out=f_out)
    values, left = np.linalg.eig(matrix.T)
    slowest = int(np.argmin(np.abs(values.real)))
    if abs(values[slowest].imag) > 1e-9 * abs(values[slowest].real) or not values[slowest].real < 0:
        raise DesignError(f"the slowest mode {values[slowest]:.4g} /s is not a real decay")
    w = left[:, slowest].real
    if abs(w[1] + w[2]) < 1e-12 * np.abs(w).max():
        raise DesignError("the filter nodes do not reach the slowest mode")
    return float(-w[0] * start_error / (w[1] + w[2]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kvco-mhz", type=float, required=True, help="oscillator gain at lock, MHz/V")
    parser.add_argument("--cvar-pf", type=float, required=True, help="varactor load on vctrl, pF")
    parser.add_argument("--r-kohm", type=float, default=12.7)
    parser.add_argument("--bandwidth-mhz", type=float, default=3.8)
    parser.add_argument("--ratio", type=float, default=RATIO)
    parser.add_argument("--icp-ua", type=float, help="check this pump current instead of designing")
    parser.add_argument("--c1-pf", type=float)
    parser.add_argument("--c2-pf", type=float, help="total C2, MIM and varactors")
    args = parser.parse_args(argv)
    kvco = args.kvco_mhz * 1e6
    r = args.r_kohm * 1e3
    if args.icp_ua is not None:
        if args.c1_pf is None or args.c2_pf is None:
            parser.error("--icp-ua needs --c1-pf and --c2-pf")
        values = {"icp": args.icp_ua * 1e-6, "r": r, "c1": args.c1_pf * 1e-12,
                  "c2": args.c2_pf * 1e-12, "c2_mim": args.c2_pf * 1e-12 - args.cvar_pf * 1e-12}
    else:
        values = design(kvco, args.cvar_pf * 1e-12, r, args.bandwidth_mhz * 1e6, args.ratio)
    loop = (kvco, values["icp"], values["r"], values["c1"], values["c2"])
    print(f"icp_ua = {values['icp'] * 1e6:.4g}")
    print(f"r_kohm = {values['r'] / 1e3:.4g}")
    print(f"c1_pf = {values['c1'] * 1e12:.4g}")
    print(f"c2_pf = {values['c2'] * 1e12:.4g}")
    print(f"c2_mim_pf = {values['c2_mim'] * 1e12:.4g}")
    print(f"crossover_mhz = {crossover(*loop) / 1e6:.4g}")
    print(f"bandwidth_mhz = {bandwidth(*loop) / 1e6:.4g}")
    print(f"phase_margin_deg = {phase_margin(*loop):.4g}")


if __name__ == "__main__":
    try:
        main()
    except DesignError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
