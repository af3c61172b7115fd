import re

import pytest

from fosgami import montecarlo
from fosgami.montecarlo import RecordError, Sample

BOUNDS = {"gm_us": (98, 102), "lp_gm_us": (49.4, 54.6), "wake_us": (None, 10), "error_pct": (None, 2)}


def trim_log(gm, code, untrimmed, lp_gm=None):
    lp_gm = f"{0.52 * gm:.4f}" if lp_gm is None else lp_gm
    return (f"gm_us = {gm}\ngm_untrimmed_us = {untrimmed}\ngm_dev_pct = {gm - 100:.4f}\nlp_gm_us = {lp_gm}\n"
            f"code = {code}\n")


def wake_log(time, error):
    return f"Doing analysis at TEMP = 27.000000\nok_error_pct = {error}\nt_us = {time}\nok_us = {time}\n"


def runs_tree(root, trims, wakes):
    for seed, text in trims.items():
        folder = root / "spec" / "trim" / f"tt_temp_27.0_vdd_3.3_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    for seed, text in wakes.items():
        folder = root / "spec" / "wake" / f"tt_temp_27.0_vdd_3.3_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return root


@pytest.fixture
def runs(tmp_path):
    return runs_tree(tmp_path, {
        10001: trim_log(100.4, 18, 97.9),
        10002: trim_log(98.5, 14, 104.1),
        10003: "trim bench failed: SimulationError: code 20: the core has not settled 40 us after the code was set\n",
        10004: trim_log(101.6, 17, 99.0),
        10005: trim_log(100.0, 16, 100.0),
    }, {
        10001: wake_log(3.31, 0.0095),
        10002: wake_log(3.74, 0.011),
        10003: wake_log(3.52, 0.010),
        10004: wake_log("nan", 0.010),
        10006: "Warning: source stepping failed\ndoAnalyses: TRAN:  Timestep too small; trouble with node \"xtb.pd\"\n"
               "Error: RHS \"v(vdd)[0]/2\" invalid\nok_error_pct = 0\n",
    })


def test_seeds_follow_the_draw():
    assert montecarlo.seeds(3, 1) == [10001, 10002, 10003]
    assert montecarlo.seeds(2, 31) == [310001, 310002]


def test_limits_come_from_the_specification_rows():
    assert montecarlo.limits() == BOUNDS


def test_samples_are_read_with_their_figures(runs):
    samples = {sample.seed: sample for sample in montecarlo.collect(runs, montecarlo.seeds(5, 1))}
    assert samples[10001].values == {"code": 18, "gm_untrimmed_us": 97.9, "gm_us": 100.4, "lp_gm_us": 52.208,
                                     "wake_us": 3.31, "error_pct": 0.0095}
    assert samples[10001].causes == {}
    assert samples[10002].values["wake_us"] == 3.74


def test_failures_keep_their_cause(runs):
    samples = {sample.seed: sample for sample in montecarlo.collect(runs, montecarlo.seeds(5, 1))}
    assert samples[10003].causes == {"trim": "trim bench failed: SimulationError: code 20: the core has not settled 40 us after the code was set"}
    assert samples[10003].values == {"wake_us": 3.52, "error_pct": 0.010}
    assert samples[10004].causes == {"wake": "t_us printed as 'nan'"}
    assert "wake_us" not in samples[10004].values
    assert samples[10005].causes == {"wake": "no run folder"}


def test_failure_cause_is_the_first_failure_line(runs):
    (runs / "spec" / "trim" / "tt_temp_27.0_vdd_3.3_sample_10006").mkdir()
    (runs / "spec" / "trim" / "tt_temp_27.0_vdd_3.3_sample_10006" / "command.log").write_text(trim_log(100.2, 16, 100.2))
    sample = montecarlo.collect(runs, [10006])[0]
    assert sample.causes == {"wake": 'doAnalyses: TRAN:  Timestep too small; trouble with node "xtb.pd"'}


def test_missing_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="signoff ran nothing"):
        montecarlo.collect(tmp_path / "runs", [10001])


def test_two_folders_for_one_sample_fail(runs):
    (runs / "spec" / "trim" / "tt_code_31_sample_10001").mkdir()
    with pytest.raises(RecordError, match="sample 10001 has 2 run folders of trim"):
        montecarlo.collect(runs, [10001])


def test_summary_known_answer(runs):
    table = montecarlo.summary(montecarlo.collect(runs, montecarlo.seeds(5, 1)), BOUNDS)
    gm = table["gm_us"]
    assert (gm["least"], gm["greatest"], gm["measured"], gm["within"]) == (98.5, 101.6, 4, 4)
    assert gm["mean"] == pytest.approx((100.4 + 98.5 + 101.6 + 100.0) / 4, rel=1e-12)
    assert gm["worst"] == (101.6, 10004)
    assert table["wake_us"]["worst"] == (3.74, 10002)
    assert table["wake_us"]["measured"] == 3


