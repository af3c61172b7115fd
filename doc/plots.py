"""Writes the datasheet plots in doc/ from simulations of the macro with its core extracted from the drawn layout."""

import argparse
import json
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fosgami.gm_curves import TEMPS, prepare, read_model  # noqa: E402
from fosgami.trim import LOW_POWER_BAND, LOW_POWER_GM  # noqa: E402
from fosgami.measures import band_edge, crossing, ripple_per_volt, step_response, worst  # noqa: E402
from fosgami.ngspice import FAILURE  # noqa: E402
from fosgami.runs import CORNERS  # noqa: E402

ORDER = ("tt", "ss_cold", "ff_hot")
OUTPUTS = ("vsrc0", "vsrc1", "vsrc2", "vsrc3", "vsnk0", "vsnk1")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SOURCE = "extracted core"
BAND = 0.02
STEP_BAND = 0.005
STEP_LOW, STEP_HIGH = 2.7, 3.6

# transient windows, in seconds
WAKE_STOP = 16e-6
SWEEP_START, SWEEP_TIME = 15e-6, 100e-6
STEP_UP, STEP_DOWN, STEP_EDGE, STEP_STOP = 30e-6, 70e-6, 1e-6, 110e-6
RANGE_UP, RANGE_DOWN, RANGE_STOP = 10e-6, 25e-6, 40e-6
RIPPLE_START, RIPPLE_AMPLITUDE = 8e-6, 0.05
RIPPLE_FREQUENCIES = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)

DECK_TOP = """\
{title}
.include "{header}"
.include "{cells}"
.include "{root}/cells/fosgami.spice"
.include "{root}/benches/harness.spice"
"""

DECK_END = """\
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {limit}
wrdata {data} {vectors}
.endc
.end
"""

WAKE = """\
* powered from zero with pd high, as the die is, then pd released at 2 us
Vdd vdd 0 PWL(0 0 1u {vdd})
Vio vio 0 PWL(0 0 1u {vdd})
Vload vload 0 PWL(0 0 1u {vdd})
Vpd pdin 0 PWL(0 0 1u {vdd} 2u {vdd} 2.01u 0)
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code=16
"""

# lp rises and falls again while running
RANGE = """\
Vdd vdd 0 PWL(0 0 1u {vdd})
Vio vio 0 PWL(0 0 1u {vdd})
Vload vload 0 PWL(0 0 1u {vdd})
Vpd pdin 0 PWL(0 0 1u {vdd} 2u {vdd} 2.01u 0)
Vlp lpin 0 PWL(0 0 {up} 0 {up_end} {vdd} {down} {vdd} {down_end} 0)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code=16
"""

# a sine on the macro's vdd alone, once it has woken; the drivers and the sinks' loads stay on quiet supplies
RIPPLE = """\
Vdd steady 0 PWL(0 0 1u {vdd})
Vripple vdd steady SIN(0 {amplitude} {frequency} {start})
Vio vio 0 PWL(0 0 1u {vdd})
Vload vload 0 PWL(0 0 1u {vdd})
Vpd pdin 0 PWL(0 0 1u {vdd} 2u {vdd} 2.01u 0)
Blp lpin 0 v={lp}*v(vio)
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code=16
"""

# isrc0 and isnk0 are held by sources that ramp in turn; every other output keeps its testbench load
COMPLIANCE = """\
Vdd vdd 0 PWL(0 0 1u {{vdd}})
Vio vio 0 PWL(0 0 1u {{vdd}})
Vload vload 0 PWL(0 0 1u {{vdd}})
Vpd pdin 0 PWL(0 0 1u {{vdd}} 2u {{vdd}} 2.01u 0)
Vlp lpin 0 0
Xpins vio pdin lpin pd trim0 trim1 trim2 trim3 trim4 lp fosgami_pins code=16
Xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 lp bias_ok isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 tg td fosgami
Vsource isrc0 0 PWL(0 0 {start} 0 {middle} {{vdd}})
Vsink isnk0 0 PWL(0 0 {middle} 0 {stop} {{vdd}})
Xld1 isrc1 0 fosgami_source_load
Xld2 isrc2 0 fosgami_source_load
Xld3 isrc3 0 fosgami_source_load
Xlk1 isnk1 vload 0 fosgami_sink_load
Xflag bias_ok vio 0 fosgami_flag_load
"""

