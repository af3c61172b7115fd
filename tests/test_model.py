import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fosgami import model_bench, model_fit, model_temperature, runs
from fosgami.model_fit import FitError, Model, Unit
from fosgami.ngspice import SimulationError
from known_model import DRAIN, LADDER, UNITS


def write_sweep(path, gate, current):
    lines = [" v-sweep           -i(vd)"] + [f" {volts:.10e}  {amps:.10e}" for volts, amps in zip(gate, current)]
    path.write_text("\n".join(lines) + "\n")


def write_sweeps(folder, units=UNITS, drain=DRAIN):
    gate = np.arange(0.3, 1.3001, 0.002)
    for temp, unit in units.items():
        for source in model_fit.SOURCE_VOLTS:
            for name, volts in (("core", drain[temp]), ("replica", model_fit.REPLICA_DRAIN)):
                current = model_fit.unit_current(unit, temp, gate, source, volts)
                write_sweep(folder / f"unit_t{temp:g}_s{source:g}_{name}.txt", gate, current)


def ladder_text(ladder=LADDER, temps=model_fit.TEMPS, low_power=None):
    lines = []
    for temp in temps:
        lines += [f"ladder_t{temp:g}_c{code} = {ladder.resistance(code, temp):.10e}" for code in range(32)]
        shift = temp - 27
        lines.append(f"switch_t{temp:g} = {ladder.switch * (1 + ladder.switch_tc1 * shift + ladder.switch_tc2 * shift ** 2):.10e}")
        lines.append(f"bypass_t{temp:g} = {ladder.bypass * (1 + ladder.bypass_tc1 * shift + ladder.bypass_tc2 * shift ** 2):.10e}")
        high = low_power or (lambda code, temp: ladder.resistance(code, temp, True))
        lines += [f"ladder_lp_t{temp:g}_c{code} = {high(code, temp):.10e}" for code in range(32)]
    return "\n".join(lines) + "\n"


def fit_ladder_text(text):
    resistances, switches = model_bench.read_ladder(text)
    bypasses, low_power = model_bench.read_low_power_ladder(text)
    return model_fit.fit_ladder(resistances, switches, bypasses, low_power)


# fit


def test_unit_fit_recovers_known_parameters(tmp_path):
    write_sweeps(tmp_path)
    model, summary = model_bench.fit_from_files(tmp_path, DRAIN, ladder_text())
    for temp, known in UNITS.items():
        fitted = model.units[temp]
        assert fitted.specific == pytest.approx(known.specific, rel=0.02)
        assert fitted.threshold == pytest.approx(known.threshold, abs=2e-3)
        assert fitted.length == pytest.approx(known.length, abs=5e-3)
        for gate in (0.70, 0.76, 0.82):
            assert model_fit.unit_gm(fitted, temp, gate) == pytest.approx(model_fit.unit_gm(known, temp, gate), rel=1e-3)
        assert summary["unit_worst"][temp] < 1e-3


def test_ladder_fit_recovers_known_law():
    ladder, worst = fit_ladder_text(ladder_text())
    assert ladder.base == pytest.approx(LADDER.base, rel=1e-4)
    assert ladder.delta == pytest.approx(LADDER.delta, rel=1e-4)
    assert ladder.power == pytest.approx(1.0, abs=1e-4)
    assert ladder.tc1 == pytest.approx(170e-6, rel=1e-3)
    assert ladder.tc2 == pytest.approx(0.4e-6, rel=1e-2)
    assert ladder.switch == pytest.approx(13.9, rel=1e-6)
    assert ladder.switch_tc1 == pytest.approx(6.0e-3, rel=1e-6)
    assert ladder.bypass == pytest.approx(13.8, rel=1e-6)
    assert ladder.bypass_tc1 == pytest.approx(5.9e-3, rel=1e-6)
    assert ladder.difference == pytest.approx(-27.6, abs=0.01)
    assert ladder.difference_t1 == pytest.approx(-0.093, abs=1e-4)
    assert worst < 1e-6


