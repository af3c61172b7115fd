import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from fosgami import model_fit, model_yield
from fosgami.model_fit import FitError, Model
from fosgami.model_yield import Die, YieldError
from known_model import DRAIN, LADDER, UNITS

CASES = Path(__file__).resolve().parent / "cases"
MONTECARLO = CASES / "model_yield_montecarlo.rst"

MODEL = Model(UNITS, DRAIN, LADDER)
UNIT = UNITS[27.0]
RS = LADDER.resistance(16, 27.0)
NO_OFFSET = Die(((0.0, 0.0),) * 6, (0.0,) * 4)


# loop with units of their own


@pytest.mark.parametrize("code, temp", [(0, 27.0), (16, 27.0), (31, 27.0), (16, -40.0), (16, 105.0)])
def test_five_equal_units_solve_both_loop_equations(code, temp):
    unit = MODEL.unit_at(temp)
    drain = MODEL.drain_at(temp)
    rs = LADDER.resistance(code, temp)
    current = model_fit.die_current(unit, [unit] * 4, drain, rs, temp)
    vbn = model_fit.unit_gate(unit, temp, current, 0.0, drain)
    assert model_fit.unit_current(unit, temp, vbn, 0.0, drain) == pytest.approx(current, rel=1e-9)
    assert 4 * model_fit.unit_current(unit, temp, vbn, current * rs, drain) == pytest.approx(current, rel=1e-6)


def linear_change(shift):
    """First-order change of the core current when every M2 unit's threshold rises by shift."""
    current = model_fit.core_current(MODEL, 16, 27.0)
    drain = DRAIN[27.0]
    vbn = model_fit.unit_gate(UNIT, 27.0, current, 0.0, drain)
    source = current * RS
    step = 1e-6
    m1 = (model_fit.unit_current(UNIT, 27.0, vbn + step, 0.0, drain) - model_fit.unit_current(UNIT, 27.0, vbn - step, 0.0, drain)) / (2 * step)
    gate = 4 * (model_fit.unit_current(UNIT, 27.0, vbn + step, source, drain) - model_fit.unit_current(UNIT, 27.0, vbn - step, source, drain)) / (2 * step)
    bulk = 4 * (model_fit.unit_current(UNIT, 27.0, vbn, source + step, drain) - model_fit.unit_current(UNIT, 27.0, vbn, source - step, drain)) / (2 * step)
    return float(-gate * shift / (1 - gate / m1 - bulk * RS)), current


@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_m2_threshold_offset_moves_the_current_by_the_linear_amount(shift):
    expected, current = linear_change(shift)
    shifted = replace(UNIT, threshold=UNIT.threshold + shift)
    change = model_fit.die_current(UNIT, [shifted] * 4, DRAIN[27.0], RS, 27.0) - current
    # a higher m2 threshold leaves less voltage on rs, so less current
    assert math.copysign(1, change) == -math.copysign(1, shift)
    assert change == pytest.approx(expected, rel=0.05)
    assert 0.01 < abs(change) / current < 0.1


def test_m1_and_m2_shifted_together_keep_the_current():
    shifted = replace(UNIT, threshold=UNIT.threshold + 3e-3)
    together = model_fit.die_current(shifted, [shifted] * 4, DRAIN[27.0], RS, 27.0)
    assert together == pytest.approx(model_fit.core_current(MODEL, 16, 27.0), rel=1e-9)


@pytest.mark.parametrize("m1, m2_units", [
    (replace(UNIT, threshold=math.nan), [UNIT] * 4),
    (UNIT, [UNIT, UNIT, replace(UNIT, specific=math.nan), UNIT]),
    (UNIT, [UNIT] * 3),
    (UNIT, [UNIT] * 5),
    (UNIT, [UNIT, UNIT, UNIT, None]),
])
def test_die_current_refuses_garbled_units(m1, m2_units):
    with pytest.raises(FitError):
        model_fit.die_current(m1, m2_units, DRAIN[27.0], RS, 27.0)


@pytest.mark.parametrize("drain, rs", [(math.nan, RS), (DRAIN[27.0], 0.0), (DRAIN[27.0], math.inf)])
def test_die_current_refuses_a_garbled_drain_or_rs(drain, rs):
    with pytest.raises(FitError):
        model_fit.die_current(UNIT, [UNIT] * 4, drain, rs, 27.0)


# unit fit with parameters held


def sweeps_of(unit, drain=DRAIN[27.0]):
    gate = np.arange(0.3, 1.3001, 0.002)
    return {(source, volts): (gate, model_fit.unit_current(unit, 27.0, gate, source, volts))
            for source in model_fit.SOURCE_VOLTS for volts in (drain, model_fit.REPLICA_DRAIN)}


