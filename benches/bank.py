"""Switched bank bench: the capacitance that each band code puts across a tank."""
import math
import sys

import numpy as np

from benchlib import measure, sim

CODES = 16
BITS = 4
TANK_HZ = 4.0e9
# the top drives each band pin through this resistance, which leaves a switch's gate
# far from an ac ground at 4 GHz
GATE_OHMS = 1000

DECK = """bank capacitance per band code
{preamble}
vdd vdd 0 {vdd}
{lines}
.control
set num_threads=1
ac lin 1 {tank_hz:g} {tank_hz:g}
{echoes}
.endc
.end
"""


def gate_levels(code, vdd):
    """Band pin levels for code, band0 first."""
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)]


def deck(vdd, common):
    """One bank for each code, driven differentially about the tank's common mode."""
    lines, echoes = [], []
    for code in range(CODES):
        pins = []
        for bit, level in enumerate(gate_levels(code, vdd)):
            lines.append(f"vg{code}_{bit} g{code}_{bit}_src 0 {level:g}\n"
                         f"rg{code}_{bit} g{code}_{bit}_src g{code}_{bit} {GATE_OHMS}")
            pins.append(f"g{code}_{bit}")
        lines.append(f"xbank{code} p{code} n{code} {' '.join(pins)} vdd 0 bank\n"
                     f"vp{code} p{code} 0 dc {common:.4f} ac 0.5\n"
                     f"vn{code} n{code} 0 dc {common:.4f} ac 0.5 180")
        echoes.append(f"let farads = -imag(i(vp{code})) / (2 * pi * {TANK_HZ:g})\n"
                      f"echo cbank{code} = $&farads")
    return DECK.format(preamble=sim.preamble(), vdd=vdd, lines="\n".join(lines),
                       tank_hz=TANK_HZ, echoes="\n".join(echoes))


def capacitances(text, codes=CODES):
    """Capacitance across the tank at each code, from the deck's echoed lines."""
    names = [f"cbank{code}" for code in range(codes)]
    found = sim.measures(text, names)
    values = [found[name] for name in names]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError(f"a bank capacitance is not positive: {values}")
    return values


def steps(values):
    """End capacitances, the nominal step (span over the number of steps) and the
    smallest step between adjacent codes as a fraction of the nominal one.

    A bank whose span falls with the code gives a negative fraction, as does one
    whose order is broken anywhere."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("need two or more finite capacitances")
    nominal = (values[-1] - values[0]) / (values.size - 1)
    if nominal == 0:
        raise measure.MeasureError("the bank's ends are equal")
    differences = np.diff(values)
    smallest = int(np.argmin(differences))
    return {
        "low": float(values[0]),
        "high": float(values[-1]),
        "nominal": float(nominal),
        "smallest_code": smallest,
        "min_fraction": float(differences[smallest] / abs(nominal)),
    }


def main():
    corner = sim.corner()
    vdd = corner["vdd"]

    # the capacitors keep the tank's common mode off the switches, so vdd/2, where the
    # complementary pair balances, serves
    common = vdd / 2
    text = sim.run(deck(vdd, common), "bank")
    values = capacitances(text)
    figures = steps(values)

    print(f"source of the figures below: schematic (ip/bank.spice, .ac at {TANK_HZ / 1e9:g} GHz across p and n "
          f"at {common:.2f} V common mode, band pins at 0 or vdd through {GATE_OHMS} ohm), corner {corner['name']}")
    for code, value in enumerate(values):
        print(f"code {code:2d}: {value * 1e15:.2f} fF")
    print(f"smallest step: code {figures['smallest_code']} to {figures['smallest_code'] + 1}")
    print(f"c_code0_ff = {figures['low'] * 1e15:.3f}")
    print(f"c_code15_ff = {figures['high'] * 1e15:.3f}")
    print(f"step_nominal_ff = {figures['nominal'] * 1e15:.4f}")
    print(f"step_min_fraction = {figures['min_fraction']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"bank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
