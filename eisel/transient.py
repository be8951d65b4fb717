import re
from dataclasses import dataclass

import numpy as np

from eisel.rf import worst_item


@dataclass
class Ring:
    peak: float  # largest deviation from the baseline, from the kick on
    settle: float  # time after the kick ends until the deviation stays within the fraction of its peak
    swings: int  # whole swings between changes of sign after the kick, down to the fraction of the peak
    decay_per_cycle: float  # ratio of each swing to the one of the same sign before it; NaN under three swings
    frequency: float  # of the ringing; NaN under three swings


def checked_record(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(time)) \
            or np.any(np.diff(time) <= 0):
        raise ValueError("a record needs matching arrays over rising, finite times")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds NaN or infinity")
    return time, values


def settle_time(time, values, final, band):
    """Time of the last sample outside band (a fraction) of the final value."""
    time, values = checked_record(time, values)
    if final == 0 or not np.isfinite(final):
        raise ValueError("the final value must be finite and non-zero")
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    if outside.size == 0:
        raise ValueError("the record never leaves the band, so it shows no settling")
    if outside[-1] == time.size - 1:
        raise ValueError(f"the record is still outside {band:.0%} of its final value at its end")
    return float(time[outside[-1]])


def ring_down(time, values, baseline, kick_start, kick_end, fraction=0.01):
    """How a response to a kick dies away, from the kick's start to the end of the record."""
    time, values = checked_record(time, values)
    if not time[0] <= kick_start < kick_end < time[-1]:
        raise ValueError("the kick must lie inside the record")
    deviation = values - baseline
    peak = float(np.max(np.abs(deviation[time >= kick_start])))
    if peak == 0:
        raise ValueError("the kick moved nothing")
    level = fraction * peak

    after = time >= kick_end
    tail_time, tail = time[after], deviation[after]
    above = np.nonzero(np.abs(tail) > level)[0]
    if above.size and above[-1] == tail.size - 1:
        raise ValueError(f"the response is still above {fraction:.0%} of its peak at the end of the record")
    settle = float(tail_time[above[-1]] - kick_end) if above.size else 0.0

    # whole swings lie between changes of sign, down to the first that stays within the level
    signs = np.sign(tail)
    # a sample of exactly zero keeps the sign before it, so that it cannot hide a change
    signs = signs[np.maximum.accumulate(np.where(signs != 0, np.arange(signs.size), 0))]
    edges = np.nonzero(signs[1:] * signs[:-1] < 0)[0] + 1
    bounds = np.append(edges, tail.size)
    swings, crossings = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        size = float(np.max(np.abs(tail[first:last])))
        if size <= level:
            break
        swings.append(size)
        crossings.append(tail_time[first])
    if len(swings) < 3:
        return Ring(peak, settle, len(swings), float("nan"), float("nan"))
    swings = np.array(swings)
    return Ring(peak, settle, len(swings), float(np.median(swings[2:] / swings[:-2])),
                float(1 / (2 * np.median(np.diff(crossings)))))


def slowest(settle_times):
    """(key, time) of the latest of several settling times."""
    return worst_item(settle_times, larger_is_worse=True)


# START-UP
def label(name):
    """A figure name from an ngspice vector name (v(xtop.outn_s) gives v_xtop_outn_s)."""
    return re.sub(r"\W+", "_", name).strip("_")


def startup_figures(time, records, finals, band, ramp_end, supply):
    """Settling of each record after the supply ramp ends in us, the latest of them, and the idle current in mA.

    records and finals map a vector name to its record and to its operating-point value;
    supply names the supply's current, which ngspice gives as negative when it delivers power.
    """
    if set(records) != set(finals) or supply not in finals:
        raise ValueError("every record needs its final value, and the supply current must be among them")
    if not time[0] <= ramp_end < time[-1]:
        raise ValueError("the ramp must end inside the record")
    settled = {name: settle_time(time, values, finals[name], band) - ramp_end for name, values in records.items()}
    figures = {f"settle_{label(name)}_us": when * 1e6 for name, when in settled.items()}
    figures["settle_us"] = slowest(settled)[1] * 1e6
    figures["idle_current_ma"] = -finals[supply] * 1e3
    return figures


# KICKS
def kick_pulse(start, amps, edge, width):
    """A PWL current pulse with equal rising and falling edges."""
    points = (0, 0, start, 0, start + edge, amps, start + edge + width, amps, start + 2 * edge + width, 0)
    return "pwl(" + " ".join(f"{point:g}" for point in points) + ")"


def kick_figures(time, outp, outn, rfin, kicks, length, code):
    """How each kick dies away at the differential output, its common mode and RFIN, in ns.

    kicks maps a pin to its kick's start, and length is a kick from start to end of its
    falling edge. Each kick is judged up to the next one, against the mean of every signal
    before the first.
    """
    time = np.asarray(time, float)
    outp, outn, rfin = (np.asarray(values, float) for values in (outp, outn, rfin))
    signals = {"out": outp - outn, "common": (outp + outn) / 2, "rfin": rfin}
    starts = sorted(kicks.values())
    if not time[0] < starts[0]:
        raise ValueError("the record must begin before the first kick")
    figures, settles = {}, {}
    for pin, start in kicks.items():
        later = [other for other in starts if other > start]
        window = (time >= start) & (time < (later[0] if later else np.inf))
        for name, values in signals.items():
            baseline = float(np.mean(values[time < starts[0]]))
            ring = ring_down(time[window], values[window], baseline, start, start + length)
            key = f"kick_{pin}_code{code}_{name}"
            settles[key] = ring.settle
            figures[f"{key}_settle_ns"] = ring.settle * 1e9
            figures[f"{key}_swings"] = ring.swings
            if ring.swings >= 3:
                figures[f"{key}_decay_per_cycle"] = ring.decay_per_cycle
                figures[f"{key}_ring_mhz"] = ring.frequency / 1e6
    return figures, settles


def slowest_kick(settles):
    """The slowest of the kicks' settling times (in s), and it in ns as a figure."""
    key, latest = slowest(settles)
    return key, {"kick_settle_max_ns": latest * 1e9}
