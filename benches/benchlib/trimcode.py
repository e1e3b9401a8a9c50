"""The offset trim's code as the logic drives it: a sign and a 6-bit magnitude."""
from benchlib import measure

BITS = 6
LARGEST = 2 ** BITS - 1
# the logic's gates behind the pins, as a resistance
DRIVE_OHMS = 1e3


def bits(code):
    """(sign, [m0 .. m5]) for a signed code; the sign is set for a positive code."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > LARGEST:
        raise measure.MeasureError(f"trim code {code!r} is not an integer within +-{LARGEST}")
    magnitude = abs(code)
    return int(code > 0), [(magnitude >> bit) & 1 for bit in range(BITS)]


def instance(out, gp, code, name="trim", vdd="vdd", vss="0", hold="0"):
    """SPICE lines: the trim cell into out, mirrored from the pump's gp, held at code,
    its output held with the pump's hold net (ground: never held)."""
    sign, magnitude = bits(code)
    pins = [f"{name}_sign"] + [f"{name}_m{bit}" for bit in range(BITS)]
    lines = [f"x{name} {gp} {' '.join(pins)} {hold} {out} {vdd} {vss} trim"]
    for pin, level in zip(pins, [sign] + magnitude):
        lines.append(f"v{pin} {pin}_src {vss} {'{vdd}' if level else 0}")
        lines.append(f"r{pin} {pin}_src {pin} {DRIVE_OHMS:g}")
    return "\n".join(lines)
