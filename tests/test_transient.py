import numpy as np
import pytest

from eisel import transient
from eisel.transient import ring_down, settle_time, slowest

STEP = 0.05e-9


# SETTLING
def test_settle_time_of_an_exponential_approach():
    time = np.arange(0, 2e-6, 1e-9)
    values = 3.0 * (1 - np.exp(-time / 100e-9))
    # 2% of the final value is left after 100 ns ln(50)
    assert settle_time(time, values, 3.0, 0.02) == pytest.approx(100e-9 * np.log(50), abs=1e-9)
    assert settle_time(time, values, 3.0, 0.04) == pytest.approx(100e-9 * np.log(25), abs=1e-9)


def test_settle_time_takes_the_last_excursion():
    time = np.arange(0, 10e-6, 10e-9)
    values = np.ones_like(time)
    values[:50] = 0.5
    values[300:320] = 1.05
    assert settle_time(time, values, 1.0, 0.02) == pytest.approx(time[319])
    values[300:320] = 0.95
    assert settle_time(time, values, 1.0, 0.02) == pytest.approx(time[319])


def test_settle_time_fails_when_it_cannot_judge():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        settle_time(time, 1 - np.exp(-time / 1e-6), 1.0, 0.02)
    with pytest.raises(ValueError):
        settle_time(time, np.ones_like(time), 1.0, 0.02)
    with pytest.raises(ValueError):
        settle_time(time, np.ones_like(time), 0.0, 0.02)
    with pytest.raises(ValueError):
        settle_time(time, np.full_like(time, np.nan), 1.0, 0.02)


@pytest.mark.parametrize("at", [0, 500, -1])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_settle_time_refuses_a_time_that_is_not_a_number(at, bad):
    time = np.linspace(0, 2e-6, 2001)
    values = 3 - 3 * np.exp(-time / 100e-9)
    time[at] = bad
    with pytest.raises(ValueError):
        settle_time(time, values, 3.0, 0.02)
    with pytest.raises(ValueError):
        ring_down(time, values, 3.0, 0.2e-6, 0.3e-6)


# START-UP
RAMP = 1e-6
START_TIME = np.arange(0, 10e-6, 1e-9)


def rising(final, tau):
    # zero during the ramp, then an exponential approach from its end
    after = np.clip(START_TIME - RAMP, 0, None)
    return np.where(START_TIME < RAMP, 0.0, final * (1 - np.exp(-after / tau)))


def test_start_up_is_timed_from_the_end_of_the_ramp():
    # 2% of the final value is reached ln(50) time constants after the ramp ends
    slow_tau, fast_tau = 1.46e-6 / np.log(50), 0.5e-6 / np.log(50)
    records = {"i(vsup)": rising(-5.3e-3, fast_tau), "v(xtop.outn_s)": rising(0.8, slow_tau), "v(rfin)": rising(0.3, fast_tau)}
    finals = {"i(vsup)": -5.3e-3, "v(xtop.outn_s)": 0.8, "v(rfin)": 0.3}
    figures = transient.startup_figures(START_TIME, records, finals, 0.02, RAMP, "i(vsup)")
    assert list(figures) == ["settle_i_vsup_us", "settle_v_xtop_outn_s_us", "settle_v_rfin_us", "settle_us", "idle_current_ma"]
    assert figures["settle_v_xtop_outn_s_us"] == pytest.approx(1.46, abs=2e-3)
    assert figures["settle_i_vsup_us"] == pytest.approx(0.5, abs=2e-3)
    assert figures["settle_us"] == figures["settle_v_xtop_outn_s_us"]
    assert figures["idle_current_ma"] == pytest.approx(5.3, rel=1e-12)


def test_start_up_needs_every_final_value_and_a_ramp_inside_the_record():
    records = {"i(vsup)": rising(-5.3e-3, 0.2e-6), "v(rfin)": rising(0.3, 0.2e-6)}
    with pytest.raises(ValueError):
        transient.startup_figures(START_TIME, records, {"i(vsup)": -5.3e-3}, 0.02, RAMP, "i(vsup)")
    with pytest.raises(ValueError):
        transient.startup_figures(START_TIME, records, {"i(vsup)": -5.3e-3, "v(rfin)": 0.3}, 0.02, 20e-6, "i(vsup)")
    with pytest.raises(ValueError):
        transient.startup_figures(START_TIME, {"v(rfin)": records["v(rfin)"]}, {"v(rfin)": 0.3}, 0.02, RAMP, "i(vsup)")


@pytest.mark.parametrize("name, expected", [("v(xtop.xdrawn.xcore_n1)", "v_xtop_xdrawn_xcore_n1"), ("i(vsup)", "i_vsup")])
def test_figure_label_of_a_vector(name, expected):
    assert transient.label(name) == expected


# RING-DOWN
def kicked(tail, start=5e-9, end=7e-9, stop=400e-9, baseline=0.3, during=0.0):
    time = np.arange(0, stop, STEP)
    values = np.full_like(time, baseline)
    values[(time >= start) & (time < end)] += during
    later = time >= end
    values[later] += tail(time[later] - end)
    return time, values


