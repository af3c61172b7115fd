import json
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

from . import model_fit
from .model_fit import CODES, NOMINAL_TEMP, REPLICA_DRAIN, RUN_CURRENT, SOURCE_VOLTS, SWITCHES, TEMPS, FitError, Model
from .ngspice import SimulationError, start_file
from .runs import ROOT, bench_run
from .trim_bench import run_trim

OSDI = ROOT / "build" / "model" / "fosgami.osdi"
LADDER = ROOT / "cells" / "fosgami_ladder.spice"
WAKE = ROOT / "benches" / "wake.sp"
HARNESS = ROOT / "benches" / "harness.spice"
PORTS = "vdd vss pd trim0 trim1 trim2 trim3 trim4 lp bias_ok isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 tg td"
UNIT = "sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u"

# ready detector and core, from the design rather than fitted
READY_CHARGE = 0.3e-6          # xmdm, a copy of the threshold loop
# xcd's 0.2 pf with about 30 ff of junctions and wiring on dly
READY_CAPACITANCE = 0.23e-12
# 1.4 us from crossing to bias_ok at 0.3 uA gives 1.82 V, 0.55 of 3.3 V, for the second schmitt trigger
READY_TRIP = 0.55
# xmt sinks about 0.6 uA against a copy of a quarter of the core current
READY_THRESHOLD = 2.4e-6
# xcomp (1.9 pF) against a 100 uS diode, slowed by 1/(1 - 0.58), the loop gain at dc
CORE_LAG = 45e-9
OUTPUT_SLOPE = 0.005

# the drop of the core current across Rs at code 16, with lp low and with lp high
LADDER_VOLTS = 0.086
LADDER_VOLTS_LOW_POWER = 0.064

SIMULATION_LIMIT = 600


