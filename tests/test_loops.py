import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES
from eisel import loops
from eisel.ngspice import run
from eisel.raw import Plot, read_raw

FREQUENCY = np.logspace(3, 10, 281)


def probe_runs(z):
    """Load-side voltage of the voltage run and probe current of the current run for a split
    whose two sides form the two-port z (driving side first, currents into each side)."""
    z11, z12, z21, z22 = z[..., 0, 0], z[..., 0, 1], z[..., 1, 0], z[..., 1, 1]
    common = z11 - z12 - z21 + z22
    return (z22 - z21) / -common, (z11 - z21) / common


def unilateral(gain, z_out, z_in):
    # the driving side is a voltage gain of -gain behind z_out, the load side is z_in
    z = np.zeros(np.broadcast(gain, z_out, z_in).shape + (2, 2), complex)
    z[..., 0, 0], z[..., 0, 1], z[..., 1, 1] = z_out, -gain * z_in, z_in
    return z


# RETURN RATIO
@pytest.mark.parametrize("gain, z_out, z_in", [(10.0, 100.0, 1e3), (10.0, 1e3, 100.0), (-3.0, 50.0, 50.0 - 30j)])
def test_return_ratio_of_a_unilateral_loop(gain, z_out, z_in):
    t = loops.return_ratio(*probe_runs(unilateral(gain, z_out, z_in)))
    assert t == pytest.approx(gain * z_in / (z_in + z_out), rel=1e-12)


def test_return_ratio_of_a_passive_split_is_zero():
    z = np.array([[300.0 + 20j, 120.0], [120.0, 80.0 - 5j]])
    assert abs(loops.return_ratio(*probe_runs(z))) < 1e-12


def test_return_ratio_scales_with_the_injected_amounts():
    v_load, i_load = probe_runs(unilateral(10.0, 100.0, 1e3))
    t = loops.return_ratio(2 * v_load, 0.5 * i_load, injected_volts=2.0, injected_amps=0.5)
    assert t == pytest.approx(10 * 1e3 / 1.1e3, rel=1e-12)


def test_return_ratio_rejects_garbage():
    with pytest.raises(ValueError):
        loops.return_ratio([np.nan], [0.1])
    with pytest.raises(ValueError):
        loops.return_ratio([0.5], [0.5])


def test_probes_in_ngspice_give_the_known_return_ratio(tmp_path):
    text, probes = loops.insert_probes((CASES / "loop_amp.spice").read_text(), "out", {"feedback": {"model": "feedback"}},
                                       {"amp": "xamp"})
    probe = probes["feedback"]
    assert (probe.series, probe.shunt, probe.load) == ("v.xamp.vprobe_feedback", "i.xamp.iprobe_feedback",
                                                       "v(xamp.probe_feedback)")
    control = [".control", "set appendwrite", f"alter {probe.series} ac=1", "ac dec 20 1e6 1e11",
               f"write loop.raw {probe.load}", f"alter {probe.series} ac=0", f"alter {probe.shunt} ac=1",
               "ac dec 20 1e6 1e11", f"write loop.raw i({probe.series})", ".endc", ".end", ""]
    deck = tmp_path / "loop.spice"
    deck.write_text(text + "\n".join(control))
    run(deck, tmp_path)
    voltage_run, current_run = read_raw(tmp_path / "loop.raw").plots
    frequency = voltage_run.scale.real
    t = loops.return_ratio(voltage_run[probe.load], current_run[f"i({probe.series})"])

    np.testing.assert_allclose(t, amp_return_ratio(frequency), rtol=1e-9)
    assert loops.margin(frequency, t).value == pytest.approx(exact_margin(amp_return_ratio, 1e6, 1e11), abs=0.1)


def amp_return_ratio(frequency):
    # gm times the output node's impedance, then the divider of the feedback resistor into the input
    s = 2j * np.pi * np.asarray(frequency)
    z_in = 1 / (1e-3 + s * 1e-12)
    z_out = 1 / (1e-3 + s * 0.2e-12)
    return 0.1 * z_out * (1e4 + z_in) / (z_out + 1e4 + z_in) * z_in / (1e4 + z_in)


# MARGINS
def exact_margin(gain, low, high):
    crossing = brentq(lambda f: abs(gain(f)) - 1, low, high)
    return 180 - abs(np.degrees(np.angle(gain(crossing))))


def poles(*corners):
    return lambda f: np.prod([1 / (1 + 1j * f / corner) for corner in corners], axis=0)


