import csv
import math
from pathlib import Path

import numpy as np
import pytest

from eisel import model
from eisel.model import (FIGURES, HIDDEN, INPUTS, Model, ModelError, Network, fit_network, fom, load,
                         margins, pick, save, train)

VOLTAGES = np.full(10, 0.5)
LOW = np.array([0.0] * 10 + [0.0, 0.0])
HIGH = np.array([1.0] * 10 + [4.0, 4.0])
UNIT_ERROR = {figure: 1.0 for figure in FIGURES}


def code_network(constant, bias_slope=0.0, rf_slope=0.0):
    """constant + bias_slope tanh(u_bias) + rf_slope tanh(u_rf), with codes 0..4 scaled to -1..1."""
    W = np.zeros((HIDDEN, len(INPUTS)))
    W[0, 10] = W[1, 11] = 1.0
    v = np.zeros(HIDDEN)
    v[0], v[1] = bias_slope, rf_slope
    return Network(W=W, b=np.zeros(HIDDEN), v=v, c=constant, mean=0.0, scale=1.0)


def hand_model(gain, nf, s11, rms_error=UNIT_ERROR):
    return Model(low=LOW.copy(), high=HIGH.copy(), networks={"gain_db": gain, "nf_db": nf, "s11_db": s11},
                 rms_error=dict(rms_error), seed=0, trained_on="hand-set weights")


def rf_trade(slope, gain_at_zero=14.0):
    # Gain and S11 both move with the RF code, the same way, so one code balances them.
    # With slope 2 the balance falls at tanh(u_rf) = tanh(0.5), RF code 3, and with -2 at RF code 1.
    return hand_model(gain=code_network(gain_at_zero, rf_slope=slope), nf=code_network(2.5),
                      s11=code_network(-7 - 1 - 4 * math.tanh(0.5), rf_slope=slope))


def trade_margin(slope, rf, gain_at_zero=14.0):
    t = math.tanh(rf / 2 - 1)
    gain = gain_at_zero - 13 + slope * t
    s11 = 1 + 4 * math.tanh(0.5) - slope * t
    return min(gain, s11, 2.5)


# FIGURE OF MERIT
SIMULATED = np.array([1.0, 2.0, 3.0, 4.0])  # population std sqrt(5/4)


def test_perfect_predictor_scores_zero():
    assert fom(SIMULATED, SIMULATED) == 0.0


def test_mean_scores_one():
    assert fom(np.full(4, SIMULATED.mean()), SIMULATED) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("offset", [0.5, -0.25, 3.0])
def test_offset_scores_offset_over_std(offset):
    assert fom(SIMULATED + offset, SIMULATED) == pytest.approx(abs(offset) / math.sqrt(5 / 4), rel=1e-12)


def test_factor_of_two_would_be_caught():
    found = fom(SIMULATED + 0.5, SIMULATED)
    assert found == pytest.approx(0.4472135955, rel=1e-9)
    for wrong in (2 * found, found / 2, 0.5 / SIMULATED.std(ddof=1)):
        assert wrong != pytest.approx(found, rel=1e-3)


@pytest.mark.parametrize("predicted, simulated", [
    (np.ones(3), np.ones(3)),
    (np.ones(3), np.arange(4.0)),
    (np.array([1.0, np.nan]), np.array([1.0, 2.0])),
])
def test_fom_refuses_bad_input(predicted, simulated):
    with pytest.raises(ModelError):
        fom(predicted, simulated)


# MARGINS
def test_margins_count_in_rms_errors_and_are_positive_when_met():
    found = margins({"gain_db": 14.0, "nf_db": 4.0, "s11_db": -10.0},
                    {"gain_db": 0.5, "nf_db": 0.25, "s11_db": 1.0})
    assert found == pytest.approx({"gain_db": 2.0, "nf_db": 4.0, "s11_db": 3.0})
    missed = margins({"gain_db": 12.0, "nf_db": 5.5, "s11_db": -6.0}, UNIT_ERROR)
    assert missed == pytest.approx({"gain_db": -1.0, "nf_db": -0.5, "s11_db": -1.0})


