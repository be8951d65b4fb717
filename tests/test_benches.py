import importlib
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from eisel import loops, model, ngspice, rf, stability, top

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


# STAND-IN FOR NGSPICE
def write_raw(path, plots, append):
    """Binary raw plots, each (plotname, {vector: values}) with its scale first."""
    with open(path, "ab" if append else "wb") as handle:
        for name, vectors in plots:
            is_complex = any(np.iscomplexobj(values) for values in vectors.values())
            table = np.column_stack([np.asarray(values, complex if is_complex else float) for values in vectors.values()])
            lines = ["Title: stand-in", "Date: none", f"Plotname: {name}", f"Flags: {'complex' if is_complex else 'real'}",
                     f"No. Variables: {len(vectors)}", f"No. Points: {table.shape[0]}", "Variables:"]
            lines += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(vectors)]
            handle.write(("\n".join(lines + ["Binary:"]) + "\n").encode())
            if is_complex:
                table = np.stack([table.real, table.imag], axis=-1).reshape(table.shape[0], -1)
            handle.write(table.astype("<f8").tobytes())


class StandIn:
    """Plays ngspice for one bench: walks the control lines, keeps what alter set, and writes raw files.

    analyses maps an analysis command (ac, noise, tran) to a function of the stand-in and the
    command's words that returns (plotname, {vector: values}) with the scale first. printed
    maps a name to the value that a print of it logs, and measured a measure to its value.
    """

    def __init__(self, analyses, printed=None, measured=None):
        self.analyses, self.printed, self.measured = analyses, printed or {}, measured or {}
        self.decks = []

    def level(self, source):
        return self.alters.get((source, "dc"), 0.0)

    def code(self, prefix):
        return sum(1 << bit for bit in range(3) if self.level(f"v{prefix}{bit}") > 0.9)

    def __call__(self, deck_path, folder):
        text = Path(deck_path).read_text()
        self.decks.append(text)
        self.deck, self.alters, written, appending, last, log = text, {}, set(), False, None, []
        for line in text.split(".control", 1)[1].split(".endc", 1)[0].splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "alter":
                key, value = words[2].split("=")
                self.alters[(words[1], key)] = float(value)
            elif words[0] == "set" and words[1] == "appendwrite":
                appending = True
            elif words[0] in self.analyses:
                last = self.analyses[words[0]](self, words)
            elif words[0] == "write":
                name, vectors = last
                wanted = list(vectors) if words[2:] == ["all"] else [next(iter(vectors))] + words[2:]
                path = Path(folder) / words[1]
                write_raw(path, [(name, {vector: vectors[vector] for vector in wanted})], appending or path in written)
                written.add(path)
            elif words[0] == "print":
                log += [f"{name} = {self.printed[name]!r}" for name in words[1:]]
            elif words[0] == "meas":
                start, stop = (float(word.split("=")[1]) for word in words[-2:])
                log.append(f"{words[2]} = {self.measured[words[2]]!r} from= {start!r} to= {stop!r}")
        return "\n".join(log) + "\n"


@pytest.fixture
def corner_folder(tmp_path, monkeypatch):
    # the environment that the sign-off tool hands to a command bench, at ss_hot
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt eisel_core vdd vss\n.ends\n")
    for key, value in {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "85",
                       "SIGNOFF_SEED": "1", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path / "pdk")}.items():
        monkeypatch.setenv(key, value)
    return tmp_path


