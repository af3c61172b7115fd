import pytest

from fosgami.characteristics import (CharacteristicsError, netlist_sources, read_values, summarise, typical_text,
                                     write_record)

VALUES = """\
row,where,value,unit,netlist
gm_trimmed,tt temp=27 vdd=2.7,100.04,uS,schematic
gm_trimmed,tt temp=27 vdd=3.3,100.18,uS,schematic
gm_trimmed,ss_cold temp=27 vdd=3.6,100.60,uS,schematic
gm_trimmed,ff_hot temp=27 vdd=2.7,99.31,uS,schematic
wake_time,tt,3.43,us,schematic
wake_time,ss_cold,4.23,us,schematic
wake_time,ff_hot,2.91,us,schematic
gm_trimmed_mismatch,tt temp=27 vdd=3.3 sample 3,99.14,uS,schematic
gm_trimmed_mismatch,tt temp=27 vdd=3.3 sample 4,100.78,uS,schematic
core_area,the bounding box of fosgami_core,16930.46,um2,configured
"""

ROWS = [
    {"name": "gm_trimmed", "figure": "trim.gm_us", "min": 98, "max": 102, "unit": "uS"},
    {"name": "wake_time", "figure": "wake.t_us", "max": 10, "unit": "us"},
    {"name": "gm_trimmed_mismatch", "figure": "trim.gm_us", "min": 98, "max": 102, "unit": "uS", "samples": 30},
    {"name": "core_area", "figure": "fosgami_core.area_um2", "unit": "um2", "stretch": True},
]


def values(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return read_values(path)


def test_least_typical_and_greatest(tmp_path):
    summaries = {summary.row: summary for summary in summarise(ROWS, values(tmp_path), "extracted core")}
    wake = summaries["wake_time"]
    assert (wake.least.value, wake.greatest.value) == (2.91, 4.23)
    assert (wake.least.corner, wake.greatest.corner) == ("ff_hot", "ss_cold")
    assert typical_text(wake) == "3.43"
    gm = summaries["gm_trimmed"]
    assert (gm.least.value, gm.greatest.value) == (99.31, 100.60)
    assert typical_text(gm) == "100.04 to 100.18"
    mismatch = summaries["gm_trimmed_mismatch"]
    assert (mismatch.least.sample, mismatch.greatest.sample) == ("3", "4")
    assert mismatch.samples == 2 and not mismatch.typical
    area = summaries["core_area"]
    assert (area.least.corner, area.least.value, area.source) == ("-", 16930.46, "layout")


def test_extremes_do_not_depend_on_order(tmp_path):
    lines = VALUES.splitlines()
    flipped = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    for text in (VALUES, flipped):
        wake = next(summary for summary in summarise(ROWS, values(tmp_path, text), "x") if summary.row == "wake_time")
        assert (wake.least.value, wake.greatest.value) == (2.91, 4.23)


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(CharacteristicsError):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(CharacteristicsError):
        values(tmp_path, VALUES.replace("3.43", "n/a"))
    with pytest.raises(CharacteristicsError):
        values(tmp_path, VALUES.replace("3.43", "nan"))
    with pytest.raises(CharacteristicsError):
        values(tmp_path, VALUES + "wake_time\n")
    with pytest.raises(CharacteristicsError):
        values(tmp_path, VALUES.replace("row,where", "name,where"))
    with pytest.raises(CharacteristicsError):
        values(tmp_path, "row,where,value,unit,netlist\n")
    with pytest.raises(CharacteristicsError):
        values(tmp_path, VALUES.replace("sample 4", "sample four"))
    with pytest.raises(CharacteristicsError):
        values(tmp_path, VALUES.replace("core_area,the bounding box of fosgami_core,16930.46,um2,configured",
                                        "core_area,the bounding box of fosgami_core,16930.46,um2,schematic"))


def test_row_without_figure_fails_unless_pending(tmp_path):
    rows = ROWS + [{"name": "model_agreement", "figure": "model.gm_error_pct", "max": 1}]
    with pytest.raises(CharacteristicsError):
        summarise(rows, values(tmp_path), "x")
    assert len(summarise(rows, values(tmp_path), "x", pending=["fosgami:spec:model_agreement"])) == 4


def test_netlist_sources(tmp_path):
    (tmp_path / "fosgami_core.spice").write_text("* fosgami_core, extracted by Magic\n.subckt fosgami_core a\n")
    (tmp_path / "fosgami_out.schematic.spice").write_text("* fosgami_out\n")
    assert netlist_sources(tmp_path) == {"fosgami_core": "extracted core", "fosgami_out": "schematic"}
    with pytest.raises(CharacteristicsError):
        netlist_sources(tmp_path / "absent")


def test_record_names_its_run(tmp_path):
    entries = values(tmp_path)
    summaries = summarise(ROWS, entries, "extracted core")
    record = tmp_path / "record.rst"
    write_record(record, summaries, entries, "commit abc1234", "")
    text = record.read_text()
    assert "commit abc1234" in text
    assert "99.14 to 100.78" in text and "2 samples" in text