def test_margins_need_every_rms_error():
    with pytest.raises(ModelError):
        margins({"gain_db": 14.0, "nf_db": 4.0, "s11_db": -10.0}, {"gain_db": 1.0, "nf_db": 1.0})


# CODE PICK
def prediction_at(hand, bias, rf):
    return hand.predict(np.concatenate([VOLTAGES, [bias, rf]]))


@pytest.mark.parametrize("slope, balanced_rf, gain_winner", [(2.0, 3, 4), (-2.0, 1, 0)])
def test_balanced_code_beats_one_that_wins_on_gain(slope, balanced_rf, gain_winner):
    hand = rf_trade(slope)
    chosen = pick(hand, VOLTAGES)
    assert (chosen.bias_code, chosen.rf_code) == (2, balanced_rf)
    assert chosen.margin == pytest.approx(trade_margin(slope, balanced_rf), rel=1e-12)
    assert chosen.in_range
    balanced = margins(prediction_at(hand, 2, balanced_rf), UNIT_ERROR)
    winner = margins(prediction_at(hand, 2, gain_winner), UNIT_ERROR)
    assert winner["gain_db"] > balanced["gain_db"] and winner["s11_db"] < chosen.margin


@pytest.mark.parametrize("slope, balanced_rf, s11_winner", [(2.0, 3, 0), (-2.0, 1, 4)])
def test_balanced_code_beats_one_that_wins_on_s11(slope, balanced_rf, s11_winner):
    hand = rf_trade(slope)
    balanced = margins(prediction_at(hand, 2, balanced_rf), UNIT_ERROR)
    winner = margins(prediction_at(hand, 2, s11_winner), UNIT_ERROR)
    assert winner["s11_db"] > balanced["s11_db"] and winner["gain_db"] < pick(hand, VOLTAGES).margin


def test_prediction_follows_the_hand_set_weights():
    predicted = prediction_at(rf_trade(2.0), 2, 4)
    assert predicted["gain_db"] == pytest.approx(14 + 2 * math.tanh(1.0), rel=1e-12)
    assert predicted["nf_db"] == 2.5


def test_excluded_code_is_never_picked():
    hand = rf_trade(2.0)
    # (1, 3) and (3, 3) tie once (2, 3) is out, both two steps from nominal, so the lower one is taken
    chosen = pick(hand, VOLTAGES, excluded=[(2, 3)])
    assert (chosen.bias_code, chosen.rf_code) == (1, 3)
    every_rf_3 = [(bias, 3) for bias in model.CODES]
    chosen = pick(hand, VOLTAGES, excluded=every_rf_3)
    assert (chosen.bias_code, chosen.rf_code) == (2, 4)
    assert chosen.margin == pytest.approx(trade_margin(2.0, 4), rel=1e-12)


def test_every_code_excluded_is_a_configuration_error():
    every = [(bias, rf) for bias in model.CODES for rf in model.CODES]
    with pytest.raises(ModelError):
        pick(rf_trade(2.0), VOLTAGES, excluded=every)
    with pytest.raises(ModelError):
        pick(rf_trade(2.0), VOLTAGES, excluded=[(5, 0)])


def test_ties_go_to_nominal_then_the_lower_code():
    flat = hand_model(code_network(14.0), code_network(4.0), code_network(-8.0))
    chosen = pick(flat, VOLTAGES)
    assert (chosen.bias_code, chosen.rf_code, chosen.margin) == (2, 2, 1.0)
    chosen = pick(flat, VOLTAGES, excluded=[(2, 2)])
    assert (chosen.bias_code, chosen.rf_code) == (1, 2)


def test_out_of_range_voltage_is_flagged_and_a_code_still_returned():
    voltages = VOLTAGES.copy()
    voltages[6] = 1.2
    chosen = pick(rf_trade(2.0), voltages)
    assert not chosen.in_range
    assert (chosen.bias_code, chosen.rf_code) == (2, 3)
    assert not rf_trade(2.0).in_range(np.concatenate([voltages, [2, 2]]))