def run_ngspice(folder, deck, name):
    """Batch ngspice on one deck in its folder; returns stdout, or raises on any error line."""
    path = Path(folder, f"{name}.sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=SIMULATION_LIMIT)
    Path(folder, f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    bad = [line for line in text.splitlines() if re.search(r"^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted|"
                                                              r"no such vector|can't find|unknown subckt|failed", line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice on {path} failed: {bad[0].strip() if bad else f'exit {result.returncode}'} (see {name}.log)")
    return result.stdout


def figures(text, names):
    values = {}
    for name in names:
        match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SimulationError(f"the run printed no {name}")
        values[name] = float(match[-1])
    return values


# block runs


def unit_deck(header):
    lines = [
        "* fosgami unit sweeps and cascode bias branch",
        f'.include "{header}"',
        "Vdd vdd 0 {vdd}",
        "",
        "* cascode bias branch, a pmos diode at the core current feeding xbnc_source",
        f"Iref vbp 0 {RUN_CURRENT:g}",
        "Xmpa vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "Xmpb vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "Xbnc_source vbnc vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "Xbnc_diode vbnc vbnc 0 0 sg13_hv_nmos w=1u l=4.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "",
        "* m1 slice under its two cascodes at the core current",
        f"Iunit vdd vbn {RUN_CURRENT:g}",
        "Xmnc1a vbn vbnc n1 0 sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u",
        "Xmnc1b vbn vbnc n1 0 sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u",
        f"Xm1 n1 vbn 0 0 {UNIT}",
        "",
        "* unit alone",
        "Vg g 0 0.6",
        "Vs s 0 0",
        "Vd d 0 1",
        f"Xunit d g s 0 {UNIT}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for temp in TEMPS:
        # a vector lives in its own plot, so the drain voltage is kept in a variable
        lines += [f"option temp={temp:g}", "op", "let drain = v(n1)", "set drain = $&drain", f'echo "drain_t{temp:g} = $drain"']
        for source in SOURCE_VOLTS:
            lines.append(f"alter vs dc = {source:g}")
            for drain, value in (("core", "$drain"), ("replica", f"{REPLICA_DRAIN:g}")):
                lines += [f"alter vd dc = {value}", "dc vg 0.3 1.3 0.002",
                          f"wrdata unit_t{temp:g}_s{source:g}_{drain}.txt -i(vd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck(header, vdd):
    # forced by a voltage: a current source on top left every operating point singular at the
    # first rppd's inner node, so that ngspice fell back on gmin stepping
    lines = [
        "* fosgami trim ladders, a and b, with the bypass switch",
        f'.include "{header}"',
        f'.include "{LADDER}"',
        "Vdd vdd 0 {vdd}",
        f"Vtop top 0 {LADDER_VOLTS:g}",
        f"Vbypass bypass 0 {vdd:g}",
    ]
    lines += [f"Vbit{bit} bit{bit} 0 0" for bit in range(5)]
    lines += ["Xladders top vdd 0 bit0 bit1 bit2 bit3 bit4 bypass fosgami_ladders", "", ".control"]
    for temp in TEMPS:
        lines.append(f"option temp={temp:g}")

        # lp low: the bypass switch shorts ladder b
        lines += [f"alter vtop dc = {LADDER_VOLTS:g}", f"alter vbypass dc = {vdd:g}"]
        for code in range(CODES):
            lines += [f"alter vbit{bit} dc = {vdd:g}" if code >> bit & 1 else f"alter vbit{bit} dc = 0" for bit in range(5)]
            lines += ["op", "let ohms = v(top)/(-i(vtop))", f'echo "ladder_t{temp:g}_c{code} = $&ohms"']
            if code == CODES - 1:
                # every bit set, so each always-on switch carries the whole current
                nodes = [f"v(xladders.xladder_a.a{bit})" for bit in range(1, 5)] + ["v(xladders.mid)"]
                drops = " + ".join(f"(v(xladders.xladder_a.m{bit}) - {node})" for bit, node in enumerate(nodes))
                lines += [f"let switch = ({drops})/(-{SWITCHES}*i(vtop))", f'echo "switch_t{temp:g} = $&switch"',
                          "let bypass = v(xladders.mid)/(-i(vtop))", f'echo "bypass_t{temp:g} = $&bypass"']

        # lp high: ladder b in series
        lines += [f"alter vtop dc = {LADDER_VOLTS_LOW_POWER:g}", "alter vbypass dc = 0"]
        for code in range(CODES):
            lines += [f"alter vbit{bit} dc = {vdd:g}" if code >> bit & 1 else f"alter vbit{bit} dc = 0" for bit in range(5)]
            lines += ["op", "let ohms = v(top)/(-i(vtop))", f'echo "ladder_lp_t{temp:g}_c{code} = $&ohms"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_temps(text, name):
    seen = sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)})
    if seen != sorted(TEMPS):
        raise SimulationError(f"the {name} run ran at {seen} C, not at {sorted(TEMPS)} C")


def block_runs(folder, header, vdd):
    """Unit sweeps, cascode branch and ladder in the run's models; returns the fitted model and a summary."""
    folder.mkdir(parents=True, exist_ok=True)
    start_file(folder)
    text = run_ngspice(folder, unit_deck(header), "units")
    check_temps(text, "unit")
    drain = {temp: value for temp, value in zip(TEMPS, figures(text, [f"drain_t{temp:g}" for temp in TEMPS]).values())}
    ladder_text = run_ngspice(folder, ladder_deck(header, vdd), "ladder")
    check_temps(ladder_text, "ladder")
    return fit_from_files(folder, drain, ladder_text)


def read_ladder(text):
    """Resistances at every code and one switch's on-resistance, with lp low."""
    resistances, switches = {}, {}
    for temp in TEMPS:
        names = [f"ladder_t{temp:g}_c{code}" for code in range(CODES)]
        resistances[temp] = list(figures(text, names).values())
        switches[temp] = figures(text, [f"switch_t{temp:g}"])[f"switch_t{temp:g}"]
    return resistances, switches


def read_low_power_ladder(text):
    """The bypass switch's on-resistance with lp low, and the resistances at every code with lp high."""
    bypasses, resistances = {}, {}
    for temp in TEMPS:
        bypasses[temp] = figures(text, [f"bypass_t{temp:g}"])[f"bypass_t{temp:g}"]
        resistances[temp] = list(figures(text, [f"ladder_lp_t{temp:g}_c{code}" for code in range(CODES)]).values())
    return bypasses, resistances


def fit_from_files(folder, drain, ladder_text):
    """The model from the sweep files in the folder, the cascode drain voltages and the ladder run's output."""
    missing = [temp for temp in TEMPS if temp not in drain]
    if missing:
        raise FitError(f"the cascode bias run has no drain voltage at {', '.join(f'{temp:g} C' for temp in missing)}")
    units, worst = {}, {}
    first = None
    for temp in (NOMINAL_TEMP,) + tuple(temp for temp in TEMPS if temp != NOMINAL_TEMP):
        sweeps = {}
        for source in SOURCE_VOLTS:
            for name, value in (("core", drain[temp]), ("replica", REPLICA_DRAIN)):
                sweeps[(source, value)] = model_fit.read_sweep(Path(folder, f"unit_t{temp:g}_s{source:g}_{name}.txt"))
        units[temp], worst[temp] = model_fit.fit_unit(sweeps, temp, first)
        first = first or units[temp]
    resistances, switches = read_ladder(ladder_text)
    bypasses, low_power = read_low_power_ladder(ladder_text)
    ladder, ladder_worst = model_fit.fit_ladder(resistances, switches, bypasses, low_power)
    return Model(units, drain, ladder), {"unit_worst": worst, "ladder_worst": ladder_worst}


# model netlist


def model_parameters(model):
    values = {}
    for name in model_fit.UNIT_FIELDS:
        terms = model_fit.temperature_terms({temp: getattr(unit, name) for temp, unit in model.units.items()})
        values.update({name: terms[0], f"{name}_t1": terms[1], f"{name}_t2": terms[2]})
    terms = model_fit.temperature_terms(model.drain)
    values.update({"drain": terms[0], "drain_t1": terms[1], "drain_t2": terms[2]})
    ladder = model.ladder
    values.update({"base": ladder.base, "step": ladder.delta, "power": ladder.power, "tc1": ladder.tc1, "tc2": ladder.tc2,
                   "switch": ladder.switch, "switch_tc1": ladder.switch_tc1, "switch_tc2": ladder.switch_tc2,
                   "bypass": ladder.bypass, "bypass_tc1": ladder.bypass_tc1, "bypass_tc2": ladder.bypass_tc2,
                   "difference": ladder.difference, "difference_t1": ladder.difference_t1, "difference_t2": ladder.difference_t2})
    values.update({"lag": CORE_LAG, "output_slope": OUTPUT_SLOPE, "ready_threshold": READY_THRESHOLD,
                   "charge": READY_CHARGE, "capacitance": READY_CAPACITANCE, "trip": READY_TRIP})
    return values


def write_model(folder, model):
    """Model card and the fosgami subcircuit that places the compiled model; returns (card, top)."""
    card = Path(folder, "fosgami_model_card.spice")
    parameters = "\n".join(f"+ {name}={value:.10g}" for name, value in model_parameters(model).items())
    card.write_text(f".model fosgami_va fosgami\n{parameters}\n")
    top = Path(folder, "fosgami_model.spice")
    top.write_text(f".subckt fosgami {PORTS}\nNmodel {PORTS} fosgami_va\n.ends fosgami\n")
    return card, top


def model_start_file(folder):
    if not OSDI.exists():
        raise FileNotFoundError(f"{OSDI} does not exist, run make model")
    path = start_file(folder)
    path.write_text(path.read_text() + f"osdi {OSDI}\n")
    return path


# wake-up


def wake_deck(header, netlist, top, with_model=False):
    text = WAKE.read_text()
    if with_model:
        # the model has no comparison node to time the crossing on
        text = "\n".join(line for line in text.splitlines() if "cross" not in line) + "\n"
    text = text.replace(".include cells/fosgami.spice", f'.include "{header}"\n.include "{netlist}"\n.include "{top}"')
    text = text.replace(".include benches/harness.spice", f'.include "{HARNESS}"')
    if f'.include "{top}"' not in text or str(HARNESS) not in text:
        raise SimulationError(f"{WAKE} no longer includes the macro and the harness as expected")
    return text


def wake(folder, header, netlist, top, with_model):
    folder.mkdir(parents=True, exist_ok=True)
    model_start_file(folder) if with_model else start_file(folder)
    deck = wake_deck(header, netlist, top, with_model)
    path = Path(folder, "wake.sp")
    path.write_text(deck)
    return subprocess.Popen(["ngspice", "-b", "wake.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def wake_result(process, folder):
    output, _ = process.communicate(timeout=SIMULATION_LIMIT)
    Path(folder, "wake.log").write_text(output)
    if process.returncode != 0 or re.search(r"^\s*(Error|error:)|Timestep too small|aborted", output, re.M):
        raise SimulationError(f"the wake run in {folder} failed (see wake.log)")
    return figures(output, ["t_us", "iout_ua", "ok_error_pct"])


# model trim and readout, in a process of its own because libngspice allows one session a process


def model_readout(folder, header, card, top, code, temp, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    model_start_file(folder)
    command = [sys.executable, "-m", "fosgami.model_run", str(folder), str(header), str(card), str(top), str(code), f"{temp:g}", f"{vdd:g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIMULATION_LIMIT)
    Path(folder, "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"the model run failed: {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else result.returncode}")
    return json.loads(result.stdout.strip().splitlines()[-1])


def agreement(gm_model, gm_transistors):
    """Percentage by which the model's gm departs from the transistors', as a magnitude."""
    for name, value in (("model", gm_model), ("transistor", gm_transistors)):
        if not isinstance(value, (int, float)) or not value > 0 or value != value or value == float("inf"):
            raise FitError(f"the {name} gm of {value!r} is not a positive number")
    return 100 * abs(gm_model / gm_transistors - 1)


def report(run, model, summary, values, wakes, seconds):
    ladder = model.ladder
    lines = [
        f"corner {run.corner}, read at {run.temp:g} C and {run.vdd:g} V; transistors trimmed at 27 C and 3.3 V",
        f"transistor code {values['code']}, gm {values['gm_us']:.4f} uS",
        f"model at that code: gm {values['gm_model_us']:.4f} uS, error {values['gm_error_pct']:.3f}%",
        f"lp high at that code: transistors {values['lp_gm_us']:.4f} uS, model {values['gm_model_lp_us']:.4f} uS, "
        f"error {values['gm_error_lp_pct']:.3f}%",
        f"model's own trim: code {values['model_code']}",
        "",
        "unit fit, worst residual at each temperature: " + ", ".join(f"{temp:g} C {worst * 100:.2f}%" for temp, worst in summary["unit_worst"].items()),
        "core drain voltage: " + ", ".join(f"{temp:g} C {volts:.4f} V" for temp, volts in sorted(model.drain.items())),
        f"ladder: Rs = {ladder.base:.2f} ohm * (1 + k * {ladder.delta:.6f})^{ladder.power:.4f} + 5 * {ladder.switch:.3f} ohm + bypass, "
        f"tc1 {ladder.tc1 * 1e6:.1f} ppm/K, tc2 {ladder.tc2 * 1e6:.3f} ppm/K2, switch tc1 {ladder.switch_tc1 * 1e6:.0f} ppm/K, "
        f"worst departure {summary['ladder_worst'] * 100:.3f}%",
        f"bypass switch {ladder.bypass:.3f} ohm (tc1 {ladder.bypass_tc1 * 1e6:.0f} ppm/K); lp high: Rs = 2 Rs(k) + D, D = "
        f"{ladder.difference:.3f} ohm, {ladder.difference_t1:.4f} ohm/K, {ladder.difference_t2 * 1e3:.4f} mohm/K2",
        "",
        "wake-up       time (us)  outputs (uA)  error at bias_ok (%)",
    ]
    for name, figure in wakes.items():
        lines.append(f"{name:12s}  {figure['t_us']:9.3f}  {figure['iout_ua']:12.4f}  {figure['ok_error_pct']:.3f}")
    lines += ["", f"wall time {seconds:.1f} s"]
    (run.folder / "model_report.txt").write_text("\n".join(lines) + "\n")


def run_bench(run):
    started = time.monotonic()
    if not OSDI.exists():
        raise FileNotFoundError(f"{OSDI} does not exist, run make model")

    transistor_wake_folder = run.folder / "wake_transistors"
    transistor_wake = wake(transistor_wake_folder, run.header, run.netlist, run.top, False)
    try:
        model, summary = block_runs(run.folder / "blocks", run.header, run.vdd)
        card, top = write_model(run.folder, model)

        trim_folder = run.folder / "transistors"
        start_file(trim_folder)
        trimmed, _ = run_trim(replace(run, folder=trim_folder))
        wakes = {"transistors": wake_result(transistor_wake, transistor_wake_folder)}
    finally:
        if transistor_wake.poll() is None:
            transistor_wake.kill()

    model_wake_folder = run.folder / "wake_model"
    model_wake = wake(model_wake_folder, run.header, card, top, True)
    readout = model_readout(run.folder / "model", run.header, card, top, trimmed["code"], run.temp, run.vdd)
    wakes["model"] = wake_result(model_wake, model_wake_folder)

    values = {
        "gm_error_pct": agreement(readout["gm_us"], trimmed["gm_us"]),
        "gm_model_us": readout["gm_us"],
        "gm_us": trimmed["gm_us"],
        "gm_error_lp_pct": agreement(readout["lp_gm_us"], trimmed["lp_gm_us"]),
        "gm_model_lp_us": readout["lp_gm_us"],
        "lp_gm_us": trimmed["lp_gm_us"],
        "code": trimmed["code"],
        "model_code": readout["code"],
        "twin_gm_us": model_fit.model_gm(model, trimmed["code"], run.temp)[0] * 1e6,
        "twin_lp_gm_us": model_fit.model_gm(model, trimmed["code"], run.temp, True)[0] * 1e6,
        "wake_model_us": wakes["model"]["t_us"],
        "wake_transistors_us": wakes["transistors"]["t_us"],
        "iout_model_ua": wakes["model"]["iout_ua"],
        "iout_transistors_ua": wakes["transistors"]["iout_ua"],
    }
    report(run, model, summary, values, wakes, time.monotonic() - started)
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        run = bench_run(argv, "Fit the fosgami model from block runs and compare its gm with the transistors'.", "model")
        values = run_bench(run)
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if name.endswith("code") else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