# every supply steps together, as in the line testbench
STEP = """\
Vdd vdd 0 PWL({supply})
Vio vio 0 PWL({supply})
Vload vload 0 PWL({supply})
Vpd pdin 0 PWL(0 0 1u {low} 2u {low} 2.01u 0)
Vlp lpin 0 0
Xtb vdd vio vload pdin lpin bias_ok tg td fosgami_loaded code=16
"""


class PlotError(RuntimeError):
    pass


class Runner:
    """Runs ngspice and the gm workers as child processes, so a failure can stop the ones still running."""

    def __init__(self):
        self.lock = threading.Lock()
        self.children = []
        self.stopped = False

    def run(self, command, folder, log):
        with self.lock:
            if self.stopped:
                raise PlotError("stopped after another run failed")
            child = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            self.children.append(child)
        out, err = child.communicate()
        Path(log).write_text(out + err)
        return child.returncode, out, err

    def stop(self):
        with self.lock:
            self.stopped = True
            for child in self.children:
                if child.poll() is None:
                    child.terminate()


def spice(runner, folder, name, body, stop, vectors, step="10n", limit="50n"):
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck.write_text(DECK_TOP.format(title=f"fosgami {name} for the datasheet", header=folder / "header.spice",
                                    cells=folder / "cells.spice", root=ROOT)
                    + body + DECK_END.format(step=step, stop=f"{stop:g}", limit=limit, data=data, vectors=" ".join(vectors)))
    status, out, err = runner.run(["ngspice", "-b", str(deck)], folder, folder / f"{name}.log")
    failures = [line for line in (out + err).splitlines() if FAILURE.search(line)]
    if status != 0 or failures or not data.exists():
        detail = failures[0].strip() if failures else f"exit status {status}"
        raise PlotError(f"{name} in {folder} failed: {detail}")

    with data.open() as handle:
        names = handle.readline().split()
        columns = np.loadtxt(handle, ndmin=2)
    if names != ["time"] + list(vectors) or columns.shape[1] != len(names):
        raise PlotError(f"{data} holds columns {names}, expected time and {vectors}")
    if not np.all(np.isfinite(columns)):
        raise PlotError(f"{data} holds a value that is not finite")
    if columns[-1, 0] < stop * (1 - 1e-4):
        raise PlotError(f"{name} in {folder} stopped at {columns[-1, 0]:g} s, short of {stop:g} s")
    return {name: columns[:, index] for index, name in enumerate(names)}


def transient_folder(base, kind, corner, netlists, pdk_root, vdd=None):
    folder = base / kind / corner
    temp, supply = CORNERS[corner][4], CORNERS[corner][3]
    prepare(folder, corner, temp, supply if vdd is None else vdd, netlists, pdk_root)
    return folder


def wake(runner, base, netlists, pdk_root, lp=0):
    folder = transient_folder(base, "wake" if lp == 0 else "wake_lp", "tt", netlists, pdk_root)
    vdd = CORNERS["tt"][3]
    trace = spice(runner, folder, "wake", WAKE.format(vdd=vdd, lp=lp), WAKE_STOP,
                  ["v(vdd)", "v(xtb.pd)", "v(bias_ok)", "i(v.xtb.vsrc0)", "i(v.xtb.vsnk0)"], step="5n", limit="20n")
    release = crossing(trace["time"], trace["v(xtb.pd)"], vdd / 2, rising=False)
    ready = crossing(trace["time"], trace["v(bias_ok)"], vdd / 2, after=release)
    return {"trace": trace, "release": release, "ready": ready}


