import math

import pytest

from fosgami.crossings import (CROSSINGS, CrossingError, configuration, judge, netlist_note, parse_output, worst,
                               write_record)

HOT = next(crossing for crossing in CROSSINGS if crossing["name"] == "ss_hot")

STARTUP = """\
startup ss_hot temp=105 vdd=2.7 tramp=1u: fin=3.9e-06..4.1e-06, vok=2.7, iout_min_ua=3.9, flag_v=2.7
startup ss_hot temp=105 vdd=2.7 tramp=1m: fin=2.1e-06..4.1e-06, vok=2.7, iout_min_ua=2.1, flag_v=2.7
row startup, missed on the schematic: 2.1 uA (at least 2.5) at ss_hot tramp=1m
Not a sign-off. Schematic of fosgami_core, fosgami_out, fosgami_ready; runs in build/x
"""

ROWS = [
    {"name": "startup", "figure": "startup.iout_min_ua", "min": 2.5, "at": {"tramp": ["1u", "1m"]}},
    {"name": "gm_trimmed", "figure": "trim.gm_us", "min": 98, "max": 102, "at": {"temp": 27}},
    {"name": "gm_temperature", "figure": "trim.gm_dev_pct", "min": -8, "max": 8, "at": {"temp": [-40, 105]}},
    {"name": "gm_mismatch", "figure": "trim.gm_us", "min": 98, "max": 102, "samples": 30},
    {"name": "wake_time", "figure": "wake.t_us", "max": 10},
    {"name": "wake_code", "figure": "wake.t_us", "max": 10, "at": {"code": 31}},
    {"name": "lp_startup", "figure": "startup.iout_min_ua", "min": 0.5, "at": {"tramp": ["1u", "1m"], "lp": 1}},
]


def test_parse_reads_every_run_and_its_conditions():
    results = parse_output(STARTUP, "startup", "ss_hot")
    assert [result.at["tramp"] for result in results] == ["1u", "1m"]
    assert results[1].figures["iout_min_ua"] == "2.1"
    assert results[0].at["temp"] == "105"


def test_parse_fails_without_figures_or_on_garbled_line():
    with pytest.raises(CrossingError):
        parse_output("row startup, not measured\n", "startup", "ss_hot")
    with pytest.raises(CrossingError):
        parse_output("startup ss_hot: iout_min_ua=2.1, garbled\n", "startup", "ss_hot")
    with pytest.raises(CrossingError):
        parse_output(STARTUP, "startup", "ff_cold")


def test_judge_limits_and_conditions():
    judged = judge(ROWS, HOT, parse_output(STARTUP, "startup", "ss_hot"))
    assert [(item.where.split()[-1], item.status) for item in judged] == [("tramp=1u", "met"), ("tramp=1m", "missed")]

    trim = parse_output("trim ss_hot temp=105 vdd=2.7: gm_us=91.5, gm_dev_pct=-8.5, code=16\n", "trim", "ss_hot")
    judged = judge(ROWS, HOT, trim)
    # gm_trimmed holds at 27 C only and the mismatch row needs samples
    assert [(item.row, item.status) for item in judged] == [("gm_temperature", "missed")]
    assert judged[0].value == pytest.approx(-8.5)

    wake = parse_output("wake ss_hot temp=105 vdd=2.7: t_us=3.3\n", "wake", "ss_hot")
    assert [(item.row, item.status) for item in judge(ROWS, HOT, wake)] == [("wake_time", "met")]


def test_each_range_is_judged_by_its_own_rows():
    text = """\
startup ss_hot temp=105 vdd=2.7 tramp=1u: iout_min_ua=3.9
startup ss_hot temp=105 vdd=2.7 tramp=1u lp=1: iout_min_ua=1.4
startup ss_hot temp=105 vdd=2.7 tramp=1m lp=1: iout_min_ua=0.4
"""
    judged = judge(ROWS, HOT, parse_output(text, "startup", "ss_hot"))
    assert [(item.row, item.where.split(" ", 2)[-1], item.status) for item in judged] == [
        ("startup", "tramp=1u", "met"), ("lp_startup", "tramp=1u lp=1", "met"), ("lp_startup", "tramp=1m lp=1", "missed")]