def test_low_power_ladder_is_twice_the_normal_one_less_the_bypass():
    for temp in model_fit.TEMPS:
        for code in (0, 16, 31):
            normal, high = LADDER.resistance(code, temp), LADDER.resistance(code, temp, True)
            assert high / normal == pytest.approx(2, abs=0.01)
            shift = temp - 27
            assert high - 2 * normal == pytest.approx(-27.6 - 0.093 * shift - 1.4e-4 * shift ** 2, rel=1e-9)


def test_ladder_fit_without_low_power_readings_leaves_the_difference_at_zero():
    resistances, switches = model_bench.read_ladder(ladder_text())
    bypasses, _ = model_bench.read_low_power_ladder(ladder_text())
    ladder, _ = model_fit.fit_ladder(resistances, switches, bypasses)
    assert ladder.bypass == pytest.approx(13.8, rel=1e-6)
    assert ladder.difference == 0 and ladder.difference_t1 == 0


def test_low_power_ladder_off_the_law_fails():
    # ladder b's bits in reverse order: code 16 of ladder a meets code 1 of ladder b
    def reversed_b(code, temp):
        mirrored = int(f"{code:05b}"[::-1], 2)
        return LADDER.resistance(code, temp) + LADDER.resistance(mirrored, temp) - LADDER.bypass
    with pytest.raises(FitError, match="with lp high"):
        fit_ladder_text(ladder_text(low_power=reversed_b))


def test_low_power_ladder_garbled_or_missing_fails():
    text = ladder_text().replace("ladder_lp_t27_c5 = ", "ladder_lp_t27_c5 = nan #")
    with pytest.raises(FitError, match="with lp high readings at 27 C"):
        fit_ladder_text(text)
    text = "\n".join(line for line in ladder_text().splitlines() if not line.startswith("ladder_lp_t105_c31"))
    with pytest.raises(SimulationError, match="ladder_lp_t105_c31"):
        fit_ladder_text(text)
    text = "\n".join(line for line in ladder_text().splitlines() if not line.startswith("bypass_t-40"))
    with pytest.raises(SimulationError, match="bypass_t-40"):
        fit_ladder_text(text)


def test_core_current_is_the_running_solution():
    model = Model(UNITS, DRAIN, LADDER)
    current = model_fit.core_current(model, 16, 27.0)
    unit = model.unit_at(27.0)
    vbn = model_fit.unit_gate(unit, 27.0, current, 0.0, DRAIN[27.0])
    rs = LADDER.resistance(16, 27.0)
    assert model_fit.unit_current(unit, 27.0, vbn, 0.0, DRAIN[27.0]) == pytest.approx(current, rel=1e-9)
    assert 4 * model_fit.unit_current(unit, 27.0, vbn, current * rs, DRAIN[27.0]) == pytest.approx(current, rel=1e-6)
    assert 5e-6 < current < 20e-6


def test_low_power_core_runs_at_about_a_third_of_the_current():
    model = Model(UNITS, DRAIN, LADDER)
    gm, current, vbn = model_fit.model_gm(model, 16, 27.0)
    gm_low, current_low, vbn_low = model_fit.model_gm(model, 16, 27.0, True)
    unit = model.unit_at(27.0)
    rs = LADDER.resistance(16, 27.0, True)
    assert 4 * model_fit.unit_current(unit, 27.0, vbn_low, current_low * rs, DRAIN[27.0]) == pytest.approx(current_low, rel=1e-6)
    # moderate inversion: less than the strong-inversion half of gm, more than a quarter of the current
    assert 0.30 < current_low / current < 0.45
    assert 0.45 < gm_low / gm < 0.60
    assert vbn_low < vbn


def test_gm_falls_as_the_code_rises():
    model = Model(UNITS, DRAIN, LADDER)
    gms = [model_fit.model_gm(model, code, 27.0)[0] for code in (0, 16, 31)]
    assert gms[0] > gms[1] > gms[2]


# agreement figure


def test_agreement_in_both_orders():
    assert model_bench.agreement(101.0, 100.0) == pytest.approx(1.0, rel=1e-12)
    assert model_bench.agreement(100.0, 101.0) == pytest.approx(100 * (1 - 100 / 101), rel=1e-12)
    assert model_bench.agreement(99.0, 100.0) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("model, transistors", [(float("nan"), 100.0), (100.0, 0.0), (-100.0, 100.0), (100.0, None)])
