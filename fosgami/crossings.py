import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/fosgami.toml")
FOLDER = Path("build/crossings")
RECORD = Path("doc/crossings.rst")
BENCHES = ["wake", "range_change", "startup", "loop", "headroom", "glitch", "ripple", "trim"]

# each crossing puts one corner's process against another's temperature,
# supply or passives, which the three sign-off corners never combine
CROSSINGS = [
    {"name": "ss_hot", "process": "ss", "vdd": 2.7, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "about": "slow devices, high resistors and capacitors, 2.7 V, 105 C"},
    {"name": "ff_cold", "process": "ff", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "about": "fast devices, low resistors and capacitors, 3.6 V, -40 C"},
    {"name": "ff_low_hot", "process": "ff", "vdd": 2.7, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "about": "fast devices, low resistors and capacitors, 2.7 V, 105 C"},
    {"name": "ss_passives_low", "process": "ss", "vdd": 2.7, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "about": "slow devices against low resistors and capacitors, 2.7 V, -40 C"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 3.6, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "about": "fast devices against high resistors and capacitors, 3.6 V, 105 C"},
]

# conditions a bench needs besides the corner's own
EXTRA_AT = {"startup": "tramp=1u,1m"}


class CrossingError(Exception):
    pass


@dataclass
class Result:
    bench: str
    corner: str
    at: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


@dataclass
class Judgement:
    row: str
    figure: str
    corner: str
    where: str
    value: float
    limit: str
    status: str
    stretch: bool


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def parse_output(text, bench, corner, errors=None):
    """figures of every run in a bench's output; a run that printed an error goes to errors"""
    results = []
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        at = dict(item.split("=", 1) for item in match.group(1).split())
        figures = {}
        for item in match.group(2).split(", "):
            if "=" not in item:
                if errors is None:
                    raise CrossingError(f"unreadable figure '{item}' in: {line}")
                errors.append(line[:300])
                break
            name, value = item.split("=", 1)
            figures[name.strip()] = value.strip()
        else:
            results.append(Result(bench, corner, at, figures))
    if not results:
        raise CrossingError(f"no figures for {bench} at {corner}")
    return results


def load_rows(config):
    rows = []
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.exists():
            raise CrossingError(f"missing configuration {path}")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        pending += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        rows += data.get("spec", [])
    return rows


def as_list(value):
    return value if isinstance(value, list) else [value]


def applies(row, crossing, result):
    if "samples" in row:
        return False
    at = row.get("at", {})
    for key in ("temp", "vdd"):
        if key in at and not any(abs(float(value) - crossing[key]) < 1e-9 for value in as_list(at[key])):
            return False
    # a range's rows judge only the runs in that range
    if float(at.get("lp", 0)) != float(result.at.get("lp", 0)):
        return False
    return all(key in ("temp", "vdd", "lp") or (key in result.at and any(same(value, result.at[key]) for value in as_list(at[key])))
               for key in at)


def same(value, printed):
    """A row's setting against the run's printed one, as numbers where both read as numbers (31 and 31.0)."""
    try:
        return abs(float(value) - float(printed)) < 1e-9
    except (TypeError, ValueError):
        return str(value) == str(printed)


def judge(rows, crossing, results):
    judgements = []
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        for result in results:
            if result.bench != bench or not applies(row, crossing, result):
                continue
            where = " ".join(f"{key}={value}" for key, value in result.at.items())
            limit = " to ".join(filter(None, [
                f"at least {row['min']:g}" if "min" in row else "",
                f"at most {row['max']:g}" if "max" in row else ""]))
            value = number(result.figures.get(name, ""))
            if value is None:
                status = "not measured"
                value = float("nan")
            elif ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
                status = "missed"
            else:
                status = "met"
            judgements.append(Judgement(row["name"], row["figure"], crossing["name"], where, value, limit,
                                        status, bool(row.get("stretch"))))
    return judgements


