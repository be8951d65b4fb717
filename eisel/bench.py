import numpy as np

from eisel import noise, rf, top

REPORT_HZ = 1e9
BAND_HZ = (1e8, 1e9)
SLACK = 1e-3  # relative, for a sweep point to count as a named frequency


def point_at(frequency, target):
    frequency = np.asarray(frequency, float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] / target - 1) > SLACK:
        raise ValueError(f"the sweep has no point at {target:g} Hz")
    return index


def in_band(frequency, low, high):
    frequency = np.asarray(frequency, float)
    inside = (frequency >= low * (1 - SLACK)) & (frequency <= high * (1 + SLACK))
    if not inside.any() or frequency.min() > low * (1 + SLACK) or frequency.max() < high * (1 - SLACK):
        raise ValueError(f"the sweep from {frequency.min():g} to {frequency.max():g} Hz does not cover {low:g} to {high:g} Hz")
    return inside


def supply_power_w(supply_current, vdd, iref_volts):
    """Power from the supply and the reference current source.

    ngspice gives a source's current flowing into its + node, so a supply that delivers
    power shows a negative current.
    """
    return -supply_current * vdd + iref_volts * top.IREF_AMPS


def trim_figures(corner, ac, spectrum):
    """Gain, NF, S11 and output balance of the bench circuit from its AC and noise plots."""
    frequency = np.real(ac.scale)
    z_in = ac["v(rfin)"] / -ac[f"i({top.SOURCE})"]
    v_outp, v_outn = ac["v(outp)"], ac["v(outn)"]
    at = point_at(frequency, REPORT_HZ)
    band = in_band(frequency, *BAND_HZ)
    _, s11_worst = rf.worst(rf.s11_db(z_in[band]))
    amplitude_db, phase_deg = rf.balance(v_outp[at], v_outn[at])

    noise_at = point_at(np.real(spectrum.scale), REPORT_HZ)
    total = abs(spectrum["onoise_spectrum"][noise_at]) ** 2
    source = abs(spectrum[f"onoise_{top.SOURCE_RESISTOR}"][noise_at]) ** 2
    return {
        "gain_db": float(rf.transducer_gain_db(v_outp[at] - v_outn[at], top.SOURCE_EMF)),
        "nf_db": float(rf.noise_figure_db(total, source, corner.temp)),
        "s11_db": s11_worst,
        "s11_1ghz_db": float(rf.s11_db(z_in[at])[0]),
        "balance_amplitude_db": float(amplitude_db),
        "balance_phase_deg": float(phase_deg),
    }


def noise_parts(spectrum):
    """Each device's part of the noise factor at 1 GHz, in units of the source's own noise."""
    shares = noise.contributions(spectrum, point_at(np.real(spectrum.scale), REPORT_HZ))
    source = shares[top.SOURCE_RESISTOR]
    return {device: share / source for device, share in sorted(shares.items(), key=lambda item: -item[1])}