def test_agreement_refuses_a_missing_gm(model, transistors):
    with pytest.raises(FitError):
        model_bench.agreement(model, transistors)


class Finished:
    def poll(self):
        return 0


def test_figure_is_taken_at_the_transistors_code(monkeypatch, tmp_path):
    """A model 0.3 % high whose own trim picks the next code still reads 0.3 %."""
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "fosgami.osdi")
    (tmp_path / "fosgami.osdi").write_text("")
    law = {code: 100.0 * (1.0 - 0.015 * (code - 16)) for code in range(32)}
    asked = []

    def readout(folder, header, card, top, code, temp, vdd):
        asked.append(code)
        return {"gm_us": 1.003 * law[code], "code": 17, "vbn": 0.76, "lp_gm_us": 0.994 * 0.52 * law[code], "lp_vbn": 0.67}

    model = Model(UNITS, DRAIN, LADDER)
    monkeypatch.setattr(model_bench, "block_runs", lambda folder, header, vdd: (model, {"unit_worst": {27.0: 0.0}, "ladder_worst": 0.0}))
    monkeypatch.setattr(model_bench, "run_trim", lambda run: ({"gm_us": law[16], "lp_gm_us": 0.52 * law[16], "code": 16}, (1.0, 1.0)))
    monkeypatch.setattr(model_bench, "wake", lambda *arguments: Finished())
    monkeypatch.setattr(model_bench, "wake_result", lambda process, folder: {"t_us": 3.4, "iout_ua": 5.06, "ok_error_pct": 0.06})
    monkeypatch.setattr(model_bench, "model_readout", readout)
    monkeypatch.setattr(model_bench, "start_file", lambda folder: Path(folder).mkdir(parents=True, exist_ok=True))
    run = runs.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", runs.TOP, "tt", 27.0, 3.3, "")
    values = model_bench.run_bench(run)
    assert asked == [16]
    assert values["code"] == 16
    assert values["model_code"] == 17
    assert values["gm_error_pct"] == pytest.approx(0.3, rel=1e-9)
    assert values["gm_error_lp_pct"] == pytest.approx(0.6, rel=1e-9)
    assert values["lp_gm_us"] == pytest.approx(52.0, rel=1e-9)
    assert "lp high at that code" in (tmp_path / "model_report.txt").read_text()


def test_missing_low_power_readout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "fosgami.osdi")
    (tmp_path / "fosgami.osdi").write_text("")
    model = Model(UNITS, DRAIN, LADDER)
    monkeypatch.setattr(model_bench, "block_runs", lambda folder, header, vdd: (model, {"unit_worst": {27.0: 0.0}, "ladder_worst": 0.0}))
    monkeypatch.setattr(model_bench, "run_trim", lambda run: ({"gm_us": 100.0, "lp_gm_us": 52.0, "code": 16}, (1.0, 1.0)))
    monkeypatch.setattr(model_bench, "wake", lambda *arguments: Finished())
    monkeypatch.setattr(model_bench, "wake_result", lambda process, folder: {"t_us": 3.4, "iout_ua": 5.06, "ok_error_pct": 0.06})
    monkeypatch.setattr(model_bench, "model_readout", lambda *arguments: {"gm_us": 100.1, "code": 16, "vbn": 0.76, "lp_gm_us": float("nan")})
    monkeypatch.setattr(model_bench, "start_file", lambda folder: Path(folder).mkdir(parents=True, exist_ok=True))
    run = runs.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", runs.TOP, "tt", 27.0, 3.3, "")
    with pytest.raises(FitError, match="model gm of nan"):
        model_bench.run_bench(run)


# garbled and missing sweeps


@pytest.fixture
def sweeps(tmp_path):
    write_sweeps(tmp_path)
    return tmp_path


def test_sweep_with_nan_fails(sweeps):
    path = sweeps / "unit_t27_s0_core.txt"
    lines = path.read_text().splitlines()
    lines[200] = " 7.0000000000e-01  nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="not finite"):
        model_bench.fit_from_files(sweeps, DRAIN, ladder_text())