def test_offset_fit_recovers_a_known_shift():
    known = replace(UNIT, threshold=UNIT.threshold + 1.5e-3, specific=UNIT.specific * 1.003)
    fitted, worst = model_fit.fit_unit(sweeps_of(known), 27.0, UNIT, model_yield.UNIT_SPREAD)
    assert fitted.threshold - UNIT.threshold == pytest.approx(1.5e-3, abs=2e-5)
    assert fitted.specific / UNIT.specific - 1 == pytest.approx(0.003, abs=1e-4)
    assert fitted.body == UNIT.body and fitted.surface == UNIT.surface
    assert worst < 1e-4


def test_offset_fit_refuses_a_missing_start_or_an_unknown_name():
    with pytest.raises(FitError):
        model_fit.fit_unit(sweeps_of(UNIT), 27.0, None, model_yield.UNIT_SPREAD)
    with pytest.raises(FitError):
        model_fit.fit_unit(sweeps_of(UNIT), 27.0, UNIT, ("threshold", "vth0"))


# spread and dice


def test_spread_of_known_offsets():
    result = model_yield.spread([[1.0, 10.0], [2.0, 30.0], [3.0, 20.0]])
    assert result["mean"] == pytest.approx([2.0, 20.0])
    assert result["sigma"] == pytest.approx([1.0, 10.0])
    assert result["correlation"][0, 1] == pytest.approx(0.5)
    assert result["samples"] == 3


@pytest.mark.parametrize("offsets", [[[1.0, 2.0], [2.0, 3.0]], [[1.0, math.nan], [2.0, 3.0], [3.0, 1.0]],
                                     [[1.0, 2.0], [1.0, 3.0], [1.0, 1.0]], [1.0, 2.0, 3.0]])
def test_spread_refuses_garbled_offsets(offsets):
    with pytest.raises(YieldError):
        model_yield.spread(offsets)


def test_dice_follow_the_spread_and_the_seed():
    units = {"mean": np.array([1e-4, 0.0]), "covariance": np.diag([(1.4e-3) ** 2, 0.002 ** 2])}
    ladders = {"mean": np.array([0.004, 0.0, 0.0, 0.0]), "covariance": np.diag([0.0007 ** 2, 0.003 ** 2, 0.002 ** 2, 0.003 ** 2])}
    dice = model_yield.draw_dice(units, ladders, 2000, 7)
    assert dice == model_yield.draw_dice(units, ladders, 2000, 7)
    assert dice != model_yield.draw_dice(units, ladders, 2000, 8)
    assert all(len(die.units) == 6 and len(die.ladder) == 4 for die in dice)
    thresholds = np.array([die.units[index][0] for die in dice for index in range(6)])
    assert thresholds.mean() == pytest.approx(1e-4, abs=5e-5)
    assert thresholds.std() == pytest.approx(1.4e-3, rel=0.05)
    assert np.mean([die.ladder[0] for die in dice]) == pytest.approx(0.004, abs=1e-4)


def test_die_without_offsets_reads_the_model_gm():
    for code, temp in ((16, 27.0), (3, -40.0), (28, 105.0)):
        assert model_yield.die_gm(MODEL, NO_OFFSET, code, temp) == pytest.approx(model_fit.model_gm(MODEL, code, temp)[0], rel=1e-12)


def test_replica_threshold_offset_is_read_at_vbn():
    shift = 1e-3
    die = Die(((0.0, 0.0),) * 5 + ((shift, 0.0),), (0.0,) * 4)
    gm, _, vbn = model_fit.model_gm(MODEL, 16, 27.0)
    shifted = model_yield.die_gm(MODEL, die, 16, 27.0)
    assert shifted == pytest.approx(model_fit.unit_gm(UNIT, 27.0, vbn - shift), rel=1e-9)
    assert 0.003 < 1 - shifted / gm < 0.03


def test_ladder_offset_moves_gm_against_rs():
    die = Die(((0.0, 0.0),) * 6, (0.01, 0.0, 0.0, 0.0))
    assert model_yield.die_gm(MODEL, die, 16, 27.0) < model_yield.die_gm(MODEL, NO_OFFSET, 16, 27.0)


def test_die_with_a_missing_unit_fails():
    with pytest.raises(YieldError):
        model_yield.die_gm(MODEL, Die(((0.0, 0.0),) * 5, (0.0,) * 4), 16, 27.0)


# trim and measurements


def test_trim_code_known_answer_in_both_orders():
    falling = [100e-6 * (1 - 0.015 * (code - 13.4)) for code in range(32)]
    assert model_yield.trim_code(falling) == 13
    rising = [100e-6 * (1 + 0.015 * (code - 20.6)) for code in range(32)]
    assert model_yield.trim_code(rising) == 21


def test_trim_code_tie_goes_to_the_lower_code():
    gms = [120e-6 - 2e-6 * code for code in range(32)]
    gms[10], gms[11] = 101e-6, 99e-6
    assert model_yield.trim_code(gms) == 10


