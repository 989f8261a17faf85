"""Model parameters from block runs: network fits at one frequency, cubic terms, detector curve."""

import math

import numpy as np

from rf.errors import MeasurementError


def _finite(value, what):
    if not np.all(np.isfinite(value)):
        raise MeasurementError(f"{what} is not finite ({value})")
    return value


def series_rc(impedance, omega):
    """Series resistance and capacitance with the same impedance at omega."""
    _finite(impedance, "impedance")
    if impedance.real <= 0:
        raise MeasurementError(f"series resistance is not positive ({impedance.real:.4g} ohm)")
    if impedance.imag >= 0:
        raise MeasurementError(f"impedance is not capacitive ({impedance.imag:.4g} ohm)")
    return impedance.real, -1 / (omega * impedance.imag)


def lagged_gain(value, omega):
    """Magnitude and one-pole lag tau of a complex gain at omega.

    A phase advance cannot be a lag, so it is kept as tau = 0 with the same magnitude.
    """
    _finite(value, "gain")
    if abs(value) == 0:
        raise MeasurementError("gain is zero")
    phase = math.atan2(value.imag, value.real)
    if abs(phase) >= math.pi / 2:
        raise MeasurementError(f"gain phase {math.degrees(phase):.1f} degrees is beyond 90")
    tau = max(-math.tan(phase), 0.0) / omega
    return abs(value) * math.hypot(1.0, omega * tau), tau


def parallel_tank(frequency, admittance, f0):
    """Conductance, capacitance and inductance of a parallel RLC with the same admittance and
    the same susceptance slope at f0.

    A coil's series loss alone gives a capacitance of a few fF below zero, so its sign is free.
    """
    _finite(admittance, "admittance")
    index = int(np.argmin(abs(frequency - f0)))
    if index == 0 or index == len(frequency) - 1:
        raise MeasurementError(f"{f0:.4g} Hz is not inside the sweep")
    if abs(frequency[index] - f0) > 1e-6 * f0:
        raise MeasurementError(f"{f0:.4g} Hz is not a point of the sweep")
    omega = 2 * math.pi * f0
    below, above = index - 1, index + 1
    slope = (admittance[above].imag - admittance[below].imag) \
        / (2 * math.pi * (frequency[above] - frequency[below]))
    susceptance = admittance[index].imag
    capacitance = (susceptance + omega * slope) / (2 * omega)
    inverse_inductance = omega * (omega * slope - susceptance) / 2
    conductance = admittance[index].real
    if conductance <= 0:
        raise MeasurementError(f"tank conductance is not positive ({conductance:.4g} S)")
    if inverse_inductance <= 0:
        raise MeasurementError("tank susceptance has no inductive part")
    return conductance, capacitance, 1 / inverse_inductance


def switched_shunt(off, on, omega):
    """Conductance and capacitance that switching a shunt in adds to a node's admittance at
    omega, from the node's admittance with the shunt off and on.

    The capacitance may come out of either sign, as the switch's off-state load goes with it.
    """
    _finite(off, "admittance with the shunt off")
    _finite(on, "admittance with the shunt on")
    change = on - off
    if change.real <= 0:
        raise MeasurementError(f"the shunt adds no conductance ({change.real:.4g} S)")
    return change.real, change.imag / omega


def output_impedance(impedance, omega):
    """Series resistance, and a series capacitance or inductance, with that impedance at omega.

    Returns (r, c, l); exactly one of c and l is used, the other is 0.
    """
    _finite(impedance, "impedance")
    if impedance.real <= 0:
        raise MeasurementError(f"output resistance is not positive ({impedance.real:.4g} ohm)")
    if impedance.imag < 0:
        return impedance.real, -1 / (omega * impedance.imag), 0.0
    return impedance.real, 0.0, impedance.imag / omega


def odd_terms(amplitude, gain, highest=5):
    """k3, k5 and so on up to k{highest} of y = g (x + k3 x^3 + k5 x^5 + ...) from the complex
    fundamental gain against the input's peak amplitude A, whose law is
    g (1 + 3/4 k3 A^2 + 5/8 k5 A^4 + 35/64 k7 A^6 + ...).

    All come out complex: the imaginary parts are the AM-PM that the quadrature terms of the
    model carry.
    """
    amplitude = np.asarray(amplitude, float)
    gain = np.asarray(gain, complex)
    _finite(amplitude, "amplitudes")
    _finite(gain, "gains")
    if highest not in (3, 5, 7):
        raise MeasurementError(f"the highest term must be of order 3, 5 or 7, not {highest}")
    orders = range(3, highest + 1, 2)
    if amplitude.shape != gain.shape or len(amplitude) < len(orders) + 2:
        raise MeasurementError(f"need at least {len(orders) + 2} levels with a gain each")
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise MeasurementError("levels must be positive and rise")
    if np.any(np.abs(gain) == 0):
        raise MeasurementError("gains must not be zero")
    square = amplitude**2
    matrix = np.vstack([square**power for power in range(len(orders) + 1)]).T.astype(complex)
    small, *higher = np.linalg.lstsq(matrix, gain, rcond=None)[0]
    if abs(small) == 0:
        raise MeasurementError("small-signal gain of the fit is zero")
    # fundamental of x^n for x = A cos(wt): C(n, (n - 1) / 2) A^n / 2^(n - 1)
    return tuple(complex(value * 2**(order - 1) / (math.comb(order, (order - 1) // 2) * small))
                 for order, value in zip(orders, higher))


def detector_curve(peak, step):
    """step1..step3 of step = x (step1 + x (step2 + x step3)), x the squared peak at DET."""
    peak = np.asarray(peak, float)
    step = np.asarray(step, float)
    _finite(peak, "peaks")
    _finite(step, "steps")
    if peak.shape != step.shape or len(peak) < 4:
        raise MeasurementError("need at least four levels with a step each")
    if np.any(peak <= 0) or np.any(step <= 0):
        raise MeasurementError("peaks and steps must be positive")
    square = peak**2
    matrix = np.vstack([square, square**2, square**3]).T
    coefficients = np.linalg.lstsq(matrix, step, rcond=None)[0]
    return tuple(float(value) for value in coefficients)


def noise_source(target, without, with_unit, unit):
    """Density of a noise source from three input-referred densities (V/sqrt(Hz)): the
    transistors' (target), the model's without the source, and with the source at unit (V2/Hz).
    """
    for value, what in ((target, "target"), (without, "model without"), (with_unit, "model with")):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{what} noise must be positive, got {value}")
    share = (with_unit**2 - without**2) / unit
    if share <= 0:
        raise MeasurementError("the noise source does not reach the input")
    excess = target**2 - without**2
    if excess < 0:
        raise MeasurementError(f"the model is noisier than the transistors without its source "
                               f"({without:.4g} against {target:.4g} V/sqrt(Hz))")
    return excess / share