def range_change(runner, base, netlists, pdk_root):
    folder = transient_folder(base, "range", "tt", netlists, pdk_root)
    vdd = CORNERS["tt"][3]
    body = RANGE.format(vdd=vdd, up=f"{RANGE_UP:g}", up_end=f"{RANGE_UP + 10e-9:g}", down=f"{RANGE_DOWN:g}", down_end=f"{RANGE_DOWN + 10e-9:g}")
    trace = spice(runner, folder, "range", body, RANGE_STOP,
                  ["v(xtb.lp)", "v(bias_ok)", "i(v.xtb.vsrc0)", "i(v.xtb.vsnk0)"], step="5n", limit="20n")
    edges = {"up": crossing(trace["time"], trace["v(xtb.lp)"], vdd / 2, after=RANGE_UP - 1e-6),
             "down": crossing(trace["time"], trace["v(xtb.lp)"], vdd / 2, rising=False, after=RANGE_DOWN - 1e-6)}
    ready = {edge: crossing(trace["time"], trace["v(bias_ok)"], vdd / 2, after=when + 0.2e-6) for edge, when in edges.items()}
    return {"trace": trace, "edges": edges, "ready": ready}


def ripple(runner, base, lp, frequency, netlists, pdk_root):
    """Output ripple per volt of supply ripple at tt, read over three periods after two periods or 2 us of settling."""
    folder = base / "ripple" / f"lp{lp}_{frequency:g}"
    prepare(folder, "tt", CORNERS["tt"][4], CORNERS["tt"][3], netlists, pdk_root)
    vdd = CORNERS["tt"][3]
    period = 1 / frequency
    start = RIPPLE_START + max(2 * period, 2e-6)
    stop = start + 3 * period
    body = RIPPLE.format(vdd=vdd, lp=lp, amplitude=RIPPLE_AMPLITUDE, frequency=f"{frequency:g}", start=f"{RIPPLE_START:g}")
    limit = min(20e-9, period / 40)
    trace = spice(runner, folder, "ripple", body, stop + period / 10, ["v(vdd)"] + [f"i(v.xtb.{name})" for name in OUTPUTS],
                  step=f"{limit / 4:g}", limit=f"{limit:g}")
    gains = {name: ripple_per_volt(trace["time"], np.abs(trace[f"i(v.xtb.{name})"]), trace["v(vdd)"], start, stop)
             for name in OUTPUTS}
    name = worst(OUTPUTS, lambda output: gains[output])
    return {"lp": lp, "frequency": frequency, "pct_per_v": 100 * gains[name], "output": name}


def compliance(runner, base, corner, netlists, pdk_root):
    folder = transient_folder(base, "compliance", corner, netlists, pdk_root)
    vdd = CORNERS[corner][3]
    middle = SWEEP_START + SWEEP_TIME
    stop = middle + SWEEP_TIME
    body = COMPLIANCE.format(start=f"{SWEEP_START:g}", middle=f"{middle:g}", stop=f"{stop:g}")
    trace = spice(runner, folder, "compliance", body, stop, ["v(isrc0)", "v(isnk0)", "i(vsource)", "i(vsink)"])

    def window(start, stop):
        return (trace["time"] > start) & (trace["time"] <= stop)

    source = window(SWEEP_START, middle)
    sink = window(middle, stop)
    result = {"vdd": vdd,
              "source": (trace["v(isrc0)"][source], trace["i(vsource)"][source]),
              "sink": (trace["v(isnk0)"][sink], -trace["i(vsink)"][sink])}
    result["source_edge"], result["source_nominal"] = band_edge(*result["source"], vdd / 2, BAND, upward=True)
    result["sink_edge"], result["sink_nominal"] = band_edge(*result["sink"], vdd / 2, BAND, upward=False)
    return result


