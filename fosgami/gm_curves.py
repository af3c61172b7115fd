import argparse
import csv
import json
import math
import os
import sys
import time
from pathlib import Path

from .instrument import TRIM_TEMP, TRIM_VDD
from .ngspice import start_file
from .runs import CORNERS, TOP, Run, header_text, open_instrument
from .trim import CODES, Station, read, read_low_power, trim

NETLISTS = ("fosgami_mode.schematic.spice", "fosgami_core.spice", "fosgami_out.schematic.spice", "fosgami_ready.schematic.spice")
TEMPS = (-40.0, -10.0, 27.0, 65.0, 105.0)
MODEL_COLUMNS = ["corner", "temp_c", "code", "gm_model_us", "gm_transistor_us", "gm_lp_model_us", "gm_lp_transistor_us"]


class ModelError(ValueError):
    pass


def netlist_files(folder):
    """The extracted core and the two schematic blocks that a signoff run leaves in its netlists folder."""
    folder = Path(folder)
    missing = [name for name in NETLISTS if not (folder / name).is_file()]
    if missing:
        raise FileNotFoundError(f"{folder} holds no {', '.join(missing)}; "
                                "run 'signoff sim signoff/fosgami.toml wake --corner tt --out DIR' and give DIR/netlists")
    return [(folder / name).resolve() for name in NETLISTS]


def prepare(folder, corner, temp, vdd, netlists, pdk_root):
    """Run folder with the corner's header (KLU, as the sign-off configuration sets) and the blocks' netlists."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner, temp, vdd, "", pdk_root) + ".option klu\n")
    cells = folder / "cells.spice"
    cells.write_text("".join(f'.include "{path}"\n' for path in netlist_files(netlists)))
    start_file(folder, pdk_root)
    return header, cells


def curves(run, temps):
    """gm at every code at 27 C and 3.3 V, the trimmed code, then gm at that code at each temperature in both ranges."""
    # one station for the whole session, so the lp level and the rail's state carry from reading to reading
    station = Station(open_instrument(run))
    try:
        station.set_conditions(TRIM_TEMP, TRIM_VDD)
        codes = [read(station, code, "sweep").gm for code in range(CODES)]
        result = trim(station)

        # same session, so every reading is of the same die
        by_temp = {TRIM_TEMP: result.gm}
        low_power = {TRIM_TEMP: result.low_power.gm}
        for temp in temps:
            if temp != TRIM_TEMP:
                station.set_conditions(temp, TRIM_VDD)
                by_temp[temp] = read(station, result.code, "temperature").gm
                low_power[temp] = read_low_power(station, result.code, "temperature, low power").gm
        station.finish()
    finally:
        station.instrument.close()
    return {
        "codes_us": [gm * 1e6 for gm in codes],
        "code": result.code,
        "search_code": result.search_code,
        "temperature": [[temp, by_temp[temp] * 1e6] for temp in sorted(by_temp)],
        "lp_temperature": [[temp, low_power[temp] * 1e6] for temp in sorted(low_power)],
    }


def read_model(path, low_power=False):
    """The behavioural model's gm against temperature: {corner: (code, [(temp, gm_us), ...])}, temperatures rising.

    With low_power the points are the model's gm with lp high at the same code.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist; the behavioural model's temperature table is needed for the gm "
                         "against temperature plot (one comment line, then the header " + ",".join(MODEL_COLUMNS) + ")")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ModelError(f"{path}: the first line must be a comment")
    rows = list(csv.reader(lines[1:]))
    if not rows or [name.strip() for name in rows[0]] != MODEL_COLUMNS:
        raise ModelError(f"{path}: the header must read {','.join(MODEL_COLUMNS)}, got {','.join(rows[0]) if rows else 'nothing'}")

    table = {}
    for number, row in enumerate(rows[1:], start=3):
        if not row:
            continue
        if len(row) != len(MODEL_COLUMNS):
            raise ModelError(f"{path}, line {number}: {len(row)} fields, {len(MODEL_COLUMNS)} expected")
        corner = row[0].strip()
        if corner not in CORNERS:
            raise ModelError(f"{path}, line {number}: unknown corner {corner!r}")
        try:
            temp, code, gm = float(row[1]), int(row[2]), float(row[5] if low_power else row[3])
        except ValueError:
            raise ModelError(f"{path}, line {number}: {row[1:6]} do not hold a temperature, a code and a gm") from None
        if not (math.isfinite(temp) and math.isfinite(gm) and gm > 0 and 0 <= code < CODES):
            raise ModelError(f"{path}, line {number}: temperature {temp}, code {code} or gm {gm} is out of range")
        known, points = table.setdefault(corner, (code, []))
        if code != known:
            raise ModelError(f"{path}, line {number}: code {code} at {corner}, code {known} on an earlier line")
        points.append((temp, gm))

    for corner in CORNERS:
        if corner not in table:
            raise ModelError(f"{path}: no rows for {corner}")
        temps = [temp for temp, _ in table[corner][1]]
        if len(temps) < 2 or any(later <= earlier for earlier, later in zip(temps, temps[1:])):
            raise ModelError(f"{path}: the temperatures at {corner} must rise from row to row, got {temps}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read gm of the fosgami macro at every trim code and, trimmed, at several temperatures.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--netlists", required=True, type=Path, help="folder with the netlists of a signoff run")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--temps", type=float, nargs="+", default=list(TEMPS))
    arguments = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KeyError("PDK_ROOT is not set")
        started = time.monotonic()
        header, cells = prepare(arguments.folder, arguments.corner, TRIM_TEMP, TRIM_VDD, arguments.netlists, pdk_root)
        run = Run(arguments.folder.resolve(), header, cells, TOP, arguments.corner, TRIM_TEMP, TRIM_VDD, "")
        values = curves(run, arguments.temps)
    except Exception as error:
        print(f"gm curves at {arguments.corner} failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    values["corner"] = arguments.corner
    values["seconds"] = time.monotonic() - started
    print(json.dumps(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
