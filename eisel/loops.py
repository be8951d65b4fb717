from dataclasses import dataclass

import numpy as np

from eisel import netlist

SAFE_GAIN_MARGIN_DB = 10.0


@dataclass
class Probe:
    series: str  # ngspice names of the series and shunt sources
    shunt: str
    load: str  # the load side's voltage


@dataclass
class Margin:
    kind: str  # "phase" where the loop gain crosses 0 dB, else "gain"
    value: float  # degrees for a phase margin, dB for a gain margin
    frequency: float  # the crossing, or the peak of a loop that never crosses
    counted_deg: float  # what the loop counts as in the phase margin row


def insert_probes(text, net, places, paths):
    """text with net split once for each loop and a probe pair placed across each split.

    places maps a loop's name to the instance search of netlist.split_net, and paths maps
    a subcircuit to its instance path in the bench. The series source has its + on the
    net, which is the side that drives the loop.
    """
    probes = {}
    for name, where in places.items():
        load_side = f"probe_{name}"
        text, instance = netlist.split_net(text, net, load_side, **where)
        text = netlist.inserted_in_subckt(text, instance.subckt, [
            f"vprobe_{name} {net} {load_side} dc 0 ac 0",
            f"iprobe_{name} 0 {net} dc 0 ac 0",
        ])
        path = paths[instance.subckt]
        probes[name] = Probe(f"v.{path}.vprobe_{name}", f"i.{path}.iprobe_{name}", f"v({path}.{load_side})")
    return text, probes


def return_ratio(v_load, i_load, injected_volts=1.0, injected_amps=1.0):
    """Loop gain T at a split net from a voltage run and a current run (Middlebrook, Tian).

    The net is split into the side that drives the loop and the side that it loads, joined
    by a series source with its + on the driving side. In the voltage run that source
    injects injected_volts and v_load is the load side's voltage. In the current run a shunt
    source injects injected_amps into the driving side with the series source at 0, and
    i_load is the series source's current (ngspice's i(v...), which flows on into the load
    side). Negative feedback gives a positive real T.
    """
    v_load, i_load = np.asarray(v_load, complex), np.asarray(i_load, complex)
    if not (np.all(np.isfinite(v_load)) and np.all(np.isfinite(i_load))):
        raise ValueError("the probe runs hold NaN or infinity")

    # 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), with Tv = -v_driver/v_load, v_driver = v_load + injected_volts
    # and Ti = i_driver/i_load, i_driver = injected_amps - i_load
    inverse = i_load / injected_amps - v_load / injected_volts
    if np.any(inverse == 0):
        raise ValueError("the probe runs give an infinite loop gain")
    return 1 / inverse - 1


def crossings(frequency, loop_gain):
    """(frequency, phase in degrees) where abs(loop_gain) passes 1, by log interpolation."""
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    level = np.log(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        found.append((float(np.exp(log_f)), float(np.degrees(phase[index] + share * (phase[index + 1] - phase[index])))))
    return found


def phase_margin_deg(phase_deg):
    """180 less the size of the phase, once wrapped into (-180, 180]."""
    wrapped = -((180.0 - np.asarray(phase_deg, float)) % 360.0) + 180.0
    return 180.0 - np.abs(wrapped)


def margin(frequency, loop_gain):
    """The loop's phase margin, or its gain margin where it never reaches 0 dB.

    The phase margin is the smallest over every 0 dB crossing, and over the start of the
    sweep where the loop still has gain there. A loop that never reaches 0 dB counts in the
    row as 180 degrees when its largest gain lies at least SAFE_GAIN_MARGIN_DB below 0 dB,
    and otherwise as the phase margin it would have if its gain were raised to 0 dB at that
    peak.
    """
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2 or not np.all(np.isfinite(frequency)) \
            or np.any(np.diff(frequency) <= 0):
        raise ValueError("a loop gain needs matching arrays over rising, finite frequencies")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise ValueError("the loop gain holds NaN, infinity or zero")
    if abs(loop_gain[-1]) >= 1:
        raise ValueError(f"the loop gain is still {abs(loop_gain[-1]):.3g} at {frequency[-1]:.3g} Hz, the end of the sweep")

    found = crossings(frequency, loop_gain)
    if abs(loop_gain[0]) >= 1:
        found.append((float(frequency[0]), float(np.degrees(np.angle(loop_gain[0])))))
    if found:
        value, at = min((float(phase_margin_deg(phase)), at) for at, phase in found)
        return Margin("phase", value, at, value)

    peak = int(np.argmax(np.abs(loop_gain)))
    gain_margin = float(-20 * np.log10(abs(loop_gain[peak])))
    if gain_margin >= SAFE_GAIN_MARGIN_DB:
        counted = 180.0
    else:
        counted = float(phase_margin_deg(np.degrees(np.angle(loop_gain[peak]))))
    return Margin("gain", gain_margin, float(frequency[peak]), counted)


def smallest_margin(margins):
    """(key, Margin) with the smallest counted phase margin among margins."""
    if not margins:
        raise ValueError("no loop margins to compare")
    for key, found in margins.items():
        if not np.isfinite(found.counted_deg):
            raise ValueError(f"the loop margin at {key} is not a number")
    key = min(margins, key=lambda name: margins[name].counted_deg)
    return key, margins[key]


# BENCH RUNS
def run_margins(plots, runs, probes):
    """{run: Margin} from a voltage run then a current run for each of runs, in order.

    Each of runs is a tuple whose first item names its probe.
    """
    if len(plots) != 2 * len(runs):
        raise ValueError(f"{len(plots)} AC runs, not {2 * len(runs)}")
    margins = {}
    for index, run in enumerate(runs):
        probe = probes[run[0]]
        voltage_run, current_run = plots[2 * index], plots[2 * index + 1]
        if not np.array_equal(np.real(voltage_run.scale), np.real(current_run.scale)):
            raise ValueError(f"the two runs of {run} do not share a frequency axis")
        gain = return_ratio(voltage_run[probe.load], current_run[f"i({probe.series})"])
        margins[run] = margin(np.real(voltage_run.scale), gain)
    return margins


def margin_figures(margins):
    """Each loop's margin and frequency in MHz as named figures, by loop and codes, then the smallest."""
    figures = {}
    for (name, bias_code, rf_code), found in margins.items():
        label = f"{name}_b{bias_code}_r{rf_code}"
        if found.kind == "phase":
            figures[f"{label}_phase_margin_deg"] = found.value
        else:
            figures[f"{label}_gain_margin_db"] = found.value
            figures[f"{label}_counted_deg"] = found.counted_deg
        figures[f"{label}_frequency_mhz"] = found.frequency / 1e6
    (name, bias_code, rf_code), found = smallest_margin(margins)
    figures.update({"phase_margin_min_deg": found.counted_deg, "phase_margin_min_bias_code": int(bias_code),
                    "phase_margin_min_rf_code": int(rf_code), "phase_margin_min_frequency_mhz": found.frequency / 1e6})
    return name, figures