@pytest.mark.parametrize("gms", [[100e-6] * 31, [100e-6] * 31 + [math.nan], [100e-6] * 31 + [-1e-6]])
def test_trim_code_refuses_garbled_readings(gms):
    with pytest.raises(YieldError):
        model_yield.trim_code(gms)


def test_measured_die_without_offsets_matches_the_model_trim():
    values = model_yield.measure_die(MODEL, NO_OFFSET)
    code = model_fit.model_trim(MODEL)
    assert values["code"] == code
    assert values["gm_us"] == pytest.approx(model_fit.model_gm(MODEL, code, 27.0)[0] * 1e6, rel=1e-12)
    assert values["gm_untrimmed_us"] == pytest.approx(model_fit.model_gm(MODEL, 16, 27.0)[0] * 1e6, rel=1e-12)
    assert values["gm_dev_105_pct"] == pytest.approx(model_fit.model_gm(MODEL, code, 105.0)[0] / 1e-6 - 100, rel=1e-9)


def test_summary_known_answer():
    summary = model_yield.figure_summary([99.0, 101.5, 100.0, 97.5], (98.0, 102.0))
    assert (summary["least"], summary["greatest"]) == (97.5, 101.5)
    assert summary["mean"] == pytest.approx(99.5)
    assert summary["sigma"] == pytest.approx(math.sqrt((0.25 + 4 + 0.25 + 4) / 4))
    assert summary["within"] == 3
    assert summary["worst"] == (97.5, 4)


@pytest.mark.parametrize("values, worst", [([-5.4, 3.6], (-5.4, 1)), ([3.6, -5.4], (-5.4, 2)),
                                           ([100.5, 101.8], (101.8, 2)), ([101.8, 100.5], (101.8, 1))])
def test_summary_worst_in_both_orders(values, worst):
    limits = (-8.0, 8.0) if worst[0] < 50 else (98.0, 102.0)
    assert model_yield.figure_summary(values, limits)["worst"] == worst


def test_summary_tie_goes_to_the_first_die():
    assert model_yield.figure_summary([101.5, 98.5], (98.0, 102.0))["worst"] == (101.5, 1)
    assert model_yield.figure_summary([98.5, 101.5], (98.0, 102.0))["worst"] == (98.5, 1)


@pytest.mark.parametrize("values", [[], [100.0, math.nan], [100.0, None]])
def test_summary_refuses_missing_values(values):
    with pytest.raises((YieldError, TypeError)):
        model_yield.figure_summary(values, (98.0, 102.0))


def test_code_histogram_counts_every_code_between():
    assert model_yield.code_histogram([16, 15, 18, 16]) == {15: 1, 16: 2, 17: 0, 18: 1}
    with pytest.raises(YieldError):
        model_yield.code_histogram([16, 32])
    with pytest.raises(YieldError):
        model_yield.code_histogram([])


# the transistors' record


def test_transistor_figures_from_the_mismatch_record():
    figures = model_yield.transistor_figures(MONTECARLO)
    assert figures["samples"] == 300
    assert (figures["gm_untrimmed_us"]["least"], figures["gm_untrimmed_us"]["greatest"], figures["gm_untrimmed_us"]["sigma"]) == (92.81, 107.25, 2.57)
    assert (figures["gm_us"]["least"], figures["gm_us"]["greatest"], figures["gm_us"]["sigma"]) == (99.23, 100.77, 0.43)
    assert figures["gm_us"]["count"] == 300


@pytest.mark.parametrize("old, new", [
    ("gm after trim              98 to 102 uS", "gm trimmed                 98 to 102 uS"),
    ("92.81  107.25   99.86", "92.81  107.25   9x.86"),
    ("99.23  100.77   99.99", "100.90 100.77   99.99"),
])
def test_transistor_figures_refuse_a_garbled_record(tmp_path, old, new):
    text = MONTECARLO.read_text()
    assert old in text
    path = tmp_path / "montecarlo.rst"
    path.write_text(text.replace(old, new))
    with pytest.raises(YieldError):
        model_yield.transistor_figures(path)


def test_transistor_figures_refuse_a_missing_record(tmp_path):
    with pytest.raises(YieldError):
        model_yield.transistor_figures(tmp_path / "montecarlo.rst")


# deck


def test_units_deck_places_five_units_of_their_own(tmp_path):
    deck = model_yield.units_deck(tmp_path / "header.spice")
    for name in model_yield.UNITS:
        assert deck.count(f"Xunit_{name} d_{name} g s 0 ") == 1
        assert deck.count(f"alter vd_{name} dc = $drain") == 2
        assert deck.count(f"-i(vd_{name})") == 4
    assert deck.count("dc vg 0.3 1.3 0.002") == 4
    assert len(set(line.split()[0] for line in deck.splitlines() if line.startswith("X"))) == deck.count("\nX")