def supply_step(runner, base, corner, netlists, pdk_root):
    folder = transient_folder(base, "step", corner, netlists, pdk_root, vdd=STEP_LOW)
    points = [(0, 0), (1e-6, STEP_LOW), (STEP_UP, STEP_LOW), (STEP_UP + STEP_EDGE, STEP_HIGH),
              (STEP_DOWN, STEP_HIGH), (STEP_DOWN + STEP_EDGE, STEP_LOW)]
    supply = " ".join(f"{when:g} {volts:g}" for when, volts in points)
    trace = spice(runner, folder, "step", STEP.format(supply=supply, low=STEP_LOW), STEP_STOP,
                  ["v(vdd)", "v(bias_ok)", "i(v.xtb.vsrc0)", "i(v.xtb.vsnk0)"])
    outputs = {"isrc0": trace["i(v.xtb.vsrc0)"], "isnk0": trace["i(v.xtb.vsnk0)"]}
    steps = {}
    for output, values in outputs.items():
        steps[(output, "up")] = step_response(trace["time"], values, STEP_UP, STEP_DOWN, band=STEP_BAND)
        steps[(output, "down")] = step_response(trace["time"], values, STEP_DOWN, STEP_STOP, band=STEP_BAND)

    # bias_ok must hold through both edges once the outputs have woken
    release = crossing(trace["time"], trace["v(bias_ok)"], STEP_LOW / 2)
    low = trace["v(bias_ok)"] < trace["v(vdd)"] / 2
    late = trace["time"] > release
    drop = trace["time"][late & low]
    return {"trace": trace, "outputs": outputs, "steps": steps, "ready": release,
            "bias_ok_drop": float(drop[0]) if len(drop) else None}


def gm_curves(runner, base, corner, netlists):
    folder = base / "gm" / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "fosgami.gm_curves", "--corner", corner, "--netlists", str(netlists),
               "--folder", str(folder), "--temps", *[f"{temp:g}" for temp in TEMPS]]
    status, out, err = runner.run(command, ROOT, folder / "gm_curves.log")
    if status != 0:
        raise PlotError(f"gm curves at {corner} failed: {err.strip()[-600:]}")
    return json.loads(out.strip().splitlines()[-1])


# figures

def footer(figure, stamp):
    figure.text(0.995, 0.005, stamp, ha="right", va="bottom", fontsize=6, color="grey")


def save(figure, name, stamp):
    footer(figure, stamp)
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=100, metadata={"Software": stamp})
    plt.close(figure)
    return path


