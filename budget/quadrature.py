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


def series_error_rad(q, fractional_delta, psi0_deg, s):
    """theta = Q (delta-omega/omega) cos^2(psi0) / s, in radians, for a series-coupled core.

    Each tank runs where tan(psi_k) = 2 Q (omega - omega_k) / omega_k, so to first order
    psi_i - psi_q = 2 Q cos^2(psi0) (omega_q - omega_i) / omega. An error theta that lowers
    the I tank's phase by s theta and raises the Q tank's by as much closes that gap at
    theta = Q (delta-omega/omega) cos^2(psi0) / s, with delta-omega the I tank's natural
    frequency less the Q tank's, so theta takes the sign of delta-omega for positive s."""
    values = (q, fractional_delta, psi0_deg, s)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"the series estimate needs finite numbers, not {values}")
    if q <= 0:
        raise ValueError(f"Q must be positive: {q}")
    if s == 0:
        raise ValueError("s is zero, so the tanks' phases do not follow the error")
    if abs(psi0_deg) >= 90:
        raise ValueError(f"psi0 of {psi0_deg} degrees is not a tank's phase")
    return q * fractional_delta * math.cos(math.radians(psi0_deg)) ** 2 / s


def series_error_deg(q, fractional_delta, psi0_deg, s):
    return math.degrees(series_error_rad(q, fractional_delta, psi0_deg, s))
