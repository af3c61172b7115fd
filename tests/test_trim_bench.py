import re
import subprocess
import sys
from pathlib import Path

import pytest

from fosgami import codes, instrument, ngspice, runs, trim, trim_bench
from fosgami.instrument import MacroInstrument
from fosgami.ngspice import SimulationError
from test_trim_instrument import FakeSession, project_netlist, vbn_of


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The trim bench's main on a stand-in simulator; returns its exit code, figures, error text and report."""
    def run(capsys, temp=27.0, vdd=3.3, **options):
        (tmp_path / "header.spice").write_text("")
        project_netlist(tmp_path)
        monkeypatch.setattr(instrument, "Session", lambda folder: FakeSession(folder, **options))
        monkeypatch.setattr(trim_bench, "bench_run", lambda argv, description, kind: runs.Run(
            tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", runs.TOP, "tt", temp, vdd, ""))
        code = trim_bench.main([])
        captured = capsys.readouterr()
        values = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", captured.out, re.M)}
        report = (tmp_path / "trim_report.txt").read_text() if (tmp_path / "trim_report.txt").exists() else ""
        return code, values, captured.err, report
    return run


def test_standalone_header_for_a_mismatch_sample():
    text = runs.header_text("ss_cold", -40.0, 2.7, "7", "/kit")
    assert text.splitlines() == [
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch",
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch",
        ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch",
        ".option seed=7",
        ".temp -40",
        ".param vdd=2.7",
    ]


def test_standalone_header_without_mismatch():
    lines = runs.header_text("ff_hot", 105.0, 3.6, "", "/kit").splitlines()
    assert lines[0].endswith("cornerMOShv.lib mos_ff")
    assert lines[1].endswith("cornerRES.lib res_bcs")
    assert lines[2].endswith("cornerCAP.lib cap_bcs")
    assert lines[4:] == [".temp 105", ".param vdd=3.6"]


def test_deck_includes_header_netlist_and_top_in_order():
    lines = instrument.deck_text("/run/header.spice", "/run/cells.spice", "/project/cells/fosgami.spice").splitlines()
    assert lines[0] == "* fosgami trim instrument"
    assert lines[1:4] == ['.include "/run/header.spice"', '.include "/run/cells.spice"', '.include "/project/cells/fosgami.spice"']
    assert lines[4] == f'.include "{instrument.HARNESS}"'
    assert instrument.HARNESS.exists()
    assert "Xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 lp bias_ok isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 tg td fosgami" in lines
    assert "Vtd td 0 1.0" in lines
    assert "Rtg tg_force tg 1e+15" in lines
    assert "Btrim4 trim4_in 0 V=v(vdd)*v(bit4)" in lines
    assert ".param supply=3.3" in lines
    assert lines[-1] == ".end"


def probe(temp, reference=10000.0):
    bench = MacroInstrument.__new__(MacroInstrument)
    bench.temp = temp
    bench.probe_at_trim = reference
    return bench


@pytest.mark.parametrize("temp, change", [(105.0, 0.0145), (-40.0, -0.0086), (27.0, 0.0)])
def test_probe_accepts_a_temperature_change(temp, change):
    probe(temp)._check_probe(1 / (10000.0 * (1 + change)))


@pytest.mark.parametrize("temp, change", [(105.0, 0.0), (105.0, -0.0145), (-40.0, 0.0086), (-40.0, -0.02), (27.0, 1e-4)])
def test_probe_refuses_a_temperature_that_did_not_take_effect(temp, change):
    with pytest.raises(SimulationError):
        probe(temp)._check_probe(1 / (10000.0 * (1 + change)))


def test_expected_probe_change():
    assert instrument.expected_probe_change(105.0) == pytest.approx(170e-6 * 78 + 0.4e-6 * 78 ** 2, rel=1e-12)
    assert instrument.expected_probe_change(27.0) == 0


def test_largest_step_in_both_orders():
    assert codes.largest({0: 1.6, 1: -2.0, 2: 1.9}) == (1, -2.0)
    assert codes.largest({2: 1.9, 1: -2.0, 0: 1.6}) == (1, -2.0)
    assert codes.largest({15: 2.2, 16: 1.6}) == (15, 2.2)
    assert codes.largest({16: 1.6, 15: 2.2}) == (15, 2.2)


def test_steps_are_falls_relative_to_the_next_code():
    assert codes.steps([102e-6, 100e-6, 99e-6]) == pytest.approx({0: 2.0, 1: 100 / 99 * 100 - 100}, rel=1e-12)


def test_bench_fails_without_signoff_variables(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err


def test_standalone_fails_without_kit_root(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert trim_bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_start_file_copies_the_signoff_one(monkeypatch, tmp_path):
    told = tmp_path / "signoff"
    told.mkdir()
    (told / ".spiceinit").write_text("set num_threads=1\nosdi /kit/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(told))
    path = ngspice.start_file(tmp_path / "run")
    assert path == tmp_path / "run" / ".spiceinit"
    assert path.read_text() == "set num_threads=1\nosdi /kit/psp103.osdi\n"


def test_start_file_written_from_kit_root(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    lines = ngspice.start_file(tmp_path, "/kit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert lines[4:] == [f"osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]


def test_session_refuses_a_start_file_without_models(tmp_path):
    # libngspice keeps the models of an earlier session in the process, so the session starts in a fresh one
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    code = "import sys; from fosgami import ngspice; ngspice.Session(sys.argv[1])"
    result = subprocess.run([sys.executable, "-c", code, str(tmp_path)], cwd=Path(__file__).resolve().parents[1],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "loads no OSDI model" in result.stderr


# low-power figures on a stand-in simulator

def test_bench_prints_low_power_figures_beside_the_normal_ones(bench, capsys):
    code, values, error, report = bench(capsys)
    assert code == 0, error
    assert values["code"] == 19
    assert values["gm_us"] == pytest.approx(100.3, rel=2e-3)
    assert values["lp_gm_us"] == pytest.approx(52.3, rel=2e-3)
    assert values["lp_gm_dev_pct"] == pytest.approx(100 * (52.3 / 52.0 - 1), abs=0.2)
    assert values["lp_gm_untrimmed_us"] == pytest.approx(52.3 * trim.resistance(19) / trim.resistance(16), rel=2e-3)
    assert "lp high at trim: gm 52.3" in report and "inside the band" in report


def test_bench_prints_a_low_power_die_outside_its_band(bench, capsys):
    code, values, error, report = bench(capsys, low_power_vbn=lambda code: vbn_of(code, 60e-6))
    assert code == 0, error
    assert values["gm_us"] == pytest.approx(100.3, rel=2e-3)
    assert values["lp_gm_us"] == pytest.approx(60.0, rel=2e-3)
    assert values["lp_gm_dev_pct"] == pytest.approx(100 * (60.0 / 52.0 - 1), abs=0.3)
    assert "outside the band" in report
    assert re.search(r"code 19 \(low power\): gm with lp high of 60\.0\d\d uS lies \+15\.\d\d% from 52 uS", report)


@pytest.mark.parametrize("options, message", [
    ({"low_power_replica_scale": 1e-4}, r"code 19 \(low power\): reading vbn failed: .*has not settled"),
    ({"low_power_vbn": lambda code: float("nan")}, r"code 19 \(low power\): reading vbn failed: .*not finite"),
    ({"low_power_replica_scale": -1.0}, r"code 19 \(low power\): reading vbn failed: .*has not settled"),
])
def test_bench_fails_on_a_missing_or_garbled_low_power_reading(bench, capsys, options, message):
    code, values, error, _ = bench(capsys, **options)
    assert code == 1
    assert values == {}
    assert re.search(message, error), error


# figures at the run's conditions

def report_count(report, name):
    return int(re.search(rf"{name}: (\d+)", report)[1])


def assert_four_figures(values):
    """gm in both ranges at the kept code 19 and at code 16 of the stand-in die."""
    assert values["gm_us"] == pytest.approx(100.3, rel=2e-3)
    assert values["gm_untrimmed_us"] == pytest.approx(100.3 * trim.resistance(19) / trim.resistance(16), rel=2e-3)
    assert values["lp_gm_us"] == pytest.approx(52.3, rel=2e-3)
    assert values["lp_gm_untrimmed_us"] == pytest.approx(52.3 * trim.resistance(19) / trim.resistance(16), rel=2e-3)


def test_run_at_the_trim_conditions_reads_only_the_low_power_gm_at_code_16(bench, capsys):
    code, values, error, report = bench(capsys)
    assert code == 0, error
    assert report_count(report, "starts from zero supply") == 1
    assert report_count(report, "lp edges") == 1
    # the power-up, and codes 24 to 20, 20 to 18, 19 to 18, 19 to 20 and 19 to 16 with lp high
    assert report_count(report, "pd pulses") == 6
    assert values["gm_untrimmed_us"] == pytest.approx(100.3 * trim.resistance(19) / trim.resistance(16), rel=2e-3)
    assert values["lp_gm_untrimmed_us"] == pytest.approx(52.3 * trim.resistance(19) / trim.resistance(16), rel=2e-3)
    assert values["gm_us"] != values["gm_untrimmed_us"]


@pytest.mark.parametrize("temp, vdd, starts, supply_changes, lp_edges, pulses", [
    # a second power-up, which the die makes with lp high; 16 is read before 19 in both ranges, so no
    # change of code closes a switch, and the lp edge comes with 19 to 16
    (105.0, 3.6, 2, 0, 2, 6),
    # the supply there and back, the run's readings between the search and the trim's reading with lp
    # high; pulses after each ramp and after 19 to 16
    (27.0, 2.7, 1, 2, 1, 8),
])
def test_run_at_other_conditions_reads_all_four_figures(bench, capsys, temp, vdd, starts, supply_changes, lp_edges, pulses):
    code, values, error, report = bench(capsys, temp=temp, vdd=vdd)
    assert code == 0, error
    assert report_count(report, "starts from zero supply") == starts
    assert report_count(report, "supply changes while running") == supply_changes
    assert report_count(report, "lp edges") == lp_edges
    assert report_count(report, "pd pulses") == pulses
    assert_four_figures(values)
    assert "lp high at trim: gm 52.3" in report


@pytest.mark.parametrize("kept, order", [
    (19, [(19, False), (16, False), (16, True), (19, True)]),
    (16, [(16, False), (16, True)]),
])
def test_readings_at_a_new_supply_end_at_the_kept_code_with_one_lp_edge(kept, order):
    assert trim_bench.supply_readings(kept) == order
    assert order[-1] == (kept, True)
    assert sum(first[1] != second[1] for first, second in zip(order, order[1:])) == 1


@pytest.mark.parametrize("kept, order", [
    (19, [(16, True), (19, True), (16, False), (19, False)]),
    (24, [(16, True), (24, True), (16, False), (24, False)]),
    (0, [(0, True), (16, True), (0, False), (16, False)]),
    (10, [(16, True), (10, True), (16, False), (10, False)]),
    (16, [(16, True), (16, False)]),
])
def test_run_order_reads_every_figure_with_the_fewest_restarts(kept, order):
    assert trim_bench.run_order(kept) == order
    assert sorted(set(order)) == sorted({(kept, False), (kept, True), (16, False), (16, True)})
    assert order[0][1] is True
    lp_edges = sum(first[1] != second[1] for first, second in zip(order, order[1:]))
    assert lp_edges == 1
    pulses = sum(first[1] == second[1] and trim.closes_switch(first[0], second[0]) for first, second in zip(order, order[1:]))
    assert pulses == (2 if kept == 10 else 0)


# a search that stops with 'timestep too small'

def test_search_stopped_at_the_first_step_limit_is_run_again_at_the_next(bench, capsys):
    code, values, error, report = bench(capsys, stall_steps=(instrument.MAX_STEP,))
    assert code == 0, error
    assert values["gm_us"] == pytest.approx(100.3, rel=2e-3)
    assert values["lp_gm_us"] == pytest.approx(52.3, rel=2e-3)
    assert "step limit 20 ns, abstol=1e-13 chgtol=1e-16, searches stopped and run again: 2" in report
    assert re.search(r"stopped at a step limit of 100 ns and abstol=1e-12 chgtol=1e-15: code 19 \(low power\): .*Timestep too small",
                     report)
    assert re.search(r"stopped at a step limit of 100 ns and abstol=1e-13 chgtol=1e-16: code 19 \(low power\): .*Timestep too small",
                     report)


def test_search_runs_with_loose_tolerances_and_again_with_the_testbench_ones(bench, capsys, monkeypatch):
    decks = []
    deck_text = instrument.deck_text
    monkeypatch.setattr(instrument, "deck_text", lambda *arguments, **options: decks.append(options) or deck_text(*arguments, **options))
    code, _, error, report = bench(capsys)
    assert code == 0, error
    assert [options["tolerances"] for options in decks] == ["abstol=1e-12 chgtol=1e-15"]
    assert instrument.ATTEMPTS[0] == (instrument.MAX_STEP, "abstol=1e-12 chgtol=1e-15")
    assert instrument.ATTEMPTS[1] == (instrument.MAX_STEP, "abstol=1e-13 chgtol=1e-16")
    assert instrument.ATTEMPTS[2] == (20e-9, "abstol=1e-13 chgtol=1e-16")


def test_search_stopped_at_every_step_limit_fails(bench, capsys):
    code, values, error, _ = bench(capsys, stall_steps=(instrument.MAX_STEP, 20e-9))
    assert code == 1 and values == {}
    assert "Timestep too small" in error


def test_other_failure_is_not_run_again(bench, capsys, monkeypatch):
    searches = []
    search = trim_bench.search
    monkeypatch.setattr(trim_bench, "search", lambda *arguments: searches.append(1) or search(*arguments))
    code, _, error, _ = bench(capsys, low_power_replica_scale=1e-4)
    assert code == 1 and "has not settled" in error
    assert len(searches) == 1
