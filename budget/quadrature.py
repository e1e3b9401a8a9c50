"""Quadrature error of a coupled LC oscillator pair from the mismatch of its tanks.

The formula is that of "Design of a 2.5 GHz quadrature LC VCO with an I/Q mismatch
compensator" (S. Byun and J. H. Shim), section II, from the linearized model of two
tanks, each with its loss R, capacitance C, a negative conductance that delivers Ign
in phase with the tank voltage and a coupling current Igc in quadrature with it."""
import math


def error_rad(ign, igc, r, c, delta_omega):
    """theta = (Ign/Igc)^2 R C delta-omega, in radians.

    delta_omega is the difference of the two tanks' natural frequencies, uncoupled,
    in rad/s; theta takes its sign."""
    values = (ign, igc, r, c, delta_omega)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"the formula needs finite numbers, not {values}")
    if ign <= 0 or igc <= 0 or r <= 0 or c <= 0:
        raise ValueError(f"Ign, Igc, R and C must be positive: {ign}, {igc}, {r}, {c}")
    return (ign / igc) ** 2 * r * c * delta_omega


def error_deg(ign, igc, r, c, delta_omega):
    return math.degrees(error_rad(ign, igc, r, c, delta_omega))