# RANGE FLAG
# each voltage's range differs from the next one's, so a bound read one input along shows
UNEQUAL_LOW = np.array([0.1 * index for index in range(10)] + [0.0, 0.0])
UNEQUAL_HIGH = np.array([0.5 + 0.13 * index for index in range(10)] + [4.0, 4.0])
MIDDLE = (UNEQUAL_LOW[:10] + UNEQUAL_HIGH[:10]) / 2
STEP = 1e-4


def unequal_model():
    flat = hand_model(code_network(14.0), code_network(4.0), code_network(-8.0))
    flat.low, flat.high = UNEQUAL_LOW.copy(), UNEQUAL_HIGH.copy()
    return flat


def reading_at(index, bound, offset):
    """Voltages in the middle of their ranges but one, placed offset beyond its widened bound."""
    voltages = MIDDLE.copy()
    if bound == "low":
        voltages[index] = UNEQUAL_LOW[index] - model.RANGE_MARGIN_V - offset
    else:
        voltages[index] = UNEQUAL_HIGH[index] + model.RANGE_MARGIN_V + offset
    return voltages


@pytest.mark.parametrize("index", [0, 4, 9])
@pytest.mark.parametrize("bound", ["low", "high"])
@pytest.mark.parametrize("offset, inside", [(0.0, True), (-STEP, True), (STEP, False)])
def test_range_flag_at_just_inside_and_just_outside_its_margin(index, bound, offset, inside):
    flat = unequal_model()
    voltages = reading_at(index, bound, offset)
    chosen = pick(flat, voltages)
    assert chosen.in_range is inside
    assert chosen.range_margin == pytest.approx(-offset, abs=1e-12)
    assert model.range_margin_mv(chosen) == pytest.approx(-offset * 1e3, abs=1e-9)
    row = np.concatenate([voltages, [2, 2]])
    assert flat.in_range(row) is inside
    assert flat.range_margin(row) == pytest.approx(-offset, abs=1e-12)


def test_range_margin_is_small_against_the_ranges_and_every_reading_counts():
    # the network extrapolates steeply, so the margin is a millivolt or two, not a share of a range
    assert 0 < model.RANGE_MARGIN_V <= 2e-3
    flat = unequal_model()
    rows = np.array([np.concatenate([reading_at(index, bound, STEP), [2, 2]]) for index in range(10) for bound in ("low", "high")])
    assert not flat.in_range(rows).any()
    np.testing.assert_allclose(flat.range_margin(rows), -STEP, atol=1e-12)
    middle = np.concatenate([MIDDLE, [2, 2]])
    assert flat.range_margin(middle) == pytest.approx(min((UNEQUAL_HIGH - UNEQUAL_LOW)[:10]) / 2 + model.RANGE_MARGIN_V)


@pytest.mark.parametrize("code", [(-0.0005, 2), (2, 4.0005), (4.0005, 0)])
def test_codes_get_no_range_margin(code):
    assert not unequal_model().in_range(np.concatenate([MIDDLE, code]))


def test_negative_best_margin_is_returned_as_it_is():
    chosen = pick(rf_trade(2.0, gain_at_zero=11.0), VOLTAGES)
    assert (chosen.bias_code, chosen.rf_code) == (2, 4)
    assert chosen.margin == pytest.approx(-2 + 2 * math.tanh(1.0), rel=1e-12)
    assert chosen.margin < 0


# FIT
def test_analytic_jacobian_matches_differences():
    rng = np.random.default_rng(2)
    u = rng.uniform(-1, 1, (40, len(INPUTS)))
    parameters = rng.normal(size=HIDDEN * (len(INPUTS) + 2) + 1)
    numeric = np.empty((40, parameters.size))
    for index in range(parameters.size):
        step = np.zeros(parameters.size)
        step[index] = 1e-6
        numeric[:, index] = (model.standard_output(parameters + step, u)
                             - model.standard_output(parameters - step, u)) / 2e-6
    assert np.max(np.abs(model.output_jacobian(parameters, u) - numeric)) < 1e-7


def teacher_network():
    rng = np.random.default_rng(11)
    W = rng.normal(0, 0.6, (3, len(INPUTS)))
    b = rng.normal(0, 0.3, 3)
    return lambda u: 20.0 + np.tanh(u @ W.T + b) @ np.array([1.5, -2.0, 0.8])


