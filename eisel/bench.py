import math
import os
import re

import numpy as np

from eisel import noise, rf, top

REPORT_HZ = 1e9
BAND_HZ = (1e8, 1e9)
SLACK = 1e-3  # relative, for a sweep point to count as a named frequency


def workers():
    """EISEL_WORKERS, or else every core that this process may run on."""
    return int(os.environ.get("EISEL_WORKERS", str(len(os.sched_getaffinity(0)))))


def finite_axis(frequency):
    frequency = np.asarray(frequency, float)
    if frequency.ndim != 1 or frequency.size == 0 or not np.all(np.isfinite(frequency)):
        raise ValueError("the frequency axis must be a non-empty row of finite values")
    return frequency


def point_at(frequency, target):
    frequency = finite_axis(frequency)
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"{target} is not a frequency")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] / target - 1) > SLACK:
        raise ValueError(f"the sweep has no point at {target:g} Hz")
    return index


def in_band(frequency, low, high):
    frequency = finite_axis(frequency)
    inside = (frequency >= low * (1 - SLACK)) & (frequency <= high * (1 + SLACK))
    if not inside.any() or frequency.min() > low * (1 + SLACK) or frequency.max() < high * (1 - SLACK):
        raise ValueError(f"the sweep from {frequency.min():g} to {frequency.max():g} Hz does not cover {low:g} to {high:g} Hz")
    return inside


def supply_power_mw(supply_current, vdd, iref_volts):
    """Power in mW from the supply and the reference current source.

    ngspice gives a source's current flowing into its + node, so a supply that delivers
    power shows a negative current.
    """
    power = 1e3 * (-supply_current * vdd + iref_volts * top.IREF_AMPS)
    if not math.isfinite(power):
        raise ValueError("the supply current, supply or reference voltage is not finite")
    return power


def microamps(amps):
    """A current in uA; what is not a finite number is refused."""
    amps = float(amps)
    if not math.isfinite(amps):
        raise ValueError("the current is not finite")
    return 1e6 * amps


def milliamps(amps):
    return 1e-3 * microamps(amps)


def tracking_mv(sensor_volts, core_volts):
    """How far a sensor node sits from the core node that it copies, in mV."""
    sensor_volts, core_volts = float(sensor_volts), float(core_volts)
    if not (math.isfinite(sensor_volts) and math.isfinite(core_volts)):
        raise ValueError("the node voltages must be finite")
    return 1e3 * abs(sensor_volts - core_volts)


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


def noise_part_figures(parts, shown):
    """The largest parts by device as figures, and the rest summed into noise_part_rest."""
    ranked = sorted(parts.items(), key=lambda item: -item[1])
    figures = {"noise_part_" + re.sub(r"\W", "_", device): part for device, part in ranked[:shown]}
    figures["noise_part_rest"] = sum(part for _, part in ranked[shown:])
    return figures


# PRINTED FIGURES
def figure_lines(figures, decimals=4):
    """'name = value' lines; whole numbers print as such, and a value that is not finite stops the bench."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_, int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        lines.append(f"{name} = {value:.{decimals}f}")
    return lines