def worst(judgements, row):
    """the judgement of a row that lies nearest its limit, or past it furthest"""
    chosen = [judgement for judgement in judgements if judgement.row == row["name"]]
    if not chosen:
        raise CrossingError(f"row {row['name']} has no judgement")

    def slack(judgement):
        if judgement.status == "not measured":
            return float("-inf")
        slacks = []
        if "min" in row:
            slacks.append(judgement.value - row["min"])
        if "max" in row:
            slacks.append(row["max"] - judgement.value)
        return min(slacks)

    return min(chosen, key=slack)


def configuration(config, crossings):
    text = Path(config).read_text()
    for crossing in crossings:
        text += f"\n[[corner]]\nname = \"{crossing['name']}\"\nprocess = \"{crossing['process']}\"\n"
        text += f"vdd = {crossing['vdd']}\ntemp = {crossing['temp']}\n"
        text += "".join(f"{key} = \"{crossing[key]}\"\n" for key in ("res", "cap", "hbt"))
    return text


def run_bench(bench, crossing, config, folder):
    name = f"{crossing['name']}.{bench}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing["name"], "-j", "1", "--samples", "0",
               "--out", str(folder / name), "--at", f"temp={crossing['temp']}", "--at", f"vdd={crossing['vdd']}"]
    if bench in EXTRA_AT:
        command += ["--at", EXTRA_AT[bench]]
    process = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(process.stdout + process.stderr)
    return (bench, crossing["name"]), process.stdout


def read_log(path):
    if not path.exists():
        raise CrossingError(f"missing log {path}")
    return path.read_text()


def netlist_note(text, cells, drawn=None):
    """which blocks ran extracted, from signoff's list of those that stayed schematic

    Only the drawn cells can have run extracted, because a testbench may leave a block out.
    """
    drawn = cells if drawn is None else drawn
    for line in text.splitlines():
        if line.startswith("Not a sign-off. Schematic of "):
            schematic = line.removeprefix("Not a sign-off. Schematic of ").split(";")[0].split(", ")
            extracted = [cell for cell in cells if cell in drawn and cell not in schematic]
            parts = [f"{', '.join(extracted)} extracted from the drawn layout"] if extracted else []
            parts += [f"{', '.join(cell for cell in cells if cell in schematic)} schematic"]
            return "; ".join(parts)
    raise CrossingError("signoff did not say which netlists it simulated")