def plot_temperature(gm, model, stamp, low_power=False):
    figure, axes = plt.subplots(figsize=(6, 4))
    key = "lp_temperature" if low_power else "temperature"
    for corner in ORDER:
        code, points = model[corner]
        temps, values = zip(*points)
        axes.plot(temps, values, color=COLOURS[corner], linewidth=1, label=f"{corner} model, code {code}")
        measured = np.array(gm[corner][key])
        axes.plot(measured[:, 0], measured[:, 1], "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner} transistors, code {gm[corner]['code']}")
    if low_power:
        nominal = LOW_POWER_GM * 1e6
        axes.axhspan(nominal * (1 - LOW_POWER_BAND), nominal * (1 + LOW_POWER_BAND), color="grey", alpha=0.15, linewidth=0)
        axes.set_ylabel("gm with lp high at 3.3 V (uS)")
        title = "gm with lp high against temperature, at the code trimmed with lp low at 27 C and 3.3 V"
    else:
        axes.axhspan(98, 102, color="grey", alpha=0.15, linewidth=0)
        axes.set_ylabel("gm at 3.3 V (uS)")
        title = "gm against temperature, trimmed at 27 C and 3.3 V"
    axes.set_xlabel("temperature (C)")
    axes.set_title(f"{title}\ntt, ss_cold and ff_hot process; model and {SOURCE}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return save(figure, "gm_temperature_lp.png" if low_power else "gm_temperature.png", stamp)


def plot_codes(gm, stamp):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in ORDER:
        axes.plot(range(len(gm[corner]["codes_us"])), gm[corner]["codes_us"], marker=".", color=COLOURS[corner],
                  label=f"{corner} (trimmed to {gm[corner]['code']})")
    axes.axhline(100, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("gm at 27 C, 3.3 V (uS)")
    axes.set_title(f"gm against trim code, tt, ss_cold and ff_hot process ({SOURCE})", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return save(figure, "gm_codes.png", stamp)


def output_panels(trace, legend):
    """isrc0 and isnk0 over time above, an empty panel for the logic below."""
    micro = trace["time"] * 1e6
    figure, (currents, logic) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=[2, 1])
    currents.plot(micro, trace["i(v.xtb.vsrc0)"] * 1e6, label="isrc0")
    currents.plot(micro, trace["i(v.xtb.vsnk0)"] * 1e6, label="isnk0", linestyle="--")
    currents.set_ylabel("output current (uA)")
    currents.legend(loc=legend, fontsize=8)
    currents.grid(True, alpha=0.3)
    return micro, figure, logic


def plot_wake(result, stamp, lp=0):
    trace = result["trace"]
    micro, figure, logic = output_panels(trace, "lower right")
    logic.plot(micro, trace["v(vdd)"], label="vdd", color="grey", linewidth=0.8)
    logic.plot(micro, trace["v(xtb.pd)"], label="pd")
    logic.plot(micro, trace["v(bias_ok)"], label="bias_ok")
    for edge in (result["release"], result["ready"]):
        logic.axvline(edge * 1e6, color="grey", linestyle=":", linewidth=0.8)
    logic.set_ylabel("V")
    logic.set_xlabel("time (us)")
    logic.legend(loc="center right", fontsize=8)
    logic.grid(True, alpha=0.3)
    figure.suptitle(f"Wake-up at tt, 3.3 V, 27 C, code 16{', lp high' if lp else ''} ({SOURCE})", fontsize=10)
    figure.tight_layout()
    return save(figure, "wake_tt_lp.png" if lp else "wake_tt.png", stamp)


def plot_range(result, stamp):
    trace = result["trace"]
    micro, figure, logic = output_panels(trace, "upper right")
    logic.plot(micro, trace["v(xtb.lp)"], label="lp")
    logic.plot(micro, trace["v(bias_ok)"], label="bias_ok")
    for edge in list(result["edges"].values()) + list(result["ready"].values()):
        logic.axvline(edge * 1e6, color="grey", linestyle=":", linewidth=0.8)
    logic.set_ylabel("V")
    logic.set_xlabel("time (us)")
    logic.legend(loc="center right", fontsize=8)
    logic.grid(True, alpha=0.3)
    figure.suptitle(f"Range change at tt, 3.3 V, 27 C, code 16: lp up, then down ({SOURCE})", fontsize=10)
    figure.tight_layout()
    return save(figure, "range_change.png", stamp)


def plot_rejection(results, stamp):
    figure, axes = plt.subplots(figsize=(6, 4))
    for lp, label in ((0, "lp low"), (1, "lp high")):
        points = sorted((result["frequency"], result["pct_per_v"]) for result in results if result["lp"] == lp)
        frequencies, values = zip(*points)
        axes.loglog(frequencies, values, marker="o", markersize=4, label=label)
    for frequency, limit in ((1e5, 5), (1e6, 30)):
        axes.plot([frequency], [limit], marker="_", markersize=14, color="black")
    axes.set_xlabel("supply ripple frequency (Hz)")
    axes.set_ylabel("worst output ripple over its mean\nper volt of supply ripple (%/V)")
    axes.set_title(f"Supply rejection at tt, 3.3 V, 27 C, code 16, 100 mV peak to peak ({SOURCE})\n"
                   "bars: 5 %/V at 100 kHz and 30 %/V at 1 MHz", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    return save(figure, "supply_rejection.png", stamp)


def plot_compliance(results, stamp):
    figure, (sources, sinks) = plt.subplots(1, 2, sharey=True, figsize=(6, 4))
    for axes, kind, title in ((sources, "source", "isrc0"), (sinks, "sink", "isnk0")):
        for corner in ORDER:
            result = results[corner]
            volts, amps = result[kind]
            nominal = result[f"{kind}_nominal"] * 1e6
            axes.plot(volts, amps * 1e6, color=COLOURS[corner], linewidth=1, label=corner)
            axes.fill_between([0, result["vdd"]], nominal * (1 - BAND), nominal * (1 + BAND), color=COLOURS[corner],
                              alpha=0.15, linewidth=0)
            axes.axvline(result[f"{kind}_edge"], color=COLOURS[corner], linestyle=":", linewidth=0.8)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("output voltage (V)")
        axes.grid(True, alpha=0.3)
    sources.set_ylabel("output current (uA)")
    sources.set_ylim(0, None)
    sinks.legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Output current against voltage, code 16, 2 % bands ({SOURCE})\n"
                    "tt 3.3 V 27 C, ss_cold 2.7 V -40 C, ff_hot 3.6 V 105 C", fontsize=9)
    figure.tight_layout()
    return save(figure, "compliance.png", stamp)


def plot_step(results, stamp):
    figure, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=(6, 4), height_ratios=[2, 1])
    edges = (("up", STEP_UP, f"{STEP_LOW:g} to {STEP_HIGH:g} V"), ("down", STEP_DOWN, f"{STEP_HIGH:g} to {STEP_LOW:g} V"))
    for column, (edge, when, title) in enumerate(edges):
        deviation, logic = axes[0, column], axes[1, column]
        for corner in ORDER:
            result = results[corner]
            trace = result["trace"]
            shown = (trace["time"] >= when - 1e-6) & (trace["time"] <= when + 5e-6)
            micro = (trace["time"][shown] - when) * 1e6
            for output, style in (("isrc0", "-"), ("isnk0", "--")):
                reference = result["steps"][(output, edge)].reference
                deviation.plot(micro, 100 * (result["outputs"][output][shown] / reference - 1), style, color=COLOURS[corner], linewidth=0.9)
            logic.plot(micro, trace["v(bias_ok)"][shown], color=COLOURS[corner], linewidth=0.9)
        logic.plot(micro, trace["v(vdd)"][shown], color="grey", linestyle=":", linewidth=0.9)
        deviation.set_title(title, fontsize=9)
        deviation.grid(True, alpha=0.3)
        logic.grid(True, alpha=0.3)
        logic.set_xlabel("time from the edge (us)")
    axes[0, 0].set_ylabel("change from value\nbefore the edge (%)")
    axes[1, 0].set_ylabel("bias_ok (V)")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in ORDER]
    handles += [Line2D([], [], color="black", linestyle="-", label="isrc0"), Line2D([], [], color="black", linestyle="--", label="isnk0"),
                Line2D([], [], color="grey", linestyle=":", label="vdd")]
    axes[0, 1].legend(handles=handles, fontsize=7, loc="lower right", ncol=2)
    figure.suptitle(f"Supply step {STEP_LOW:g} to {STEP_HIGH:g} V in 1 us and back, code 16 ({SOURCE})\n"
                    "tt 27 C, ss_cold -40 C, ff_hot 105 C", fontsize=9)
    figure.tight_layout()
    return save(figure, "supply_step.png", stamp)