def test_fit_reproduces_a_small_network():
    teacher = teacher_network()
    rng = np.random.default_rng(12)
    u, fresh = rng.uniform(-1, 1, (2000, len(INPUTS))), rng.uniform(-1, 1, (1000, len(INPUTS)))
    network = fit_network(u, teacher(u), seed=4)
    error = np.sqrt(np.mean((network.predict(fresh) - teacher(fresh))**2))
    assert error < 0.03 * teacher(fresh).std()


def test_fit_is_repeatable_and_refuses_a_constant_target():
    rng = np.random.default_rng(13)
    u = rng.uniform(-1, 1, (300, len(INPUTS)))
    y = np.sin(u[:, 0]) + u[:, 1]
    first, second = (fit_network(u, y, seed=9, max_evaluations=5) for _ in range(2))
    assert np.array_equal(first.W, second.W) and first.c == second.c
    with pytest.raises(ModelError):
        fit_network(u, np.ones(300), seed=9)


def synthetic_rows(rows, seed):
    rng = np.random.default_rng(seed)
    x = np.column_stack([rng.uniform(0.4, 1.2, (rows, 10)), rng.integers(0, 5, (rows, 2))])
    targets = {"gain_db": 18 + x[:, 0] - 0.8 * x[:, 11], "nf_db": 3 + 0.2 * x[:, 10] * x[:, 1],
               "s11_db": -12 + np.tanh(x[:, 11] - 2)}
    return x, targets


def test_train_scales_to_the_training_range_and_flags_outside_it():
    x, targets = synthetic_rows(400, 14)
    trained = train(x, targets, seed=3, max_evaluations=10)
    assert np.array_equal(trained.low, x.min(axis=0)) and np.array_equal(trained.high, x.max(axis=0))
    u = trained.scale(x)
    assert np.allclose(u.min(axis=0), -1) and np.allclose(u.max(axis=0), 1)
    assert trained.in_range(x).all()
    outside = x[0].copy()
    outside[3] = trained.high[3] + 0.01
    assert not trained.in_range(outside)
    assert set(trained.predict(outside)) == set(FIGURES)
    assert trained.rms_error == {}


def test_train_is_repeatable_with_a_seed_for_each_network():
    x, targets = synthetic_rows(400, 15)
    first, second = (train(x, targets, seed=3, max_evaluations=5) for _ in range(2))
    for figure in FIGURES:
        assert np.array_equal(first.networks[figure].W, second.networks[figure].W)
    other = train(x, targets, seed=4, max_evaluations=5)
    assert not np.array_equal(first.networks["gain_db"].W, other.networks["gain_db"].W)


def test_train_refuses_a_constant_input():
    x, targets = synthetic_rows(400, 16)
    x[:, 5] = 0.7
    with pytest.raises(ModelError, match="sense_vbp_s"):
        train(x, targets, seed=3)


# MODEL FILE
@pytest.fixture(scope="module")
def saved(tmp_path_factory):
    x, targets = synthetic_rows(400, 17)
    trained = train(x, targets, seed=6, trained_on="400 synthetic rows", max_evaluations=10)
    trained.rms_error = model.prediction_rms(trained, *synthetic_rows(200, 18))
    path = tmp_path_factory.mktemp("model") / "model.txt"
    save(trained, path, "tests/test_model.py")
    return trained, path, x


def test_round_trip_predicts_identically(saved):
    trained, path, x = saved
    loaded = load(path)
    assert path.read_text().startswith("# generated by tests/test_model.py\n")
    assert (loaded.seed, loaded.trained_on, loaded.rms_error) == (trained.seed, trained.trained_on, trained.rms_error)
    assert np.array_equal(loaded.low, trained.low) and np.array_equal(loaded.high, trained.high)
    for figure in FIGURES:
        assert np.array_equal(loaded.predict(x)[figure], trained.predict(x)[figure])
    assert pick(loaded, x[0, :10]) == pick(trained, x[0, :10])