def test_worst_in_both_orders():
    low, high = Sample(1, {"gm_us": 98.3, "wake_us": 9.0}), Sample(2, {"gm_us": 101.6, "wake_us": 10.5})
    for ordered in ([low, high], [high, low]):
        table = montecarlo.summary(ordered, {"gm_us": (98, 102), "wake_us": (None, 10)})
        assert table["gm_us"]["worst"] == (98.3, 1)
        assert table["wake_us"]["worst"] == (10.5, 2)
        assert table["wake_us"]["within"] == 1


def test_values_outside_the_limit_are_counted():
    samples = [Sample(1, {"gm_us": 102.3}), Sample(2, {"gm_us": 97.9}), Sample(3, {"gm_us": 100.0})]
    assert montecarlo.summary(samples, {"gm_us": (98, 102)})["gm_us"]["within"] == 1


def test_record_says_it_is_generated_and_lists_failures(runs):
    samples = montecarlo.collect(runs, montecarlo.seeds(5, 1))
    text = montecarlo.record(samples, BOUNDS, "fosgami_core (schematic)", "signoff sim ...", 1)
    assert "generated by ``make montecarlo``" in text
    assert "3 of 5 samples failed to simulate in at least one testbench." in text
    assert "10004 wake      ``t_us printed as 'nan'``" in text
    assert re.search(r"^gm at code 16, before trim +none ", text, re.M)


def test_netlists_name_schematic_and_extracted_blocks(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    with pytest.raises(montecarlo.RecordError):
        montecarlo.netlists(tmp_path)
    for name in ("fosgami_core.spice", "fosgami_out.schematic.spice"):
        (folder / name).write_text("")
    assert montecarlo.netlists(tmp_path) == "fosgami_core (extracted from the drawn layout), fosgami_out (schematic)"


# low-power gm at the trimmed code

def low_power_runs(root):
    return runs_tree(root, {
        10001: trim_log(100.4, 18, 97.9, 52.21),
        10002: trim_log(99.6, 15, 98.1, 55.02),
        10003: trim_log(100.1, 16, 100.1, 49.07),
        10004: trim_log(99.9, 17, 101.2, "nan"),
        10005: "gm_us = 100.2\ngm_untrimmed_us = 100.2\ngm_dev_pct = 0.2\ncode = 16\n",
    }, {seed: wake_log(1.9, 0.058) for seed in range(10001, 10006)})


def test_low_power_gm_is_held_to_its_band(tmp_path):
    samples = montecarlo.collect(low_power_runs(tmp_path), montecarlo.seeds(5, 1))
    table = montecarlo.summary(samples, BOUNDS)["lp_gm_us"]
    assert (table["least"], table["greatest"], table["measured"], table["within"]) == (49.07, 55.02, 3, 1)
    assert table["worst"] == (55.02, 10002)
    assert table["mean"] == pytest.approx((52.21 + 55.02 + 49.07) / 3, rel=1e-12)


def test_low_power_worst_in_both_orders():
    high, low = Sample(1, {"lp_gm_us": 54.7}), Sample(2, {"lp_gm_us": 49.2})
    for ordered in ([high, low], [low, high]):
        table = montecarlo.summary(ordered, {"lp_gm_us": (49.4, 54.6)})["lp_gm_us"]
        assert table["worst"] == (49.2, 2)
        assert table["within"] == 0


def test_missing_or_garbled_low_power_gm_fails_the_sample(tmp_path):
    samples = {sample.seed: sample for sample in montecarlo.collect(low_power_runs(tmp_path), montecarlo.seeds(5, 1))}
    assert samples[10004].causes == {"trim": "lp_gm_us printed as 'nan'"}
    assert samples[10005].causes == {"trim": "lp_gm_us not printed"}
    assert "gm_us" not in samples[10005].values and "lp_gm_us" not in samples[10004].values


def test_record_shows_the_low_power_gm_of_each_sample_and_its_limit(tmp_path):
    samples = montecarlo.collect(low_power_runs(tmp_path), montecarlo.seeds(5, 1))
    text = montecarlo.record(samples, BOUNDS, "fosgami_core (extracted from the drawn layout)", "signoff sim ...", 1)
    assert re.search(r"^gm with lp high at the trimmed code +49\.4 to 54\.6 uS +49\.07 +55\.02 .* 3 +1 +55\.02 \(10002\)$", text, re.M)
    assert re.search(r"^10001 +18 +97\.90 +100\.40 +52\.21 +1\.900 +0\.0580 *$", text, re.M)
    assert re.search(r"^10005 .*failed$", text, re.M)
    assert "lp_gm_trimmed_mismatch" in text
