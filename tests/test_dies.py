import numpy as np
import pytest

from eisel import dies
from eisel.dies import Die, DieError, KitCorners, die_header, draw_die

# FAKE KIT
# one parameter of each kind, with corner deltas that differ so a swapped axis shows
FET = {"tt": 0.0, "ss": 0.03, "ff": -0.02, "sf": -0.05, "fs": 0.04}
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.include /kit/continuous/models_fet.spice
.option seed=1
.temp 27
"""


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    for corner, delta in FET.items():
        (folder / f"parameters_fet_{corner}.spice").write_text(
            f"* fake\n.param sw_vth0_n = {{0.0+corner_factor*{delta}}} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1,1)\n")
    for corner, delta in {"nom": 0.0, "high": 45.0, "low": -30.0}.items():
        (folder / f"parameters_res_{corner}.spice").write_text(f".param sw_rs = {{325.0+corner_factor*{delta}}}\n")
        (folder / f"parameters_cap_{corner}.spice").write_text(f".param sw_ca = {{2e-15+corner_factor*{delta * 1e-17}}}\n")
    return KitCorners(tmp_path)


@pytest.mark.parametrize("corner, nmos, pmos", [("ss", 3, 3), ("ff", -3, -3), ("sf", -3, 3), ("fs", 3, -3)])
def test_three_sigma_lands_on_each_kit_corner(kit, corner, nmos, pmos):
    assert kit.fet_values(nmos, pmos)["sw_vth0_n"] == pytest.approx(FET[corner], abs=1e-15)


def test_the_centre_is_typical_and_halfway_is_half(kit):
    assert kit.fet_values(0, 0)["sw_vth0_n"] == 0.0
    # on the ss-ff diagonal at t corners the value is t (ss - ff)/2 + t^2 (ss + ff)/2
    assert kit.fet_values(1.5, 1.5)["sw_vth0_n"] == pytest.approx(0.5 * 0.05 / 2 + 0.25 * 0.01 / 2, abs=1e-15)
    assert kit.fet_values(-1.5, -1.5)["sw_vth0_n"] == pytest.approx(-0.5 * 0.05 / 2 + 0.25 * 0.01 / 2, abs=1e-15)


@pytest.mark.parametrize("sigmas, expected", [(3.0, 370.0), (-3.0, 295.0), (1.5, 347.5), (-1.5, 310.0), (0.0, 325.0)])
def test_passives_move_towards_the_high_or_low_file(kit, sigmas, expected):
    values = kit.values(Die(1, 0.0, 0.0, sigmas, 0.0))
    assert values["sw_rs"] == pytest.approx(expected, rel=1e-12)
    assert values["sw_ca"] == pytest.approx(2e-15, rel=1e-12)


def test_draws_repeat_by_seed_and_stay_within_three_sigma():
    assert draw_die(11) == draw_die(11)
    assert draw_die(11) != draw_die(12)
    drawn = np.array([[getattr(draw_die(seed), axis) for axis in ("nmos", "pmos", "res", "cap")] for seed in range(400)])
    assert np.abs(drawn).max() <= 3.0
    assert 0.8 < drawn.std() < 1.0


def test_header_takes_the_die_in_place_of_the_kit_files(kit):
    die = Die(4242, 3.0, -3.0, 0.0, 0.0)
    text = die_header(HEADER, die, kit)
    assert ".option seed=4242" in text and ".option seed=1\n" not in text
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert "parameters_" not in text
    assert text.index(".param sw_vth0_n = 0.04") < text.index("models_fet.spice")
    assert ".param sw_rs = 325" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".option seed=1\n", ""),
    HEADER.replace(".option seed=1\n", ".option seed=1\n.option seed=2\n"),
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER.replace(".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1"),
    HEADER.replace("parameters_res_nom.spice", "res_missing.spice"),
])
def test_a_header_out_of_shape_fails(kit, broken):
    with pytest.raises(DieError):
        die_header(broken, Die(1, 0.0, 0.0, 0.0, 0.0), kit)


def test_a_kit_without_corner_parameters_fails(tmp_path):
    with pytest.raises((DieError, FileNotFoundError)):
        KitCorners(tmp_path)


# MACHINERY CHECKS
def currents(n, p, r):
    return {"n": np.array(n, float), "p": np.array(p, float), "r": np.array(r, float)}


REFERENCES = {"ss": currents([2.0e-4], [1.0e-4], [7.0e-5]), "ff": currents([4.0e-4], [2.0e-4], [8.0e-5]),
              "sf": currents([3.5e-4], [1.2e-4], [7.0e-5]), "fs": currents([2.5e-4], [1.8e-4], [8.0e-5])}
EXTREMES = {"ss": currents([2.02e-4], [1.0e-4], [7.0e-5]), "ff": currents([4.0e-4], [1.9e-4], [8.0e-5]),
            "sf": currents([3.5e-4], [1.2e-4], [7.07e-5]), "fs": currents([2.5e-4], [1.8e-4], [8.0e-5])}
# three check dies: the second nfet 10% above the first, the third pfet above the fast corner
CHECKS = [currents([3.0e-4], [1.5e-4], [7.5e-5]), currents([3.3e-4], [1.5e-4], [7.5e-5]), currents([3.0e-4], [2.1e-4], [7.8e-5])]


def test_machinery_figures_from_known_currents():
    same = currents([3.0e-4] * 3, [1.5e-4] * 3, [7.5e-5] * 3)
    spread = currents([2.9e-4, 3.0e-4, 3.1e-4], [1.5e-4, 1.4e-4, 1.6e-4], [7.5e-5, 7.5e-5, 7.8e-5])
    figures = dies.machinery_figures(same, spread, EXTREMES, REFERENCES, CHECKS)
    assert figures["identical_nfet_spread_global_pct"] == 0
    assert figures["identical_nfet_spread_mismatch_pct"] == pytest.approx(100 * 0.2 / 3.0)
    assert figures["identical_pfet_spread_mismatch_pct"] == pytest.approx(100 * 0.2 / 1.5)
    assert figures["identical_res_spread_mismatch_pct"] == pytest.approx(100 * 0.3 / 7.6)
    assert figures["corner_ss_n_error_pct"] == pytest.approx(1.0)
    assert figures["corner_ff_p_error_pct"] == pytest.approx(5.0)
    assert figures["corner_sf_r_error_pct"] == pytest.approx(1.0)
    assert figures["corner_error_max_pct"] == pytest.approx(5.0)
    assert figures["check_dies"] == 3
    assert figures["check_dies_outside_corners"] == 1
    assert figures["die_nfet_sigma_pct"] == pytest.approx(100 * np.std([3.0, 3.3, 3.0]) / np.mean([3.0, 3.3, 3.0]))
    assert figures["die_res_sigma_pct"] == pytest.approx(100 * np.std([7.5, 7.5, 7.8]) / np.mean([7.5, 7.5, 7.8]))
    assert figures["two_seeds_nfet_difference_pct"] == pytest.approx(10.0)


def test_machinery_figures_refuse_a_current_that_is_not_a_number():
    same = currents([3.0e-4] * 3, [1.5e-4] * 3, [7.5e-5] * 3)
    broken = currents([3.0e-4, np.nan, 3.0e-4], [1.5e-4] * 3, [7.5e-5] * 3)
    with pytest.raises(DieError):
        dies.machinery_figures(same, broken, EXTREMES, REFERENCES, CHECKS)
    with pytest.raises(DieError):
        dies.machinery_figures(same, same, EXTREMES, REFERENCES, CHECKS[:1] + [currents([0.0], [1.5e-4], [7.5e-5])])


def test_population_figures_use_the_sample_deviation():
    assert dies.population_figures([20.0, 21.0, 22.5], "gain_db") == {
        "gain_db_mean": pytest.approx(63.5 / 3), "gain_db_sigma": pytest.approx(np.std([20.0, 21.0, 22.5], ddof=1))}
    with pytest.raises(DieError):
        dies.population_figures([20.0], "gain_db")
    with pytest.raises(DieError):
        dies.population_figures([20.0, np.nan], "gain_db")