def replace_number(text):
    lines = text.splitlines(keepends=True)
    lines[20] = lines[20].replace(lines[20].split()[3], "banana", 1)
    return "".join(lines)


def drop_line(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:10] + lines[11:])


def duplicate_line(text):
    return text.replace("\nseed 6\n", "\nseed 6\nseed 6\n")


def nan_number(text):
    lines = text.splitlines(keepends=True)
    words = lines[-1].split()
    lines[-1] = " ".join(words[:-1] + ["nan"]) + "\n"
    return "".join(lines)


def short_row(text):
    lines = text.splitlines(keepends=True)
    lines[-3] = " ".join(lines[-3].split()[:-1]) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("garble", [
    replace_number,
    drop_line,
    duplicate_line,
    nan_number,
    short_row,
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("# generated by", "# written by", 1),
    lambda text: text + "gain_db c 1.0\n",
    lambda text: "",
], ids=["text for a number", "line removed", "line added", "nan", "number missing", "truncated",
        "no generator", "line appended", "empty"])
def test_garbled_file_is_refused(saved, tmp_path, garble):
    _, path, _ = saved
    broken = tmp_path / "broken.txt"
    broken.write_text(garble(path.read_text()))
    with pytest.raises(ModelError):
        load(broken)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        load(tmp_path / "absent.txt")


class Fixed:
    """Predicts the same figures for every row."""

    def predict(self, rows):
        return {"gain_db": np.full(len(rows), 14.0), "nf_db": np.full(len(rows), 2.5), "s11_db": np.full(len(rows), -10.0)}


def test_prediction_rms_is_the_root_mean_square_error():
    rows = np.tile(np.concatenate([VOLTAGES, [2, 2]]), (2, 1))
    # errors 1 and -7 give 5 (4 as a mean size); 3 and 4 give sqrt(12.5)
    found = model.prediction_rms(Fixed(), rows, {"gain_db": [13.0, 21.0], "nf_db": [2.5, 2.5], "s11_db": [-13.0, -14.0]})
    assert found == {"gain_db": pytest.approx(5.0, rel=1e-12), "nf_db": 0.0, "s11_db": pytest.approx(math.sqrt(12.5), rel=1e-12)}


def test_prediction_rms_refuses_targets_that_do_not_fit_the_rows():
    rows = np.tile(np.concatenate([VOLTAGES, [2, 2]]), (2, 1))
    with pytest.raises(ModelError):
        model.prediction_rms(Fixed(), rows, {"gain_db": [13.0], "nf_db": [2.5, 2.5], "s11_db": [-13.0, -14.0]})
    with pytest.raises(ModelError):
        model.prediction_rms(Fixed(), rows, {"gain_db": [13.0, np.nan], "nf_db": [2.5, 2.5], "s11_db": [-13.0, -14.0]})


@pytest.mark.parametrize("predicted, simulated, error", [(20.3, 20.1, 0.2), (20.0, 20.5, 0.5)])
def test_gain_error_is_the_size_of_predicted_less_simulated(predicted, simulated, error):
    chosen = model.Pick(2, 2, 1.0, True, 1e-3, {"gain_db": predicted, "nf_db": 3.0, "s11_db": -15.0})
    assert model.gain_error_db(chosen, {"gain_db": simulated}) == pytest.approx(error, abs=1e-12)
    with pytest.raises(ModelError):
        model.gain_error_db(chosen, {"gain_db": np.nan})


def test_model_without_rms_error_is_not_saved(tmp_path):
    x, targets = synthetic_rows(400, 19)
    with pytest.raises(ModelError):
        save(train(x, targets, seed=1, max_evaluations=3), tmp_path / "model.txt", "tests/test_model.py")


# TRIM MAP GUARD
ROOT = Path(__file__).resolve().parents[1]
EVERY_CODE = [(bias, rf) for bias in range(5) for rf in range(5)]


