import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibration
from eisel import model

EVERY_CODE = [(bias, rf) for bias in range(5) for rf in range(5)]
PREDICTED = {"gain_db": 20.0, "nf_db": 3.0, "s11_db": -20.0}
GOOD = {"gain_db": 20.0, "nf_db": 3.0, "s11_db": -20.0}


def constant_model():
    # every code predicts the same figures, so the pick goes to nominal by its tie rule
    networks = {figure: model.Network(W=np.zeros((model.HIDDEN, 12)), b=np.zeros(model.HIDDEN), v=np.zeros(model.HIDDEN),
                                      c=0.0, mean=value, scale=1.0) for figure, value in PREDICTED.items()}
    return model.Model(low=np.array([0.0] * 10 + [0.0, 0.0]), high=np.array([1.0] * 10 + [4.0, 4.0]), networks=networks,
                       rms_error={figure: 1.0 for figure in model.FIGURES}, seed=1, trained_on="test")


def die(label, changes, offset):
    # small offsets by die and code keep every figure's spread, which the FoM divides by
    figures = {code: {figure: value + offset + 0.01 * (code[0] - code[1]) for figure, value in GOOD.items()}
               for code in EVERY_CODE}
    for code, figure, value in changes:
        figures[code][figure] = value
    return ("held_out", label, np.full(10, 0.5), figures)


def fails_everywhere(label, gain, offset):
    return die(label, [(code, "gain_db", gain + 0.01 * code[1]) for code in EVERY_CODE], offset)


PASSING = die("passing", [((2, 2), "gain_db", 20.3)], 0.02)
PICK_MISSES = die("pick_misses", [((2, 2), "gain_db", 12.0), ((4, 4), "gain_db", 21.0)], 0.05)
NEVER_PASSES = fails_everywhere("never_passes", 12.5, 0.08)


@pytest.mark.parametrize("order", [(PASSING, PICK_MISSES, NEVER_PASSES), (NEVER_PASSES, PICK_MISSES, PASSING)])
def test_scores_count_only_dies_that_pass_with_their_best_code(order):
    figures, per_die = calibration.score(constant_model(), list(order), excluded=set())
    assert figures["pick_pass_pct"] == pytest.approx(50.0)
    assert figures["pass_pct_nominal"] == pytest.approx(100 / 3)
    assert figures["pass_pct_best"] == pytest.approx(200 / 3)
    assert figures["gain_error_db"] == pytest.approx(8.0)  # the die whose picked code reads 12 dB
    assert figures["readings_in_range"] == 3
    assert [row[1] for row in per_die] == ["22"] * 3


def test_an_excluded_code_moves_the_pick_and_its_error():
    # the tie rule then takes bias 1 and RF 2, where the second die reads 20.04 dB against 20
    figures, per_die = calibration.score(constant_model(), [PASSING, PICK_MISSES], excluded={(2, 2)})
    assert [row[1] for row in per_die] == ["12", "12"]
    assert figures["pick_pass_pct"] == pytest.approx(100.0)
    assert figures["gain_error_db"] == pytest.approx(0.04)


def test_no_die_passing_with_its_best_code_fails_the_bench():
    with pytest.raises(SystemExit):
        calibration.score(constant_model(), [NEVER_PASSES, fails_everywhere("also_never", 11.0, 0.03)], excluded=set())


def test_training_codes_meet_each_code_equally():
    seen = [code for index in range(500) for code in calibration.training_codes(index)]
    assert sorted(set(seen)) == EVERY_CODE
    assert all(seen.count(code) == 100 for code in EVERY_CODE)
    assert all(len({bias for bias, _ in calibration.training_codes(index)}) == 5 for index in range(5))
    assert all(len({rf for _, rf in calibration.training_codes(index)}) == 5 for index in range(5))


def test_kit_die_header_swaps_every_corner_file_once():
    header = "\n".join([".include a/parameters_fet_tt.spice", ".include a/parameters_res_nom.spice",
                        ".include a/parameters_cap_nom.spice", ".include a/corners/tt.spice",
                        ".include a/corners/tt/specialized_cells.spice", ".include a/rescap/res_typical__cap_typical.spice",
                        ".include a/rescap/res_typical__cap_typical__lin.spice", ".temp 27"])
    text = calibration.kit_die_header(header, "ss", "high")
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "corners/ss.spice",
                 "corners/ss/specialized_cells", "res_high__cap_high.spice", "res_high__cap_high__lin.spice"):
        assert name in text
    assert "_tt" not in text and "typical" not in text and "corners/tt" not in text
    with pytest.raises(SystemExit):
        calibration.kit_die_header(header.replace(".include a/corners/tt.spice\n", ""), "ff", "low")