def run_bench(name, stand_in, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", stand_in)
    importlib.import_module(name).main()
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def sweep(points, start, stop):
    """Frequencies of a sweep by decades."""
    points, start, stop = int(points), float(start), float(stop)
    return np.logspace(np.log10(start), np.log10(stop), int(round(points * np.log10(stop / start))) + 1)


# TWO TONES
def cubic_transient(a1, a3, a5=0.0, step_scale=False):
    """A stand-in transient of a1 x + a3 x^3 + a5 x^5, where a3 may scale with the time step."""

    def transient(stand_in, words):
        tones = [(float(emf), float(frequency)) for emf, frequency in re.findall(r"sin\(0 (\S+) (\S+)\)", stand_in.deck)]
        step, stop = float(words[1]), float(words[2])
        # ngspice ends on the stop time, so the record holds whole cycles
        time = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
        # the matched input sees half of each EMF
        x = sum(emf / 2 * np.sin(2 * np.pi * frequency * time) for emf, frequency in tones)
        cubic = a3 * step / 10e-12 if step_scale else a3
        y = a1 * x + cubic * x**3 + a5 * x**5
        return "Transient Analysis", {"time": time, "v(outp)": 0.9 + y / 2, "v(outn)": 0.9 - y / 2}

    return transient


def test_iip3_bench_reads_the_iip3_of_a_cubic(corner_folder, monkeypatch, capsys):
    monkeypatch.setenv("EISEL_WORKERS", "1")
    # an intercept near -10 dBm, as the core's, keeps the products far above the analysis' own floor
    a1, a3 = 10.0, -1500.0
    stand_in = StandIn({"tran": cubic_transient(a1, a3)})
    figures = run_bench("iip3", stand_in, monkeypatch, capsys)
    # the input amplitude of each tone at which IM3 would meet the tone
    iip3_amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    assert figures["iip3_dbm"] == pytest.approx(10 * np.log10(iip3_amplitude**2 / 100 / 1e-3), abs=0.05)
    assert figures["iip3_lower_level_dbm"] == pytest.approx(figures["iip3_dbm"], abs=0.05)
    assert figures["fundamental_mv"] == pytest.approx(1e3 * a1 * rf.source_emf(-40.0) / 2, rel=0.01)
    assert figures["im3_growth"] == pytest.approx(3.0, abs=0.01)
    assert figures["iip3_half_step_change_db"] == pytest.approx(0.0, abs=1e-9)

    # three runs: -40 dBm a tone, 5 dB lower, and -40 dBm at half the step
    levels = [float(re.search(r"sin\(0 (\S+) ", deck).group(1)) for deck in stand_in.decks]
    steps = [float(re.search(r"(?m)^tran (\S+) ", deck).group(1)) for deck in stand_in.decks]
    assert levels == pytest.approx([rf.source_emf(-40.0), rf.source_emf(-45.0), rf.source_emf(-40.0)], rel=1e-5)
    assert steps == pytest.approx([10e-12, 10e-12, 5e-12])


def test_iip3_bench_shows_im3_that_grows_five_to_one(corner_folder, monkeypatch, capsys):
    # a fifth-order term alone makes products that grow 5 dB per dB, so the growth row fails
    monkeypatch.setenv("EISEL_WORKERS", "1")
    figures = run_bench("iip3", StandIn({"tran": cubic_transient(10.0, 0.0, a5=-1e8)}), monkeypatch, capsys)
    assert figures["im3_growth"] == pytest.approx(5.0, abs=0.02)


def test_iip3_bench_shows_a_step_that_moves_the_intercept(corner_folder, monkeypatch, capsys):
    # the cubic term halves with the step, which lifts the intercept by 10 log10(2) dB
    monkeypatch.setenv("EISEL_WORKERS", "1")
    figures = run_bench("iip3", StandIn({"tran": cubic_transient(10.0, -1500.0, step_scale=True)}), monkeypatch, capsys)
    assert figures["iip3_half_step_change_db"] == pytest.approx(10 * np.log10(2), abs=0.02)


def test_iip3_bench_records_after_the_gain_has_settled(corner_folder, monkeypatch, capsys):
    # ngspice itself runs the stand-in in place of the bench circuit; a record from 3 ns would read about 2 dB low
    stand_in = (CASES / "iip3_start_up.spice").read_text()
    monkeypatch.setattr(top, "circuit", lambda corner, title, **options: stand_in)
    figures = run_bench("iip3", ngspice.run, monkeypatch, capsys)
    iip3_amplitude = np.sqrt(4 / 3 * 10 / 1500)
    assert figures["iip3_dbm"] == pytest.approx(10 * np.log10(iip3_amplitude**2 / 100 / 1e-3), abs=0.1)
    assert figures["fundamental_mv"] == pytest.approx(1e3 * 10 * rf.source_emf(-40.0) / 2, rel=0.01)
    # from 3 ns the growth reads 1.9
    assert figures["im3_growth"] == pytest.approx(3.0, abs=0.05)


# START-UP
def test_startup_bench_times_settling_from_the_end_of_the_ramp(corner_folder, monkeypatch, capsys):
    finals = {"i(vsup)": -6.8e-3, "v(rfin)": 0.31, "v(xtop.xdrawn.fb)": 0.8, "v(xtop.xdrawn.xcore_n1)": 0.35,
              "v(xtop.outn_s)": 0.8, "v(xtop.n1_s)": 0.34}
    # 2% of the final value is reached ln(50) time constants after the ramp ends
    settle = {"i(vsup)": 1.46e-6, "v(rfin)": 1.2e-6, "v(xtop.xdrawn.fb)": 0.8e-6, "v(xtop.xdrawn.xcore_n1)": 1.0e-6,
              "v(xtop.outn_s)": 0.3e-6, "v(xtop.n1_s)": 0.2e-6}

    def transient(stand_in, words):
        ramp_end = float(re.search(r"vsup vdd 0 pwl\(0 0 (\S+) 1\.62\)", stand_in.deck).group(1))
        time = np.arange(0, float(words[2]), 1e-9)
        after = np.clip(time - ramp_end, 0, None)
        vectors = {"time": time}
        for name, final in finals.items():
            vectors[name] = np.where(time < ramp_end, 0.0, final * (1 - np.exp(-after * np.log(50) / settle[name])))
        return "Transient Analysis", vectors

    printed = {f"final_{re.sub(r'[^a-z0-9]+', '_', name).strip('_')}": value for name, value in finals.items()}
    figures = run_bench("startup", StandIn({"tran": transient}, printed), monkeypatch, capsys)
    assert figures["settle_us"] == pytest.approx(1.46, abs=2e-3)
    assert figures["settle_v_xtop_outn_s_us"] == pytest.approx(0.3, abs=2e-3)
    assert figures["idle_current_ma"] == pytest.approx(6.8, rel=1e-9)


# STABILITY
def three_port(bias, rf_code, frequency):
    # passive, unequal between codes (1, 3) and (3, 1), and least stable at a different frequency in each span
    base = np.array([[60.0, 5.0, -4.0], [8.0, 45.0, 9.0], [-3.0, 7.0, 50.0]])
    shape = 1 + 0.1 * bias + 0.3 * rf_code
    tilt = np.log10(frequency)[:, None, None]
    return base * shape * (1 + 0.02 * tilt) + 1j * base * np.sin(tilt * (1 + 0.1 * bias)) / 5


def test_stability_bench_keeps_codes_ports_and_spans_apart(corner_folder, monkeypatch, capsys):
    ports = ("rfin", "outp", "outn")

    def ac(stand_in, words):
        frequency = sweep(*words[2:5])
        driven = [port for port in ports if stand_in.alters.get((f"iport_{port}", "ac")) == 1]
        assert len(driven) == 1
        z = three_port(stand_in.code("bias_code"), stand_in.code("rf_code"), frequency)[:, :, ports.index(driven[0])]
        return "AC Analysis", {"frequency": frequency, **{f"v({port})": z[:, index] for index, port in enumerate(ports)}}

    figures = run_bench("stability", StandIn({"ac": ac}), monkeypatch, capsys)
    frequency = np.logspace(3, np.log10(2e10), int(round(20 * np.log10(2e10 / 1e3))) + 1)
    for span, name in (((10e6, 20e9), "mu_min"), ((1e3, 10e6), "mu_min_below_band")):
        found = {}
        for bias in range(5):
            for rf_code in range(5):
                mu = stability.mu_factor(stability.s_from_z(*stability.twoport(three_port(bias, rf_code, frequency), "differential")))
                found[bias, rf_code] = stability.mu_min(frequency, mu, *span)
        (bias, rf_code), (mu, at) = stability.least_stable(found)
        assert (figures[name], figures[f"{name}_bias_code"], figures[f"{name}_rf_code"]) == (pytest.approx(mu, abs=1e-4), bias, rf_code)
        assert figures[f"{name}_frequency_mhz"] == pytest.approx(at / 1e6, rel=1e-3)
    assert figures["mu_min"] != pytest.approx(figures["mu_min_below_band"], abs=1e-3)


# KICKS
def test_kick_bench_times_each_kick_from_the_end_of_its_falling_edge(corner_folder, monkeypatch, capsys):
    taus = {("rfin", 0): 9e-9, ("outn", 0): 5e-9, ("rfin", 4): 7e-9, ("outn", 4): 11e-9}

    def transient(stand_in, words):
        code = stand_in.code("bias_code")
        time = np.arange(0, float(words[2]), 10e-12)
        signals = {"out": np.full_like(time, 0.01), "common": np.full_like(time, 0.9), "rfin": np.full_like(time, 0.3)}
        for pin, pulse in re.findall(r"ikick_(\w+) 0 \w+ pwl\(([^)]*)\)", stand_in.deck):
            points = [float(word) for word in pulse.split()]
            start, end = points[2], points[-2]
            for index, name in enumerate(signals):
                size = 0.05 * (index + 1)
                signals[name][(time >= start) & (time < end)] += size
                signals[name][time >= end] += size * np.exp(-(time[time >= end] - end) / taus[pin, code])
        return "Transient Analysis", {"time": time, "v(outp)": signals["common"] + signals["out"] / 2,
                                      "v(outn)": signals["common"] - signals["out"] / 2, "v(rfin)": signals["rfin"]}

    figures = run_bench("kick", StandIn({"tran": transient}), monkeypatch, capsys)
    for (pin, code), tau in taus.items():
        for name in ("out", "common", "rfin"):
            assert figures[f"kick_{pin}_code{code}_{name}_settle_ns"] == pytest.approx(tau * np.log(100) * 1e9, abs=0.03)
    assert figures["kick_settle_max_ns"] == pytest.approx(11 * np.log(100), abs=0.03)


# TRIM MAP AND RF FIGURES
def code_response(bias, rf_code, frequency):
    # gain and match that differ between codes (b, r) and (r, b)
    z_in = np.full(frequency.size, 52.0 + 8 * bias + 3 * rf_code, complex)
    v_rfin = top.SOURCE_EMF * z_in / (50 + z_in)
    return {"frequency": frequency, "v(rfin)": v_rfin, f"i({top.SOURCE})": -v_rfin / z_in,
            "v(outp)": (4.0 + bias + 0.1 * rf_code) * v_rfin, "v(outn)": -4.0 * v_rfin}


def noise_response(bias, rf_code, frequency):
    source = np.full(frequency.size, 1e-9)
    device = source * np.sqrt(0.5 + 0.1 * bias + 0.02 * rf_code)
    return {"frequency": frequency, "onoise_spectrum": np.sqrt(source**2 + device**2), f"onoise_{top.SOURCE_RESISTOR}": source,
            "onoise_m.xtop.xcore.xmn1.msky130_fd_pr__nfet_01v8": device}


def rf_stand_in(measured=None):
    def ac(stand_in, words):
        return "AC Analysis", code_response(stand_in.code("bias_code"), stand_in.code("rf_code"), sweep(*words[2:5]))

    def noise(stand_in, words):
        # noise v(outp,outn) vs lin 1 1e9 1e9 1, or by decades
        frequency = np.array([float(words[5])]) if words[3] == "lin" else sweep(*words[4:7])
        return "Noise Spectral Density Curves", noise_response(stand_in.code("bias_code"), stand_in.code("rf_code"), frequency)

    return StandIn({"ac": ac, "noise": noise}, measured=measured)


def test_trim_map_bench_names_each_code_by_its_own_figures(corner_folder, monkeypatch, capsys):
    figures = run_bench("trim_map", rf_stand_in(), monkeypatch, capsys)
    for bias in range(5):
        for rf_code in range(5):
            v_rfin = top.SOURCE_EMF * (52.0 + 8 * bias + 3 * rf_code) / (102.0 + 8 * bias + 3 * rf_code)
            gain = 20 * np.log10((8.0 + bias + 0.1 * rf_code) * v_rfin / (top.SOURCE_EMF / 2))
            assert figures[f"gain_db_b{bias}_r{rf_code}"] == pytest.approx(gain, abs=1e-4)
            # NF at the corner's 85 C, so the source is referred to 290 K
            factor = 1 + (0.5 + 0.1 * bias + 0.02 * rf_code) * (85 + 273.15) / 290
            assert figures[f"nf_db_b{bias}_r{rf_code}"] == pytest.approx(10 * np.log10(factor), abs=1e-4)
            z_in = 52.0 + 8 * bias + 3 * rf_code
            assert figures[f"s11_db_b{bias}_r{rf_code}"] == pytest.approx(20 * np.log10((z_in - 50) / (z_in + 50)), abs=1e-4)


def test_trim_bench_takes_power_at_the_corner_supply(corner_folder, monkeypatch):
    import trim

    stand_in = rf_stand_in({"supply_current": -5.0e-3, "iref_volts": 0.7})
    monkeypatch.setattr(ngspice, "run", stand_in)
    corner = top.corner_from_environment()
    figures, parts = trim.measure_rf(corner, 1, 3)
    assert figures["power_mw"] == pytest.approx(5.0 * 1.62 + 0.07, rel=1e-9)
    assert figures["gain_db"] == pytest.approx(20 * np.log10((9.3 * 2 * 69 / 119) / 1), abs=1e-9)
    assert parts["xtop.xcore.xmn1"] == pytest.approx(0.66, rel=1e-9)


def test_trim_bench_averages_the_supply_after_start_up(corner_folder, monkeypatch):
    import trim

    # ngspice runs the stand-in in place of the bench circuit
    stand_in = (CASES / "trim_start_up.spice").read_text()
    monkeypatch.setattr(top, "circuit", lambda corner, title, **options: stand_in)
    figures, _ = trim.measure_rf(top.corner_from_environment(), 2, 2)
    # 5 mA from 1.62 V and 0.7 V at the reference; the start-up current would add about 2 mW to an average from 0
    assert figures["power_mw"] == pytest.approx(5.0 * 1.62 + 1e3 * 0.7 * top.IREF_AMPS, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(9 * 2 * 75 / 125), abs=1e-6)


# LOOPS
LOOP_CELLS = """.subckt lna_core vdd vss rfin outp outn fb gg gn
xc3 gg fb stand_in_cap
xrb1 gn fb stand_in_res
xmpco vcp vce vdd vdd stand_in_pfet
xmnce vce vcd vss vss stand_in_nfet
.ends
.subckt replica_sensor vdd vss vcp_s
xmpco vcp_s vce vdd vdd stand_in_pfet
xmnce vce vcd vss vss stand_in_nfet
.ends
.subckt eisel_core vdd vss rfin outp outn fb
xcore vdd vss rfin outp outn fb gg gn lna_core
xbank fb rfin rf_bank
xsensor vdd vss vcp_s replica_sensor
.ends
"""


def loop_gain(name, bias, rf_code, frequency):
    # unequal between codes (0, 4) and (4, 0), so a transpose shows
    # the boost loop is a band pass below 0 dB, judged at its peak
    size = 1 + 0.3 * bias + 0.05 * rf_code
    if name == "boost":
        high = 1e8 / (1 + 0.5 * bias + 0.1 * rf_code)
        return 0.3 * size * np.exp(1j * np.radians(140)) * (1j * frequency / 1e5) / (1 + 1j * frequency / 1e5) \
            / (1 + 1j * frequency / high)
    gain, corners = {"bank": (8.0, (1e5, 3e7)), "selfbias": (40.0, (1e5, 1e7, 3e7)),
                     "cascode": (20.0, (1e6, 4e7)), "cascode_sensor": (20.0, (3e6, 1e8, 3e8))}[name]
    return gain * size * np.prod([1 / (1 + 1j * frequency / corner) for corner in corners], axis=0)


def test_loops_bench_pairs_each_loop_and_code_with_its_runs(corner_folder, monkeypatch, capsys):
    (corner_folder / "netlist.spice").write_text(LOOP_CELLS)

    def ac(stand_in, words):
        frequency = sweep(*words[2:5])
        active = [(name, kind) for (name, key), value in stand_in.alters.items() if key == "ac" and value == 1
                  for kind in ("vprobe", "iprobe") if f".{kind}_" in name]
        assert len(active) == 1
        (source, kind), = active
        name = source.split(f".{kind}_", 1)[1]
        path = source[2:].rsplit(".", 1)[0]
        t = loop_gain(name, stand_in.code("bias_code"), stand_in.code("rf_code"), frequency)
        # with no current through the series source in the current run, the voltage run alone gives T
        if kind == "vprobe":
            return "AC Analysis", {"frequency": frequency, f"v({path}.probe_{name})": -1 / (1 + t)}
        return "AC Analysis", {"frequency": frequency, f"i(v.{path}.vprobe_{name})": np.zeros_like(t)}

    figures = run_bench("loops", StandIn({"ac": ac}), monkeypatch, capsys)
    frequency = sweep(40, 1e3, 2e10)
    found = {(name, bias, rf_code): loops.margin(frequency, loop_gain(name, bias, rf_code, frequency))
             for name in ("boost", "bank", "selfbias", "cascode", "cascode_sensor")
             for bias in (0, 2, 4) for rf_code in (0, 2, 4)}
    (name, bias, rf_code), smallest = loops.smallest_margin(found)
    assert (figures["phase_margin_min_bias_code"], figures["phase_margin_min_rf_code"]) == (bias, rf_code)
    assert figures["phase_margin_min_deg"] == pytest.approx(smallest.counted_deg, abs=0.01)
    for (name, bias, rf_code), margin in found.items():
        label = f"{name}_b{bias}_r{rf_code}"
        key = f"{label}_phase_margin_deg" if margin.kind == "phase" else f"{label}_gain_margin_db"
        assert figures[key] == pytest.approx(margin.value, abs=0.01)


# TRIM
def test_trim_bench_prints_the_pick_its_range_margin_and_the_gain_error(corner_folder, monkeypatch, capsys):
    network = model.load(ROOT / "model/network.txt")
    readings = (network.low[:10] + network.high[:10]) / 2
    readings[3] = network.low[3] - 0.4e-3                      # inside the margin, 0.6 mV to spare
    readings[7] = network.high[7] + 0.1e-3                     # 0.9 mV to spare
    printed = {f"sense{channel}": float(volts) for channel, volts in enumerate(readings)}
    stand_in = rf_stand_in({"supply_current": -5.0e-3, "iref_volts": 0.7})
    stand_in.printed = printed
    figures = run_bench("trim", stand_in, monkeypatch, capsys)

    chosen = model.pick(network, readings, model.excluded_codes(ROOT / "doc/trim_map.csv"))
    assert (figures["bias_code"], figures["rf_code"]) == (chosen.bias_code, chosen.rf_code)
    assert figures["readings_in_range"] == 1
    assert figures["range_margin_mv"] == pytest.approx(0.6, abs=1e-6)
    # the stand-in's gain at the picked code, at the test condition
    z_in = 52.0 + 8 * chosen.bias_code + 3 * chosen.rf_code
    simulated = 20 * np.log10((8.0 + chosen.bias_code + 0.1 * chosen.rf_code) * 2 * z_in / (z_in + 50))
    assert figures["test_gain_db"] == pytest.approx(simulated, abs=1e-4)
    assert figures["model_gain_error_db"] == pytest.approx(abs(chosen.predicted["gain_db"] - simulated), abs=1e-4)
    assert figures["power_mw"] == pytest.approx(5.0 * 1.62 + 0.07, abs=1e-4)