def test_ring_down_of_a_damped_sine():
    frequency, decay = 20e6, 50e-9
    time, values = kicked(lambda t: 0.1 * np.exp(-t / decay) * np.sin(2 * np.pi * frequency * t))
    ring = ring_down(time, values, 0.3, 5e-9, 7e-9)

    omega = 2 * np.pi * frequency
    first = np.arctan(omega * decay) / omega
    peak = 0.1 * np.exp(-first / decay) * np.sin(omega * first)
    envelope_at_level = decay * np.log(0.1 / (0.01 * peak))
    assert ring.peak == pytest.approx(peak, rel=1e-4)
    assert envelope_at_level - 1 / (2 * frequency) <= ring.settle <= envelope_at_level
    # each swing is exp(-1/(f tau)) of the one a whole cycle before
    assert ring.decay_per_cycle == pytest.approx(np.exp(-1 / (frequency * decay)), rel=0.01)
    assert ring.frequency == pytest.approx(frequency, rel=0.01)
    assert ring.swings == pytest.approx(2 * frequency * envelope_at_level, abs=1.5)


def test_ring_down_of_a_plain_decay():
    time, values = kicked(lambda t: -0.2 * np.exp(-t / 30e-9), during=0.5)
    ring = ring_down(time, values, 0.3, 5e-9, 7e-9)
    assert ring.peak == pytest.approx(0.5)
    assert ring.settle == pytest.approx(30e-9 * np.log(0.2 / 0.005), abs=STEP)
    assert ring.swings == 0 and np.isnan(ring.decay_per_cycle) and np.isnan(ring.frequency)


def test_ring_down_is_timed_from_the_end_of_the_kick():
    early = ring_down(*kicked(lambda t: 0.1 * np.exp(-t / 30e-9)), 0.3, 5e-9, 7e-9)
    late = ring_down(*kicked(lambda t: 0.1 * np.exp(-t / 30e-9), start=5e-9, end=17e-9), 0.3, 5e-9, 17e-9)
    assert late.settle == pytest.approx(early.settle, abs=STEP)
    assert early.settle == pytest.approx(30e-9 * np.log(100), abs=STEP)


def test_ring_down_fails_when_it_cannot_judge():
    with pytest.raises(ValueError):
        ring_down(*kicked(lambda t: 0.1 * np.exp(-t / 1e-6)), 0.3, 5e-9, 7e-9)
    with pytest.raises(ValueError):
        ring_down(*kicked(lambda t: 0.1 * np.exp(-t / 30e-9)), 0.3, 5e-9, 500e-9)
    with pytest.raises(ValueError):
        ring_down(*kicked(lambda t: 0 * t), 0.3, 5e-9, 7e-9)
    time, values = kicked(lambda t: 0.1 * np.exp(-t / 30e-9))
    values[3000] = np.nan
    with pytest.raises(ValueError):
        ring_down(time, values, 0.3, 5e-9, 7e-9)


@pytest.mark.parametrize("order", [("i(vsup)", "v(rfin)", "v(fb)"), ("v(fb)", "v(rfin)", "i(vsup)"), ("v(rfin)", "v(fb)", "i(vsup)")])
def test_slowest_in_any_order(order):
    values = {"i(vsup)": 1.2e-6, "v(rfin)": 2.3e-6, "v(fb)": 0.4e-6}
    assert slowest({key: values[key] for key in order}) == ("v(rfin)", 2.3e-6)


# KICKS
KICK_LENGTH = 2.2e-9
KICK_STARTS = {"rfin": 5e-9, "outn": 155e-9}
# tails of each signal after each kick: (size, time constant); settling is tau ln(100), within
# a nanosecond of what the first kick leaves over at the second
TAILS = {"rfin": {"out": (0.2, 20e-9), "common": (0.05, 10e-9), "rfin": (0.1, 18e-9)},
         "outn": {"out": (0.1, 25e-9), "common": (-0.02, 5e-9), "rfin": (0.05, 15e-9)}}
BASELINES = {"out": 0.01, "common": 0.9, "rfin": 0.3}


def kicked_outputs():
    time = np.arange(0, 305e-9, STEP)
    signals = {name: np.full_like(time, level) for name, level in BASELINES.items()}
    for pin, start in KICK_STARTS.items():
        end = start + KICK_LENGTH
        for name, (size, tau) in TAILS[pin].items():
            signals[name][(time >= start) & (time < end)] += size
            later = time >= end
            signals[name][later] += size * np.exp(-(time[later] - end) / tau)
    outp = signals["common"] + signals["out"] / 2
    outn = signals["common"] - signals["out"] / 2
    return time, outp, outn, signals["rfin"]


def test_kick_figures_time_each_signal_after_each_kick():
    figures, settles = transient.kick_figures(*kicked_outputs(), KICK_STARTS, KICK_LENGTH, 4)
    for pin, tails in TAILS.items():
        for name, (_, tau) in tails.items():
            key = f"kick_{pin}_code4_{name}"
            assert settles[key] == pytest.approx(tau * np.log(100), abs=1e-9)
            assert figures[f"{key}_settle_ns"] == pytest.approx(settles[key] * 1e9, rel=1e-12)
            assert figures[f"{key}_swings"] == 0
    assert transient.slowest_kick(settles) == ("kick_outn_code4_out", {"kick_settle_max_ns": pytest.approx(25 * np.log(100), abs=1)})


def test_kick_figures_need_a_record_that_starts_before_the_kicks():
    time, outp, outn, rfin = kicked_outputs()
    later = time >= 6e-9
    with pytest.raises(ValueError):
        transient.kick_figures(time[later], outp[later], outn[later], rfin[later], KICK_STARTS, KICK_LENGTH, 0)


def test_kick_pulse_has_equal_edges():
    assert transient.kick_pulse(5e-9, 1e-3, 100e-12, 2e-9) == "pwl(0 0 5e-09 0 5.1e-09 0.001 7.1e-09 0.001 7.2e-09 0)"