# summary

def commit():
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/*.png"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def summary_low_power(gm, model, waking, changes, rejection):
    print("gm with lp high at the trimmed code against temperature at 3.3 V (uS, change from the G_lp "
          f"of {LOW_POWER_GM * 1e6:g} uS):")
    for corner in ORDER:
        points = dict((temp, value) for temp, value in gm[corner]["lp_temperature"])
        text = ", ".join(f"{temp:g} C {value:.2f} ({100 * (value / (LOW_POWER_GM * 1e6) - 1):+.2f} %)" for temp, value in sorted(points.items()))
        code, curve = model[corner]
        temps, values = zip(*curve)
        apart = max(abs(np.interp(temp, temps, values) / points[temp] - 1) for temp in points)
        print(f"  {corner:8s} {text}; model code {code}, at most {100 * apart:.2f} % from the transistors")
    print(f"wake-up at tt with lp high: pd falls at {waking['release'] * 1e6:.3f} us, "
          f"bias_ok rises {(waking['ready'] - waking['release']) * 1e6:.3f} us later")
    for edge in ("up", "down"):
        print(f"range change at tt, lp {edge} at {changes['edges'][edge] * 1e6:.3f} us: bias_ok high again "
              f"{(changes['ready'][edge] - changes['edges'][edge]) * 1e6:.3f} us later")
    print("supply rejection at tt, worst output ripple over its mean per volt of supply ripple (%/V):")
    for lp in (0, 1):
        row = sorted((result["frequency"], result["pct_per_v"], result["output"]) for result in rejection if result["lp"] == lp)
        print(f"  lp {'high' if lp else 'low '} " + ", ".join(f"{frequency:g} Hz {value:.2f} ({output})" for frequency, value, output in row))


def summary(stamp, gm, model, waking, limits, steps, seconds):
    print(f"datasheet plots by {stamp}")
    print("gm against trim code at 27 C and 3.3 V (uS):")
    for corner in ORDER:
        codes = gm[corner]["codes_us"]
        print(f"  {corner:8s} code 0 {codes[0]:.2f}, code 16 {codes[16]:.2f}, code 31 {codes[31]:.2f}, trimmed to code {gm[corner]['code']}")
    print("gm at the trimmed code against temperature at 3.3 V (uS, change from 27 C):")
    for corner in ORDER:
        points = dict((temp, value) for temp, value in gm[corner]["temperature"])
        middle = points[27.0]
        text = ", ".join(f"{temp:g} C {value:.2f} ({100 * (value / middle - 1):+.2f} %)" for temp, value in sorted(points.items()))
        code, curve = model[corner]
        temps, values = zip(*curve)
        inside = [temp for temp in points if temps[0] <= temp <= temps[-1]]
        if len(inside) != len(points):
            raise PlotError(f"the model's curve at {corner} covers {temps[0]:g} to {temps[-1]:g} C, not every transistor reading")
        apart = max(abs(np.interp(temp, temps, values) / points[temp] - 1) for temp in points)
        print(f"  {corner:8s} {text}; model code {code}, at most {100 * apart:.2f} % from the transistors")
    print(f"wake-up at tt: pd falls at {waking['release'] * 1e6:.3f} us, bias_ok rises {(waking['ready'] - waking['release']) * 1e6:.3f} us later")

    print(f"compliance, where the current leaves {100 * BAND:g} % of its value at vdd/2 (code 16):")
    for corner in ORDER:
        result = limits[corner]
        print(f"  {corner:8s} isrc0 {result['source_nominal'] * 1e6:.3f} uA up to {result['source_edge']:.3f} V "
              f"(vdd - {result['vdd'] - result['source_edge']:.3f} V), "
              f"isnk0 {result['sink_nominal'] * 1e6:.3f} uA down to {result['sink_edge']:.3f} V")
    source = worst(ORDER, lambda corner: limits[corner]["vdd"] - limits[corner]["source_edge"])
    sink = worst(ORDER, lambda corner: limits[corner]["sink_edge"])
    print(f"  worst: isrc0 up to vdd - {limits[source]['vdd'] - limits[source]['source_edge']:.3f} V ({source}), "
          f"isnk0 down to {limits[sink]['sink_edge']:.3f} V ({sink})")

    print(f"supply step {STEP_LOW:g} to {STEP_HIGH:g} V in 1 us and back (code 16): largest change from the value before "
          f"each edge, and time from the start of the edge until the output stays within {100 * STEP_BAND:g} % of its settled value:")
    every = []
    for corner in ORDER:
        result = steps[corner]
        for (output, edge), step in result["steps"].items():
            every.append((corner, output, edge, step))
            settle = "never left the band" if step.settle is None else f"within {100 * STEP_BAND:g} % after {step.settle * 1e6:.2f} us"
            print(f"  {corner:8s} {output} {edge:4s} {step.deviation_pct:+.3f} %, settled {100 * (step.final / step.reference - 1):+.3f} %, {settle}")
        drop = result["bias_ok_drop"]
        print(f"  {corner:8s} bias_ok " + ("stayed high" if drop is None else f"fell at {drop * 1e6:.2f} us"))
    largest = worst(every, lambda item: abs(item[3].deviation_pct))
    slowest = worst(every, lambda item: 0.0 if item[3].settle is None else item[3].settle)
    print(f"  worst: {largest[3].deviation_pct:+.3f} % ({largest[0]} {largest[1]} {largest[2]}), "
          f"settled after {0.0 if slowest[3].settle is None else slowest[3].settle * 1e6:.2f} us ({slowest[0]} {slowest[1]} {slowest[2]})")
    print(f"run time {seconds:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the fosgami macro and write the datasheet plots in doc/.")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "plots" / "signoff" / "netlists",
                        help="netlists folder of 'signoff sim signoff/fosgami.toml wake --corner tt --out DIR'")
    parser.add_argument("--model", type=Path, default=ROOT / "doc" / "model_temperature.csv",
                        help="the behavioural model's gm against temperature")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "plots" / "runs")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise PlotError("PDK_ROOT is not set")
        if arguments.jobs < 1:
            raise PlotError("--jobs must be 1 or more")
        model = read_model(arguments.model)
        model_lp = read_model(arguments.model, low_power=True)
        stamp = f"doc/plots.py on commit {commit()}"
        netlists = arguments.netlists.resolve()
        base = arguments.folder.resolve()

        runner = Runner()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            # the gm sessions take longest, so they go first
            jobs = {("gm", corner): pool.submit(gm_curves, runner, base, corner, netlists) for corner in ORDER}
            jobs[("wake", "tt")] = pool.submit(wake, runner, base, netlists, pdk_root)
            jobs[("wake_lp", "tt")] = pool.submit(wake, runner, base, netlists, pdk_root, 1)
            jobs[("range", "tt")] = pool.submit(range_change, runner, base, netlists, pdk_root)
            for lp in (0, 1):
                for frequency in RIPPLE_FREQUENCIES:
                    jobs[("ripple", lp, frequency)] = pool.submit(ripple, runner, base, lp, frequency, netlists, pdk_root)
            for corner in ORDER:
                jobs[("compliance", corner)] = pool.submit(compliance, runner, base, corner, netlists, pdk_root)
                jobs[("step", corner)] = pool.submit(supply_step, runner, base, corner, netlists, pdk_root)
            done, _ = wait(jobs.values(), return_when=FIRST_EXCEPTION)
            failed = [job for job in done if job.exception()]
            if failed:
                runner.stop()
                pool.shutdown(cancel_futures=True)
                raise failed[0].exception()
        results = {key: job.result() for key, job in jobs.items()}

        gm = {corner: results[("gm", corner)] for corner in ORDER}
        limits = {corner: results[("compliance", corner)] for corner in ORDER}
        steps = {corner: results[("step", corner)] for corner in ORDER}
        for corner in ORDER:
            if model[corner][0] != gm[corner]["code"]:
                raise PlotError(f"the model's table holds code {model[corner][0]} at {corner}, "
                                f"where the extracted core trimmed to code {gm[corner]['code']}")

        rejection = [result for key, result in results.items() if key[0] == "ripple"]
        summary(stamp, gm, model, results[("wake", "tt")], limits, steps, time.monotonic() - started)
        summary_low_power(gm, model_lp, results[("wake_lp", "tt")], results[("range", "tt")], rejection)
        written = [plot_temperature(gm, model, stamp), plot_wake(results[("wake", "tt")], stamp), plot_codes(gm, stamp),
                   plot_compliance(limits, stamp), plot_step(steps, stamp), plot_temperature(gm, model_lp, stamp, low_power=True),
                   plot_wake(results[("wake_lp", "tt")], stamp, lp=1), plot_range(results[("range", "tt")], stamp),
                   plot_rejection(rejection, stamp)]
    except Exception as error:
        print(f"plots failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
