import numpy as np
from scipy.interpolate import CubicSpline

from eisel.rf import source_emf

EQUAL_TONES_DB = 1.0


def blackman_harris(points):
    phase = 2 * np.pi * np.arange(points) / (points - 1)
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def tone_amplitudes(t, v, freqs, points=None):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 16 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) \
            or np.any(np.diff(t) <= 0):
        raise ValueError("a record needs matching, increasing and finite time points and values")
    points = points or 2 * t.size

    # ngspice steps are not uniform, so resample onto an even grid first. A cubic
    # spline is used because straight lines lose about (2 pi f step)^2 / 8 of each tone.
    grid = np.linspace(t[0], t[-1], points)
    resampled = CubicSpline(t, v)(grid)
    window = blackman_harris(points)
    record = (resampled - resampled.mean()) * window

    # a windowed DFT evaluated at each tone, off the bin grid if need be
    return np.array([2 * abs(np.sum(record * np.exp(-2j * np.pi * f * grid))) / np.sum(window)
                     for f in np.atleast_1d(freqs)])


def mean_power_db(amplitudes):
    power = np.mean(np.asarray(amplitudes, float)**2)
    if not (np.isfinite(power) and power > 0):
        raise ValueError("tone amplitudes must be finite and not all zero")
    return 10 * np.log10(power)


def iip3_dbm(p_in_dbm_per_tone, a_fund, a_im3):
    return p_in_dbm_per_tone + (mean_power_db(a_fund) - mean_power_db(a_im3)) / 2


def im3_growth(level_dbm, products, other_level_dbm, other_products):
    """dB of third-order product power gained per dB of tone power between two tone levels.

    It is 3 where the intercept is read in the small-signal region.
    """
    if level_dbm == other_level_dbm:
        raise ValueError("the two tone levels must differ")
    return (mean_power_db(products) - mean_power_db(other_products)) / (level_dbm - other_level_dbm)


def intermodulation(time, v_plus, v_minus, tones, start):
    """Mean tone and third-order product amplitudes of the differential output from start on."""
    lower, upper = tones
    if not 0 < lower < upper:
        raise ValueError("tones must be positive and rising")
    time, v_plus, v_minus = (np.asarray(value, float) for value in (time, v_plus, v_minus))
    window = time >= start
    if window.sum() < 16:
        raise ValueError(f"the record holds too few points after {start:g} s")
    output = v_plus[window] - v_minus[window]
    fundamental = tone_amplitudes(time[window], output, tones)
    if not np.all(fundamental > 0) or abs(20 * np.log10(fundamental[1] / fundamental[0])) > EQUAL_TONES_DB:
        raise ValueError(f"the output tones differ by more than {EQUAL_TONES_DB:g} dB, so the input was not two equal tones")
    products = tone_amplitudes(time[window], output, (2 * lower - upper, 2 * upper - lower))
    return fundamental, products


# BENCH SOURCE
def tone_sources(source, node, pin_dbm_per_tone, tones):
    """Two sine sources in series from ground to node, each making pin_dbm_per_tone available into 50 ohm.

    source is the name of the first; the second is source2, between its own node and the first's.
    """
    lower, upper = tones
    emf = source_emf(pin_dbm_per_tone)
    return (f"{source} {node} 0 dc 0 sin(0 {emf:.6g} {lower:g})\n"
            f"{source}2 {node}2 {node} sin(0 {emf:.6g} {upper:g})")