def test_empty_sweep_fails(sweeps):
    (sweeps / "unit_t105_s0.09_replica.txt").write_text("")
    with pytest.raises(FitError):
        model_bench.fit_from_files(sweeps, DRAIN, ladder_text())


def test_truncated_sweep_fails(sweeps):
    path = sweeps / "unit_t-40_s0_replica.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:150]) + "\n 6.0000000000e-01")
    with pytest.raises(FitError):
        model_bench.fit_from_files(sweeps, DRAIN, ladder_text())


def test_missing_sweep_fails(sweeps):
    (sweeps / "unit_t27_s0.09_core.txt").unlink()
    with pytest.raises(FitError, match="does not exist"):
        model_bench.fit_from_files(sweeps, DRAIN, ladder_text())


def test_missing_temperature_fails(sweeps):
    for path in sweeps.glob("unit_t105_*"):
        path.unlink()
    with pytest.raises(FitError):
        model_bench.fit_from_files(sweeps, DRAIN, ladder_text())


def test_missing_drain_voltage_fails(sweeps):
    with pytest.raises(FitError, match="105 C"):
        model_bench.fit_from_files(sweeps, {27.0: 0.307, -40.0: 0.282}, ladder_text())


def test_ladder_without_a_temperature_fails(sweeps):
    with pytest.raises(SimulationError, match="ladder_t105"):
        model_bench.fit_from_files(sweeps, DRAIN, ladder_text(temps=(-40.0, 27.0)))


def test_ladder_that_falls_with_the_code_fails():
    resistances, switches = model_bench.read_ladder(ladder_text())
    resistances[27.0][20] = resistances[27.0][19] - 1
    with pytest.raises(FitError, match="does not rise"):
        model_fit.fit_ladder(resistances, switches)


# the compiled model in ngspice


def compiled_model(folder, model):
    """Header, model card and top level of the compiled model in a run folder, with its ngspice start file."""
    osdi = model_bench.OSDI
    assert osdi.exists(), f"{osdi} is missing, run make model"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "header.spice"
    header.write_text(runs.header_text("tt", 27.0, 3.3, "", pdk_root))
    card, top = model_bench.write_model(folder, model)
    os.environ.setdefault("PDK_ROOT", pdk_root)
    model_bench.model_start_file(folder)
    return header, card, top


def run_model_deck(folder, title, lines, names):
    """Run the compiled model in the testbench harness with the given sources and control lines; returns the measures."""
    header, card, top = compiled_model(folder, Model(UNITS, DRAIN, LADDER))
    deck = "\n".join([f"* {title}", f'.include "{header}"', f'.include "{card}"', f'.include "{top}"',
                      f'.include "{model_bench.HARNESS}"', *lines, ".end"])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text[-2000:]
    values = {match[1]: float(match[2]) for match in re.finditer(rf"^({'|'.join(names)})\s*=\s*(\S+)", text, re.M)}
    assert set(values) == set(names), text[-2000:]
    return values


def test_model_starts_from_zero_current(tmp_path):
    values = run_model_deck(tmp_path, "fosgami model from zero supply", [
        "Vdd vdd 0 PWL(0 0 1u 3.3)",
        "Vio vio 0 PWL(0 0 1u 3.3)",
        "Vload vload 0 PWL(0 0 1u 3.3)",
        "Vpd pdin 0 PWL(0 0 1u 3.3 2u 3.3 2.01u 0)",
        "Vlp lpin 0 0",
        "Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code=16",
        ".control",
        "tran 10n 10u 0 20n",
        "meas tran out avg i(v.xtb.vsrc0) from=9u to=10u",
        "meas tran sink avg i(v.xtb.vsnk1) from=9u to=10u",
        "meas tran flag find v(bias_ok) at=10u",
        "meas tran early find i(v.xtb.vsrc0) at=1.9u",
        ".endc",
    ], ("out", "sink", "flag", "early"))
    assert 4.0e-6 < values["out"] < 6.5e-6
    assert 4.0e-6 < values["sink"] < 6.5e-6
    assert abs(values["early"]) < 0.1e-6
    assert values["flag"] > 3.0
    assert all(math.isfinite(value) for value in values.values())