def source():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    changed = [line for line in changed if line.strip() and not line.endswith(str(RECORD))]
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def write_record(path, crossings, rows, tables, failures, notes, origin="not stated"):
    lines = [
        ".. generated by `make crossings` (fosgami/crossings.py); do not edit",
        "",
        "Crossings",
        "=========",
        "",
        "Each crossing combines one corner's process with another's temperature, supply or passives.",
        f"The {', '.join(BENCHES[:-1])} and {BENCHES[-1]} testbenches run once at each crossing, at its own",
        "temperature and supply, and every row that reads their figures is judged against its limit. A row",
        "that sets a trim code, a frequency or lp also runs at that setting and judges only the runs at it,",
        "and the rows of each range judge only the runs in that range. Rows held at 27 C only and rows over",
        "mismatch samples are not judged here. The loop testbench leaves the mode block out.",
        "",
        "Netlists: " + "; ".join(sorted(set(notes))) + ".",
        "",
        f"Source: {origin}.",
        "",
        "+------------------+-------------------------------------------------------------------+",
        "| Crossing         | Conditions                                                        |",
        "+==================+===================================================================+",
    ]
    for crossing in crossings:
        lines.append(f"| {crossing['name']:<16} | {crossing['about']:<65} |")
        lines.append("+------------------+-------------------------------------------------------------------+")
    lines.append("")

    header = ["Row", "Figure", "Where", "Value", "Limit", "Status"]
    for crossing in crossings:
        cells = [[judgement.row + (" (stretch)" if judgement.stretch else ""), judgement.figure,
                  judgement.where or "-", f"{judgement.value:.4g}", judgement.limit, judgement.status]
                 for judgement in tables[crossing["name"]]]
        lines += [crossing["name"], "-" * len(crossing["name"]), ""]
        lines += grid(header, cells) if cells else ["No figure was read."]
        lines.append("")

    judged = [judgement for table in tables.values() for judgement in table]
    summary = []
    for row in rows:
        if any(judgement.row == row["name"] for judgement in judged):
            chosen = worst(judged, row)
            summary.append([row["name"] + (" (stretch)" if chosen.stretch else ""), chosen.limit,
                            f"{chosen.value:.4g}", f"{chosen.corner} {chosen.where}".strip(), chosen.status])
    binding = [judgement for judgement in judged if not judgement.stretch]
    missed = [judgement for judgement in binding if judgement.status != "met"]
    stretch = [judgement for table in tables.values() for judgement in table
               if judgement.stretch and judgement.status != "met"]
    lines += ["Summary", "-------", ""]
    lines += grid(["Row", "Limit", "Worst", "Where", "Status"], summary) + [""]
    lines.append(f"{len(binding) - len(missed)} of {len(binding)} binding figures are met.")
    for judgement in missed:
        lines.append(f"Row {judgement.row} is {judgement.status} at {judgement.corner} "
                     f"{judgement.where}: {judgement.value:.4g} against {judgement.limit}.".replace("  ", " "))
    for judgement in stretch:
        lines.append(f"Stretch row {judgement.row} is {judgement.status} at {judgement.corner} {judgement.where}: "
                     f"{judgement.value:.4g} against {judgement.limit}.")
    for failure in failures:
        lines.append(f"Not run: {failure}.")
    lines.append("")
    Path(path).write_text("\n".join(lines))
    return missed


def grid(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    return [rule, line(header), rule.replace("-", "=")] + [part for row in rows for part in (line(row), rule)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the crossings and write their record.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--from-logs", action="store_true", help="judge the logs of the last run again")
    arguments = parser.parse_args(argv)

    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "crossings.toml"
    config.write_text(configuration(CONFIG, CROSSINGS))
    rows = load_rows(CONFIG)
    settings = tomllib.loads(CONFIG.read_text())
    cells = settings["library"]["cells"]
    drawn = [cell["name"] for cell in settings.get("cell", []) if "layout" in cell]

    pairs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    if arguments.from_logs:
        origin = read_log(FOLDER / "source.txt").strip()
        outputs = {(bench, crossing["name"]): read_log(FOLDER / f"{crossing['name']}.{bench}.log")
                   for bench, crossing in pairs}
    else:
        origin = source()
        (FOLDER / "source.txt").write_text(origin + "\n")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            outputs = dict(pool.map(lambda pair: run_bench(*pair, config, FOLDER), pairs))

    tables = {crossing["name"]: [] for crossing in CROSSINGS}
    failures, notes = [], []
    for bench in BENCHES:
        for crossing in CROSSINGS:
            text = outputs[bench, crossing["name"]]
            try:
                errors = []
                results = parse_output(text, bench, crossing["name"], errors)
                notes.append(netlist_note(text, cells, drawn))
                failures += [f"{error} (see {FOLDER / (crossing['name'] + '.' + bench + '.log')})" for error in errors]
            except CrossingError as error:
                failures.append(f"{error} (see {FOLDER / (crossing['name'] + '.' + bench + '.log')})")
                continue
            tables[crossing["name"]] += judge(rows, crossing, results)

    missed = write_record(arguments.record, CROSSINGS, rows, tables, failures, notes, origin)
    print(f"crossings: {len(missed)} binding figures missed or not measured, {len(failures)} runs without figures; "
          f"record in {arguments.record}")
    return 1 if missed or failures else 0


if __name__ == "__main__":
    sys.exit(main())
