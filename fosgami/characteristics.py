import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .crossings import grid, load_rows

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "characteristics.rst"
CONFIGS = ("fosgami", "fosgami_core")
TYPICAL = "tt"

# benches that read the drawn geometry rather than a simulation
LAYOUT_BENCHES = ("margin",)


class CharacteristicsError(Exception):
    pass


@dataclass
class Entry:
    row: str
    corner: str
    where: str
    value: float
    unit: str
    sample: str = ""


@dataclass
class Summary:
    row: str
    about: str
    limit: str
    unit: str
    least: Entry
    typical: list = field(default_factory=list)
    greatest: Entry = None
    count: int = 0
    samples: int = 0
    stretch: bool = False
    source: str = ""


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise CharacteristicsError(f"missing {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise CharacteristicsError(f"{path} does not start with the header row,where,value,unit")
    entries = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) < 4 or not line[0] or not line[1]:
            raise CharacteristicsError(f"{path}:{number}: garbled line {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise CharacteristicsError(f"{path}:{number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteristicsError(f"{path}:{number}: value {line[2]!r} is not finite")
        if len(line) > 4 and line[4] == "configured":
            # a figure of the design as a whole, such as an area, with no corner
            entries.append(Entry(line[0], "-", line[1], value, line[3]))
            continue
        match = re.fullmatch(r"(\S+)((?: \S+=\S+)*)(?: sample (\d+))?", line[1])
        if not match:
            raise CharacteristicsError(f"{path}:{number}: unread conditions {line[1]!r}")
        entries.append(Entry(line[0], match[1], match[2].strip(), value, line[3], match[3] or ""))
    if not entries:
        raise CharacteristicsError(f"{path} holds no figure")
    return entries


def netlist_sources(folder):
    """extracted or schematic for every cell, from the netlists that signoff simulated"""
    folder = Path(folder)
    if not folder.is_dir():
        raise CharacteristicsError(f"missing netlist folder {folder}")
    sources = {}
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            sources[path.name.removesuffix(".schematic.spice")] = "schematic"
        elif "extracted" in path.read_text().split("\n", 1)[0]:
            sources[path.stem] = "extracted core" if path.stem == "fosgami_core" else f"extracted {path.stem}"
    if not sources:
        raise CharacteristicsError(f"no netlist in {folder}")
    return sources


def describe_source(sources):
    return "extracted core" if sources.get("fosgami_core") == "extracted core" else "schematic"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "none"


def row_source(row, source):
    bench, name = row["figure"].split(".", 1)
    return "layout" if bench in LAYOUT_BENCHES or name == "area_um2" else source


def summarise(rows, entries, source, pending=(), figures=None):
    summaries, missing = [], []
    for row in rows:
        mine = [entry for entry in entries if entry.row == row["name"]]
        if not mine and row["figure"] in (figures or {}):
            mine = [Entry(row["name"], "-", "", float(figures[row["figure"]]), row.get("unit", ""))]
            entries.append(mine[0])
        if not mine:
            if not any(key.endswith(f":{row['name']}") or key == row["name"] for key in pending):
                missing.append(row["name"])
            continue
        least = min(mine, key=lambda entry: entry.value)
        greatest = max(mine, key=lambda entry: entry.value)
        typical = [entry for entry in mine if entry.corner == TYPICAL and not entry.sample]
        summaries.append(Summary(row["name"], row.get("about", ""), limit_text(row), row.get("unit", mine[0].unit),
                                 least, typical, greatest, len(mine), sum(1 for entry in mine if entry.sample),
                                 bool(row.get("stretch")), row_source(row, source)))
    if missing:
        raise CharacteristicsError(f"no figure for the rows {', '.join(missing)}")
    return summaries


def number(value):
    return f"{value:.5g}"


def place(entry):
    text = entry.where if entry.corner == "-" else f"{entry.corner} {entry.where}".strip()
    return f"{text} sample {entry.sample}" if entry.sample else text


def typical_text(summary):
    if not summary.typical:
        return "-"
    values = [entry.value for entry in summary.typical]
    if min(values) == max(values):
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def write_record(path, summaries, entries, origin, source_note):
    lines = [
        ".. generated by `make characteristics` (fosgami/characteristics.py); do not edit",
        "",
        f"Every figure below was read from the values that signoff wrote for each row in the run of {origin}. "
        + source_note,
        "",
        f"Typical is the {TYPICAL} corner without mismatch. Minimum and maximum are taken over the three "
        "corners, every condition of the row and, where the row draws mismatch, every sample.",
        "",
    ]
    table = [[summary.row + (" (stretch)" if summary.stretch else ""), summary.limit, number(summary.least.value),
              typical_text(summary), number(summary.greatest.value), summary.unit,
              f"{place(summary.least)}; {place(summary.greatest)}", summary.source]
             for summary in summaries]
    lines += grid(["Row", "Limit", "Min", "Typical", "Max", "Unit", "Min at; max at", "From"], table)
    lines += ["", "Every figure", "~~~~~~~~~~~~", ""]
    detail = []
    for summary in summaries:
        mine = [entry for entry in entries if entry.row == summary.row]
        plain = [entry for entry in mine if not entry.sample]
        detail += [[summary.row, entry.corner, entry.where or "-", number(entry.value), entry.unit] for entry in plain]
        sampled = [entry for entry in mine if entry.sample]
        for where in sorted({(entry.corner, entry.where) for entry in sampled}):
            group = [entry for entry in sampled if (entry.corner, entry.where) == where]
            values = [entry.value for entry in group]
            detail.append([summary.row, where[0], f"{where[1]}, {len(group)} samples".lstrip(", "),
                           f"{number(min(values))} to {number(max(values))}", group[0].unit])
    lines += grid(["Row", "Corner", "Conditions", "Value", "Unit"], detail)
    lines.append("")
    Path(path).write_text("\n".join(lines))


def load_pending(path):
    path = Path(path)
    if not path.exists():
        return []
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of electrical characteristics.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff",
                        help="folder holding signoff's run folders fosgami/ and fosgami_core/")
    parser.add_argument("--origin", required=True, help="the run that made the figures, for instance a commit")
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)

    try:
        pending = load_pending(ROOT / "signoff" / "pending")
        summaries, entries, notes = [], [], []
        for name in CONFIGS:
            folder = arguments.run / name
            sources = netlist_sources(folder / "netlists")
            mine = read_values(folder / "spec" / "values.csv")
            rows = [row for row in load_rows(ROOT / "signoff" / f"{name}.toml") if "figure" in row]
            figures = json.loads((folder / "report.json").read_text())["figures"]
            summaries += summarise(rows, mine, describe_source(sources), pending, figures)
            entries += mine
            notes.append(f"signoff/{name}.toml simulated " + ", ".join(
                f"{cell} ({kind})" for cell, kind in sorted(sources.items())) + ".")
        write_record(arguments.record, summaries, entries, arguments.origin, " ".join(notes))
    except (CharacteristicsError, KeyError, OSError, ValueError) as error:
        print(f"characteristics failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.record} with {len(summaries)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