def test_phase_margin_of_a_three_pole_loop():
    gain = lambda f: 100 * poles(1e5, 1e7, 3e7)(f)
    found = loops.margin(FREQUENCY, gain(FREQUENCY))
    assert found.kind == "phase"
    assert found.value == pytest.approx(exact_margin(gain, 1e5, 1e9), abs=0.1)
    assert 10 < found.value < 60
    assert found.counted_deg == found.value
    assert found.frequency == pytest.approx(brentq(lambda f: abs(gain(f)) - 1, 1e5, 1e9), rel=0.01)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_smallest_of_two_crossings_in_either_order(worse):
    # an AC-coupled loop crosses 0 dB twice; a double zero makes the low crossing the poor one
    zeros = 2 if worse == "low" else 1
    highs = (1e8,) if worse == "low" else (1e8, 2e8, 2e8)
    gain = lambda f: 10 * (1j * f / 1e5) ** zeros / (1 + 1j * f / 1e5) ** zeros * poles(*highs)(f)
    found = loops.margin(FREQUENCY, gain(FREQUENCY))
    low = exact_margin(gain, 1e3, 1e6)
    high = exact_margin(gain, 1e7, 1e10)
    assert found.value == pytest.approx(min(low, high), abs=0.2)
    assert (found.frequency < 1e6) == (worse == "low")
    assert abs(low - high) > 20


def test_loop_with_gain_at_the_start_is_judged_there_too():
    # positive feedback with gain 5 at low frequency
    found = loops.margin(FREQUENCY, -5 * poles(1e6)(FREQUENCY))
    assert found.kind == "phase"
    assert found.value == pytest.approx(0.0, abs=0.1)
    assert found.frequency == FREQUENCY[0]


def test_loop_below_0_db_with_a_wide_gain_margin_counts_as_180():
    found = loops.margin(FREQUENCY, 0.2 * np.exp(1j * np.radians(170)) * poles(1e6)(FREQUENCY))
    assert found.kind == "gain"
    assert found.value == pytest.approx(-20 * np.log10(0.2), abs=0.01)
    assert found.counted_deg == 180.0


def test_loop_just_below_0_db_counts_as_its_phase_margin_at_the_peak():
    found = loops.margin(FREQUENCY, 0.8 * np.exp(1j * np.radians(150)) * poles(1e6)(FREQUENCY))
    assert found.kind == "gain"
    assert found.value == pytest.approx(-20 * np.log10(0.8), abs=0.01)
    assert found.counted_deg == pytest.approx(30.0, abs=0.1)
    assert found.frequency == FREQUENCY[0]


def test_band_pass_loop_below_0_db_is_read_at_its_peak_not_its_first_point():
    # inverted band-pass: abs(T) 0.8 at about 3.2 MHz with the phase at 180 degrees, 90 degrees off at the ends
    band_pass = lambda f: -0.8 * (1j * f / 1e5) / (1 + 1j * f / 1e5) / (1 + 1j * f / 1e8)
    found = loops.margin(FREQUENCY, band_pass(FREQUENCY))
    peak = int(np.argmax(abs(band_pass(FREQUENCY))))
    assert 0 < peak < FREQUENCY.size - 1
    assert found.kind == "gain"
    assert found.value == pytest.approx(-20 * np.log10(abs(band_pass(FREQUENCY[peak]))), abs=1e-9)
    assert found.value == pytest.approx(-20 * np.log10(0.8), abs=0.01)
    assert found.frequency == pytest.approx(np.sqrt(1e5 * 1e8), rel=0.05)
    assert found.counted_deg == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("phase, margin", [(0, 180), (190, 10), (-190, 10), (350, 170), (-90, 90), (180, 0), (540, 0)])
def test_phase_margin_wraps(phase, margin):
    assert loops.phase_margin_deg(phase) == pytest.approx(margin)


def test_margin_rejects_a_sweep_that_ends_with_gain_or_holds_garbage():
    with pytest.raises(ValueError):
        loops.margin(FREQUENCY, 20 * poles(1e12)(FREQUENCY))
    gain = 20 * poles(1e5, 1e7)(FREQUENCY)
    gain[100] = np.nan
    with pytest.raises(ValueError):
        loops.margin(FREQUENCY, gain)
    with pytest.raises(ValueError):
        loops.margin(FREQUENCY[::-1], 20 * poles(1e5, 1e7)(FREQUENCY))


@pytest.mark.parametrize("at", [0, 100, -1])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_margin_rejects_a_frequency_that_is_not_a_number(at, bad):
    frequency = FREQUENCY.copy()
    frequency[at] = bad
    with pytest.raises(ValueError):
        loops.margin(frequency, 20 * poles(1e5, 1e7)(FREQUENCY))


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")])
def test_smallest_margin_in_any_order(order):
    values = {"a": loops.Margin("phase", 70.0, 1e7, 70.0), "b": loops.Margin("gain", 3.0, 2e7, 40.0),
              "c": loops.Margin("gain", 20.0, 3e7, 180.0)}
    key, found = loops.smallest_margin({name: values[name] for name in order})
    assert key == "b" and found.counted_deg == 40.0