def write_trim_map(path, changes=(), corners=model.TRIM_MAP_CORNERS, drop=None):
    # every code comfortably inside the corner limits unless changed: (corner, code, figure, value)
    lines = ["# made by the test", ",".join(model.TRIM_MAP_COLUMNS)]
    for corner in corners:
        for code in EVERY_CODE:
            if (corner, code) == drop:
                continue
            values = {"gain_db": 18.0, "nf_db": 3.0, "s11_db": -15.0}
            for where, changed, figure, value in changes:
                if (where, changed) == (corner, code):
                    values[figure] = value
            lines.append(f"{corner},{code[0]},{code[1]},{values['gain_db']},{values['nf_db']},{values['s11_db']},")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_guard_keeps_out_misses_and_near_misses_at_any_corner(tmp_path):
    limits, guard = model.CORNER_LIMITS, model.GUARD
    changes = [("ss_hot", (0, 0), "gain_db", limits["gain_db"][0] - 1.0),                     # a miss
               ("ss_hot", (0, 1), "nf_db", limits["nf_db"][0] - guard["nf_db"] / 2),          # inside the band
               ("tt", (4, 4), "s11_db", limits["s11_db"][0] - guard["s11_db"] / 2),           # other corner
               ("tt", (3, 3), "gain_db", limits["gain_db"][0] + 2 * guard["gain_db"]),        # outside the band
               ("ss_hot", (2, 2), "nf_db", limits["nf_db"][0] - 2 * guard["nf_db"])]
    found = model.excluded_codes(write_trim_map(tmp_path / "map.csv", changes))
    assert found == {(0, 0), (0, 1), (4, 4)}


def test_guard_holds_the_nf_target_not_only_the_specification():
    assert model.CORNER_LIMITS["nf_db"] == (4.3, "max")
    assert model.LIMITS["nf_db"] == (5.0, "max")


def test_trim_map_with_a_code_missing_or_garbled_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.excluded_codes(write_trim_map(tmp_path / "short.csv", drop=("ss_hot", (2, 3))))
    garbled = write_trim_map(tmp_path / "garbled.csv")
    garbled.write_text(garbled.read_text().replace("ss_hot,1,1,18.0", "ss_hot,1,1,eighteen"))
    with pytest.raises(model.ModelError):
        model.excluded_codes(garbled)
    with pytest.raises(model.ModelError):
        model.excluded_codes(tmp_path / "absent.csv")


@pytest.mark.parametrize("corners", [("tt", "ss_cold", "ss_hot"), ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")])
def test_trim_map_without_every_corner_or_with_another_is_refused(tmp_path, corners):
    with pytest.raises(model.ModelError, match="corners"):
        model.excluded_codes(write_trim_map(tmp_path / "map.csv", corners=corners))


@pytest.mark.parametrize("corner", model.TRIM_MAP_CORNERS)
def test_committed_trim_map_without_one_corner_is_refused(tmp_path, corner):
    lines = (ROOT / "doc/trim_map.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(corner + ",")]
    assert len(lines) - len(kept) == 25
    (tmp_path / "map.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(model.ModelError, match="corners"):
        model.excluded_codes(tmp_path / "map.csv")


def test_committed_trim_map_keeps_out_every_code_near_a_miss():
    # read apart from excluded_codes: each row of the committed map against the limits and the band
    trim_map = ROOT / "doc/trim_map.csv"
    near = set()
    with open(trim_map) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            code = (int(row["bias_code"]), int(row["rf_code"]))
            if (float(row["gain_db"]) < 13.0 + model.GUARD["gain_db"] or float(row["nf_db"]) > 4.3 - model.GUARD["nf_db"]
                    or float(row["s11_db"]) > -7.0 - model.GUARD["s11_db"]):
                near.add(code)
    assert model.excluded_codes(trim_map) == near
    assert len(near) < 25


def test_committed_network_never_picks_a_code_kept_out_by_the_committed_map():
    network = model.load(ROOT / "model/network.txt")
    excluded = model.excluded_codes(ROOT / "doc/trim_map.csv")
    rng = np.random.default_rng(3)
    low, high = network.low[:10], network.high[:10]
    for _ in range(200):
        voltages = low + (high - low) * rng.uniform(-0.1, 1.1, 10)
        chosen = model.pick(network, voltages, excluded)
        assert (chosen.bias_code, chosen.rf_code) not in excluded