def test_a_row_judges_only_runs_at_its_own_settings():
    rows = [{"name": "ripple_100k", "figure": "ripple.pct", "max": 5, "at": {"freq": "100k"}},
            {"name": "ripple_1m", "figure": "ripple.pct", "max": 30, "at": {"freq": "1meg"}},
            {"name": "wake_code", "figure": "wake.t_us", "max": 10, "at": {"code": 31}}]
    text = "ripple ss_hot temp=105 vdd=2.7 freq=100k: pct=4\nripple ss_hot temp=105 vdd=2.7 freq=1meg: pct=20\n"
    judged = judge(rows, HOT, parse_output(text, "ripple", "ss_hot"))
    assert [(item.row, item.value, item.status) for item in judged] == [("ripple_100k", 4, "met"), ("ripple_1m", 20, "met")]
    wake = parse_output("wake ss_hot temp=105 vdd=2.7 code=31.0: t_us=3.3\nwake ss_hot temp=105 vdd=2.7 code=16: t_us=2\n",
                        "wake", "ss_hot")
    assert [(item.row, item.value) for item in judge(rows, HOT, wake)] == [("wake_code", 3.3)]


def test_missing_figure_is_not_measured():
    wake = parse_output("wake ss_hot temp=105 vdd=2.7: ok_us=3.3\n", "wake", "ss_hot")
    judged = judge(ROWS, HOT, wake)
    assert judged[0].status == "not measured" and math.isnan(judged[0].value)
    assert worst(judged, ROWS[4]).status == "not measured"


@pytest.mark.parametrize("values", [(-8.5, 3.0), (3.0, -8.5)])
def test_worst_is_picked_in_either_order(values):
    text = "".join(f"trim ss_hot temp=105 vdd=2.7 step={index}: gm_dev_pct={value}\n"
                   for index, value in enumerate(values))
    rows = [dict(ROWS[2], at={"temp": [-40, 105], "step": [0, 1]})]
    judged = judge(rows, HOT, parse_output(text, "trim", "ss_hot"))
    assert worst(judged, rows[0]).value == pytest.approx(-8.5)


@pytest.mark.parametrize("values", [(2.1, 3.9), (3.9, 2.1)])
def test_worst_of_a_lower_limit_in_either_order(values):
    text = "".join(f"startup ss_hot temp=105 vdd=2.7 tramp={ramp}: iout_min_ua={value}\n"
                   for ramp, value in zip(("1u", "1m"), values))
    judged = judge(ROWS, HOT, parse_output(text, "startup", "ss_hot"))
    assert worst(judged, ROWS[0]).value == pytest.approx(2.1)


def test_configuration_adds_every_crossing():
    text = configuration(__file__.replace("test_crossings.py", "../signoff/fosgami.toml"), CROSSINGS)
    assert text.count('name = "ss_passives_low"') == 1
    assert 'process = "ff"\nvdd = 3.6\ntemp = 105\nres = "wcs"' in text


def test_record_lists_misses(tmp_path):
    judged = judge(ROWS, HOT, parse_output(STARTUP, "startup", "ss_hot"))
    tables = {crossing["name"]: [] for crossing in CROSSINGS}
    tables["ss_hot"] = judged
    record = tmp_path / "crossings.rst"
    missed = write_record(record, CROSSINGS, ROWS, tables, ["no figures for trim at ff_cold"], ["Schematic of x"])
    text = record.read_text()
    assert [item.row for item in missed] == ["startup"]
    assert "generated by" in text.splitlines()[0]
    assert "Row startup is missed at ss_hot" in text
    assert "Not run: no figures for trim at ff_cold." in text


def test_a_failed_run_is_kept_apart_from_the_others():
    text = STARTUP.replace("tramp=1m: fin=2.1e-06..4.1e-06, vok=2.7, iout_min_ua=2.1, flag_v=2.7",
                           "tramp=1m: ngspice: Error: Transient op failed")
    errors = []
    results = parse_output(text, "startup", "ss_hot", errors)
    assert [result.at["tramp"] for result in results] == ["1u"]
    assert len(errors) == 1 and "tramp=1m" in errors[0]


def test_netlist_note_names_the_extracted_blocks():
    cells = ["fosgami_core", "fosgami_out", "fosgami_ready"]
    assert netlist_note(STARTUP, cells) == "fosgami_core, fosgami_out, fosgami_ready schematic"
    text = "Not a sign-off. Schematic of fosgami_out, fosgami_ready; runs in build/x\n"
    assert netlist_note(text, cells) == "fosgami_core extracted from the drawn layout; fosgami_out, fosgami_ready schematic"
    # a testbench that leaves the mode block out names no extracted mode block
    cells = ["fosgami_mode", "fosgami_core", "fosgami_out", "fosgami_ready"]
    assert netlist_note(text, cells, ["fosgami_core"]) == "fosgami_core extracted from the drawn layout; fosgami_out, fosgami_ready schematic"
    with pytest.raises(CrossingError):
        netlist_note("row startup, met\n", cells)