def test_smallest_margin_ranks_a_loop_below_0_db_by_its_counted_degrees():
    # the two loops below 0 dB hold 3.1 and 14 dB, fewer than the self-bias loop's 64 degrees,
    # but they count as 160 and 180 degrees, so the self-bias loop is the smallest
    selfbias = lambda f: 30 * poles(1e5, 5e6)(f)
    responses = {("selfbias", 4, 0): selfbias(FREQUENCY),
                 ("boost", 0, 4): 0.7 * np.exp(1j * np.radians(20)) * poles(1e6)(FREQUENCY),
                 ("bank", 2, 2): 0.2 * poles(1e6)(FREQUENCY)}
    margins = {run: loops.margin(FREQUENCY, gain) for run, gain in responses.items()}
    boost, bank, crossing = margins["boost", 0, 4], margins["bank", 2, 2], margins["selfbias", 4, 0]
    assert (boost.kind, bank.kind, crossing.kind) == ("gain", "gain", "phase")
    assert boost.value == pytest.approx(-20 * np.log10(0.7), abs=0.01) and boost.counted_deg == pytest.approx(160.0, abs=0.1)
    assert bank.value == pytest.approx(-20 * np.log10(0.2), abs=0.01) and bank.counted_deg == 180.0
    assert crossing.value == pytest.approx(exact_margin(selfbias, 1e5, 1e9), abs=0.1)
    assert boost.value < bank.value < crossing.value < boost.counted_deg

    key, found = loops.smallest_margin(margins)
    assert key == ("selfbias", 4, 0) and found is crossing
    smallest, figures = loops.margin_figures(margins)
    assert smallest == "selfbias"
    assert figures["phase_margin_min_deg"] == pytest.approx(crossing.value, abs=1e-9)
    assert (figures["phase_margin_min_bias_code"], figures["phase_margin_min_rf_code"]) == (4, 0)


def test_smallest_margin_rejects_nan_and_nothing():
    with pytest.raises(ValueError):
        loops.smallest_margin({"a": loops.Margin("phase", np.nan, 1e7, np.nan), "b": loops.Margin("phase", 60, 1e7, 60)})
    with pytest.raises(ValueError):
        loops.smallest_margin({})


# BENCH RUNS
PROBES = {name: loops.Probe(f"v.xamp.vprobe_{name}", f"i.xamp.iprobe_{name}", f"v(xamp.probe_{name})")
          for name in ("boost", "bank")}
LOOPS = {("boost", 0, 4): (100.0, (1e5, 1e7, 3e7)), ("bank", 0, 4): (30.0, (1e6, 1e8)),
         ("boost", 4, 0): (10.0, (1e6,))}


def probe_plots(runs):
    plots = []
    for run in runs:
        name, gain, corners = run[0], *LOOPS[run]
        # a unilateral split with z_out = 0 has T = gain, so its load side follows the poles
        t = gain * poles(*corners)(FREQUENCY)
        v_load, i_load = probe_runs(unilateral(t, 0.0, 1e3))
        axis = {"frequency": FREQUENCY.astype(complex)}
        plots += [Plot("AC Analysis", vectors={**axis, PROBES[name].load.lower(): v_load}),
                  Plot("AC Analysis", vectors={**axis, f"i({PROBES[name].series})".lower(): i_load})]
    return plots


@pytest.mark.parametrize("runs", [list(LOOPS), list(LOOPS)[::-1]])
def test_run_margins_pair_each_voltage_run_with_its_current_run(runs):
    margins = loops.run_margins(probe_plots(runs), runs, PROBES)
    for run in runs:
        gain, corners = LOOPS[run]
        expected = loops.margin(FREQUENCY, gain * poles(*corners)(FREQUENCY))
        assert (margins[run].kind, margins[run].frequency) == (expected.kind, pytest.approx(expected.frequency, rel=1e-9))
        assert (margins[run].value, margins[run].counted_deg) == pytest.approx((expected.value, expected.counted_deg), abs=1e-9)
    assert len({round(found.value, 3) for found in margins.values()}) == 3


def test_run_margins_refuse_a_missing_run_or_unequal_axes():
    runs = list(LOOPS)
    plots = probe_plots(runs)
    with pytest.raises(ValueError):
        loops.run_margins(plots[:-1], runs, PROBES)
    plots[3].vectors["frequency"] = plots[3].vectors["frequency"] * 1.01
    with pytest.raises(ValueError):
        loops.run_margins(plots, runs, PROBES)


def test_margin_figures_print_each_loop_and_the_smallest():
    margins = {("boost", 0, 4): loops.Margin("phase", 70.0, 2e7, 70.0),
               ("bank", 2, 2): loops.Margin("gain", 3.0, 2.5e6, 40.0),
               ("selfbias", 4, 0): loops.Margin("gain", 20.0, 1e3, 180.0)}
    smallest, figures = loops.margin_figures(margins)
    assert smallest == "bank"
    assert figures == {"boost_b0_r4_phase_margin_deg": 70.0, "boost_b0_r4_frequency_mhz": 20.0,
                       "bank_b2_r2_gain_margin_db": 3.0, "bank_b2_r2_counted_deg": 40.0, "bank_b2_r2_frequency_mhz": 2.5,
                       "selfbias_b4_r0_gain_margin_db": 20.0, "selfbias_b4_r0_counted_deg": 180.0,
                       "selfbias_b4_r0_frequency_mhz": 1e-3,
                       "phase_margin_min_deg": 40.0, "phase_margin_min_bias_code": 2, "phase_margin_min_rf_code": 2,
                       "phase_margin_min_frequency_mhz": 2.5}