def test_card_names_only_parameters_of_the_model():
    # ngspice drops an unknown model parameter without a word
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", (model_bench.ROOT / "model" / "fosgami.va").read_text()))
    written = set(model_bench.model_parameters(Model(UNITS, DRAIN, LADDER)))
    assert written <= declared, sorted(written - declared)


def test_compiled_model_follows_its_equations_over_temperature(tmp_path):
    units = {temp: Unit(unit.specific, unit.threshold, unit.body + 0.002 * (temp - 27), unit.surface - 0.004 * (temp - 27),
                        unit.mobility, unit.dibl, unit.length) for temp, unit in UNITS.items()}
    model = Model(units, DRAIN, LADDER)
    compiled_model(tmp_path, model)
    # the temperature record's own deck, which reads gm as the tester does
    text = model_bench.run_ngspice(tmp_path, model_temperature.model_deck(tmp_path, 16, 3.3), "temperature")
    step = model_temperature.STEP
    for temp in model_fit.TEMPS:
        read = model_bench.figures(text, [f"gm_t{temp:g}"])[f"gm_t{temp:g}"]
        unit = model.unit_at(temp)
        vbn = model_fit.model_gm(model, 16, temp)[2]
        expected = (model_fit.unit_current(unit, temp, vbn + step, 0.0, 1.0) - model_fit.unit_current(unit, temp, vbn - step, 0.0, 1.0)) / (2 * step)
        assert read == pytest.approx(float(expected), rel=1e-4), temp


def test_compiled_model_follows_its_equations_with_lp_high(tmp_path):
    model = Model(UNITS, DRAIN, LADDER)
    compiled_model(tmp_path, model)
    # the temperature record's deck reads the low-power range after the normal one
    text = model_bench.run_ngspice(tmp_path, model_temperature.model_deck(tmp_path, 16, 3.3), "temperature")
    step = model_temperature.STEP
    for temp in model_fit.TEMPS:
        read = model_bench.figures(text, [f"gm_lp_t{temp:g}"])[f"gm_lp_t{temp:g}"]
        unit = model.unit_at(temp)
        vbn = model_fit.model_gm(model, 16, temp, True)[2]
        expected = (model_fit.unit_current(unit, temp, vbn + step, 0.0, 1.0) - model_fit.unit_current(unit, temp, vbn - step, 0.0, 1.0)) / (2 * step)
        assert read == pytest.approx(float(expected), rel=1e-4), temp
        assert read < 0.6 * model_fit.model_gm(model, 16, temp)[0]


def test_compiled_model_restarts_on_each_lp_edge(tmp_path):
    values = run_model_deck(tmp_path, "fosgami model through lp edges", [
        "Vdd vdd 0 3.3",
        "Vio vio 0 3.3",
        "Vload vload 0 3.3",
        "Vpd pdin 0 PWL(0 3.3 1u 3.3 1.01u 0)",
        "Vlp lpin 0 PWL(0 0 10u 0 10.01u 3.3 20u 3.3 20.01u 0)",
        "Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code=16",
        ".control",
        "tran 5n 30u 0 5n",
        "meas tran normal avg i(v.xtb.vsrc0) from=9u to=10u",
        "meas tran low avg i(v.xtb.vsrc0) from=19u to=20u",
        "meas tran back avg i(v.xtb.vsrc0) from=29u to=30u",
        "meas tran dip min i(v.xtb.vsrc0) from=10u to=10.3u",
        "meas tran flag_low min v(bias_ok) from=10u to=10.5u",
        "meas tran flag_high find v(bias_ok) at=19.9u",
        "meas tran fall when v(bias_ok)=1.65 fall=1 td=10u",
        ".endc",
    ], ("normal", "low", "back", "dip", "flag_low", "flag_high", "fall"))
    assert 0.30 < values["low"] / values["normal"] < 0.45
    assert values["back"] == pytest.approx(values["normal"], rel=1e-3)
    # without the restart the outputs would fall straight from the normal to the low-power current
    assert abs(values["dip"]) < 0.5 * abs(values["low"])
    assert values["flag_low"] < 0.3 and values["flag_high"] > 3.0
    assert 10e-6 < values["fall"] < 10.1e-6
