"""Writes the datasheet plots doc/wake_tt.png and doc/gm_codes.png from schematic simulations."""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fosgami.instrument import BLOCKS  # noqa: E402
from fosgami.ngspice import start_file  # noqa: E402
from fosgami.runs import header_text  # noqa: E402

WAKE = """\
* wake-up waveform for the datasheet
.include "{header}"
{cells}
.include "{root}/cells/fosgami.spice"
.include "{root}/benches/harness.spice"
Vdd vdd 0 {{vdd}}
Vio vio 0 {{vdd}}
Vload vload 0 {{vdd}}
Vpd pdin 0 PWL(0 {{vdd}} 2u {{vdd}} 2.01u 0)
Xtb vdd vio vload pdin bias_ok tg td fosgami_loaded code=16
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16
.control
tran 5n 10u 0 20n
wrdata {data} i(v.xtb.vsrc0) i(v.xtb.vsnk0) v(bias_ok) v(xtb.pd)
.endc
.end
"""


def wake_plot(folder, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    start_file(folder, pdk_root)
    header = folder / "header.spice"
    header.write_text(header_text("tt", 27, 3.3, "", pdk_root))
    cells = "\n".join(f'.include "{ROOT / "cells" / block}"' for block in BLOCKS)
    data = folder / "wake.txt"
    deck = folder / "wake.sp"
    deck.write_text(WAKE.format(header=header, cells=cells, root=ROOT, data=data))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"wake simulation failed, see {folder}: {result.stderr[-400:]}")

    columns = np.loadtxt(data)
    time_us = columns[:, 0] * 1e6 - 2.0
    source, sink, flag, pd = columns[:, 1] * 1e6, columns[:, 3] * 1e6, columns[:, 5], columns[:, 7]

    figure, (currents, logic) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=[2, 1])
    currents.plot(time_us, source, label="isrc0")
    currents.plot(time_us, sink, label="isnk0", linestyle="--")
    currents.set_ylabel("output current (uA)")
    currents.legend(loc="lower right")
    currents.grid(True, alpha=0.3)
    logic.plot(time_us, pd, label="pd")
    logic.plot(time_us, flag, label="bias_ok")
    logic.set_ylabel("V")
    logic.set_xlabel("time from pd falling (us)")
    logic.legend(loc="center right")
    logic.grid(True, alpha=0.3)
    figure.suptitle("Wake-up at tt, 3.3 V, 27 C, code 16 (schematic)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake_tt.png", dpi=90)


def code_sweep(corner, folder):
    # libngspice allows one session a process, so each corner runs in its own
    command = [sys.executable, "-m", "fosgami.codes", "--corner", corner, "--folder", str(folder / corner)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"code sweep at {corner} failed: {result.stderr[-400:]}")
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return [float(values[f"gm_code{code}_us"]) for code in range(32)], result.stdout


def codes_plot(folder):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in ("tt", "ss_cold", "ff_hot"):
        gms, report = code_sweep(corner, folder)
        print(f"{corner}:\n{report}")
        axes.plot(range(len(gms)), gms, marker=".", label=corner)
    axes.axhline(100, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("gm at 27 C, 3.3 V (uS)")
    axes.set_title("Replica gm against trim code (schematic)")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "gm_codes.png", dpi=90)


if __name__ == "__main__":
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    folder = ROOT / "build" / "plots"
    wake_plot(folder / "wake", pdk_root)
    codes_plot(folder)
