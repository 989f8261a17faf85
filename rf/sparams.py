"""Figures taken from a two-port network: gain, match and stability."""

import numpy as np

from rf.errors import MeasurementError

F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
SPAN = (0.1e9, 10e9)
POINT_TOLERANCE = 1e3

# edges of a band are inclusive, allowing for rounding in the printed grid
EDGE_TOLERANCE = 1e-9


def db20(value, what):
    magnitude = np.abs(value)
    if not magnitude > 0:
        raise MeasurementError(f"{what} is zero, no dB value")
    return float(20 * np.log10(magnitude))


def point_index(frequency, target, tolerance=POINT_TOLERANCE):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance:
        raise MeasurementError(
            f"no grid point within {tolerance:g} Hz of {target:.6e} Hz"
            f" (nearest {frequency[index]:.6e} Hz)"
        )
    return index


def band_indices(frequency, low, high):
    if not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    return np.flatnonzero(inside)


def band_points(frequency, band):
    """Grid indices inside the band, at least two of them."""
    indices = band_indices(frequency, *band)
    if len(indices) < 2:
        raise MeasurementError(
            f"band {band[0]:.6e} to {band[1]:.6e} Hz holds {len(indices)} grid points, need 2"
        )
    return indices


def s21_db(network, f0=F0):
    index = point_index(network.f, f0)
    return db20(network.s[index, 1, 0], f"S21 at {f0:.6e} Hz")


def least_s21_db(network, band=BAND):
    """Smallest |S21| in dB over the band, with its frequency in Hz."""
    indices = band_points(network.f, band)
    magnitude = np.abs(network.s[indices, 1, 0])
    least = indices[int(np.argmin(magnitude))]
    return db20(network.s[least, 1, 0], "least S21"), float(network.f[least])


def worst_s11_db(network, band=BAND):
    """Largest |S11| in dB over the band, with its frequency in Hz."""
    indices = band_points(network.f, band)
    magnitude = np.abs(network.s[indices, 0, 0])
    worst = indices[int(np.argmax(magnitude))]
    return db20(network.s[worst, 0, 0], "worst S11"), float(network.f[worst])


def mu_factor(s):
    """Edwards-Sinsky mu for an array of 2x2 S matrices; mu > 1 is unconditionally stable."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(network, span=SPAN):
    """Least mu over the span, with its frequency in Hz."""
    frequency = network.f
    low, high = span
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"grid {frequency[0]:.6e} to {frequency[-1]:.6e} Hz"
            f" does not span {low:.6e} to {high:.6e} Hz"
        )
    indices = band_indices(frequency, low, high)
    mu = mu_factor(network.s[indices])
    if not np.all(np.isfinite(mu)):
        bad = indices[np.flatnonzero(~np.isfinite(mu))[0]]
        raise MeasurementError(f"mu is not finite at {frequency[bad]:.6e} Hz")
    least = int(np.argmin(mu))
    return float(mu[least]), float(frequency[indices[least]])
