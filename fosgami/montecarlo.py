import argparse
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/fosgami.toml"
LIMITS = ROOT / "signoff" / "fosgami.limits.toml"
PROJECT = ROOT / CONFIG
RECORD = ROOT / "doc" / "montecarlo.rst"
FOLDER = ROOT / "build" / "montecarlo"
CORNER = "tt"
SEED_STRIDE = 10000

# record column: bench, the name that the bench prints, the log it prints into
FIGURES = {
    "code": ("trim", "code", "command.log"),
    "gm_untrimmed_us": ("trim", "gm_untrimmed_us", "command.log"),
    "gm_us": ("trim", "gm_us", "command.log"),
    "lp_gm_us": ("trim", "lp_gm_us", "command.log"),
    "wake_us": ("wake", "t_us", "run.log"),
    "error_pct": ("wake", "ok_error_pct", "run.log"),
}
NAMES = {
    "gm_untrimmed_us": ("gm at code 16, before trim", "uS", 2),
    "gm_us": ("gm after trim", "uS", 2),
    "lp_gm_us": ("gm with lp high at the trimmed code", "uS", 2),
    "wake_us": ("wake-up time", "us", 3),
    "error_pct": ("output error at bias_ok", "%", 4),
}

# a row with samples on each bench, so that signoff draws them; the limits stay in the specification's rows
ROWS = {"trim": ("montecarlo_trim", "gm_us", "uS"), "wake": ("montecarlo_wake", "t_us", "us")}

# specification rows that the record is held to
LIMIT_ROWS = {"gm_us": "gm_trimmed_mismatch", "lp_gm_us": "lp_gm_trimmed_mismatch", "wake_us": "wake_time", "error_pct": "function_typical"}

PRINTED = re.compile(r"^\s*(\w+) = (\S+)\s*$")
FAILURE_LINE = re.compile(r"failed|error|too small|aborted|not settled|not running", re.I)


class RecordError(RuntimeError):
    pass


@dataclass
class Sample:
    seed: int
    values: dict = field(default_factory=dict)
    causes: dict = field(default_factory=dict)


def configuration(samples):
    lines = [f'include = "{CONFIG}"', ""]
    for bench, (row, figure, unit) in ROWS.items():
        lines += ["[[spec]]", f'name = "{row}"', f'figure = "{bench}.{figure}"', f'unit = "{unit}"',
                  f'about = "{bench}.{figure} of each mismatch sample, for the record"', f"samples = {samples}", "stretch = true", ""]
    return "\n".join(lines)


def seeds(samples, draw):
    return [draw * SEED_STRIDE + index for index in range(1, samples + 1)]


def limits(paths=(LIMITS, PROJECT)):
    rows = {row["name"]: row for path in paths for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = {}
    for column, name in LIMIT_ROWS.items():
        if name not in rows:
            raise RecordError(f"{' and '.join(str(path) for path in paths)} hold no row {name}")
        found[column] = (rows[name].get("min"), rows[name].get("max"))
    return found


def printed(path):
    """The figures that a testbench printed as 'name = value', the last of each name."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        if match := PRINTED.match(line):
            found[match[1]] = match[2]
    return found


def failure_cause(folder, missing=()):
    """The first line of a run's logs that names a failure, since later ones follow from it, or why there is none."""
    lines = []
    for log in sorted(folder.glob("*.log")):
        lines += [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if FAILURE_LINE.search(line) and not PRINTED.match(line)]
    lines = [line for line in lines if not line.startswith(("OSDI(debug)", "Note:", "Warning:"))]
    if lines:
        # paths of this checkout are given from its root, so the record names no machine
        return lines[0].replace(f"{ROOT}/", "")
    return "; ".join(missing) if missing else "no figure printed and no failure line in the logs"


def run_folder(runs, bench, seed):
    matches = sorted((runs / "spec" / bench).glob(f"*_sample_{seed}"))
    if len(matches) > 1:
        raise RecordError(f"sample {seed} has {len(matches)} run folders of {bench}: {', '.join(path.name for path in matches)}")
    return matches[0] if matches else None


def read_sample(runs, seed):
    sample = Sample(seed)
    for bench in ROWS:
        folder = run_folder(runs, bench, seed)
        if folder is None:
            sample.causes[bench] = "no run folder"
            continue
        columns = [column for column, (owner, _, _) in FIGURES.items() if owner == bench]
        values, garbled, missing = {}, [], []
        for column in columns:
            _, name, log = FIGURES[column]
            text = printed(folder / log).get(name) if (folder / log).exists() else None
            try:
                value = float(text)
            except (TypeError, ValueError):
                value = math.nan
            if math.isfinite(value):
                values[column] = value
            elif text is not None:
                garbled.append(f"{name} printed as '{text}'")
            else:
                missing.append(f"{name} not printed")
        if len(values) == len(columns):
            sample.values.update(values)
        elif garbled:
            sample.causes[bench] = "; ".join(garbled + missing)
        else:
            sample.causes[bench] = failure_cause(folder, missing if values else ())
    return sample


def collect(runs, wanted):
    if not (runs / "spec").is_dir():
        raise RecordError(f"{runs / 'spec'} does not exist, so signoff ran nothing")
    return [read_sample(runs, seed) for seed in wanted]


def netlists(runs):
    """Each block and the kind of netlist that signoff simulated, from the names of the netlists it wrote."""
    found = []
    for path in sorted((runs / "netlists").glob("*.spice")):
        parts = path.name.split(".")
        # signoff names a schematic cell.schematic.spice and an extracted one cell.spice
        found.append((parts[0], parts[1] if len(parts) == 3 else "extracted from the drawn layout"))
    if not found:
        raise RecordError(f"no netlists in {runs / 'netlists'}")
    return ", ".join(f"{cell} ({kind})" for cell, kind in found)


def within(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def summary(samples, bounds):
    """For each judged column: least, greatest, mean, sigma, samples measured, within the limit, and the worst sample."""
    table = {}
    for column, limit in bounds.items():
        measured = [(sample.values[column], sample.seed) for sample in samples if column in sample.values]
        if not measured:
            table[column] = None
            continue
        values = [value for value, _ in measured]
        if limit == (None, None):
            worst = None
        elif None in limit:
            worst = max(measured, key=lambda item: (item[0], -item[1]))
        else:
            centre = 0.5 * (limit[0] + limit[1])
            worst = max(measured, key=lambda item: (abs(item[0] - centre), -item[1]))
        table[column] = {
            "least": min(values),
            "greatest": max(values),
            "mean": statistics.fmean(values),
            "sigma": statistics.pstdev(values),
            "measured": len(values),
            "within": sum(within(value, limit) for value in values),
            "worst": worst,
        }
    return table


def limit_text(bounds, unit):
    low, high = bounds
    if low is None and high is None:
        return "none"
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    return f"at most {high:g} {unit}" if high is not None else f"at least {low:g} {unit}"


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def grid(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def record(samples, bounds, netlists, command, draw, seconds=None, origin=None):
    bounds = {column: bounds.get(column, (None, None)) for column in NAMES}
    table = summary(samples, bounds)
    failed = [sample for sample in samples if sample.causes]
    first, last = samples[0].seed, samples[-1].seed
    lines = [
        "Mismatch record at the typical corner",
        "=====================================",
        "",
        "This file is generated by ``make montecarlo`` (``fosgami/montecarlo.py``). Do not edit it.",
        "",
        f"Each of {len(samples)} mismatch samples (seeds {first} to {last}, draw {draw}) is trimmed by the trim testbench at "
        "27 C and 3.3 V, read once more with lp high at its trimmed code, and woken from power-down by the wake "
        "testbench at code 16, all at tt. "
        f"The blocks were simulated as {netlists}. The run was:",
        "",
        "::",
        "",
        "   " + command,
        "",
    ]
    if seconds is not None:
        lines += [f"It took {seconds:.0f} s.", ""]
    if origin:
        lines += [f"Source: {origin}.", ""]
    lines += [
        "Summary",
        "-------",
        "",
        f"The limits are those of the specification's rows {', '.join(LIMIT_ROWS[column] for column in LIMIT_ROWS)}. "
        "Within counts the measured samples inside the limit. The worst sample is the one farthest from the middle of a "
        "two-sided limit, or the largest figure under a maximum, and sigma is that of the measured samples.",
        "",
    ]
    rows = []
    for column, bounds_of in bounds.items():
        name, unit, digits = NAMES[column]
        entry = table[column]
        if entry is None:
            rows.append([name, limit_text(bounds_of, unit), "", "", "", "", "0", "", ""])
            continue
        worst = entry["worst"]
        rows.append([name, limit_text(bounds_of, unit)] + [cell(entry[key], digits) for key in ("least", "greatest", "mean", "sigma")]
                    + [str(entry["measured"]), "" if worst is None else str(entry["within"]),
                       "" if worst is None else f"{worst[0]:.{digits}f} ({worst[1]})"])
    lines += grid(["Figure", "Limit", "Least", "Greatest", "Mean", "Sigma", "Measured", "Within", "Worst (seed)"], rows)
    lines += ["", f"{len(failed)} of {len(samples)} samples failed to simulate in at least one testbench.", ""]
    if failed:
        lines += ["Failures", "--------", ""]
        lines += grid(["Seed", "Testbench", "Cause"], [[str(sample.seed), bench, f"``{cause}``"] for sample in failed
                                                          for bench, cause in sample.causes.items()])
        lines += [""]
    lines += ["Samples", "-------", ""]
    rows = []
    for sample in samples:
        values = sample.values
        code = values.get("code")
        rows.append([str(sample.seed), "" if code is None else f"{code:.0f}", cell(values.get("gm_untrimmed_us"), 2),
                     cell(values.get("gm_us"), 2), cell(values.get("lp_gm_us"), 2), cell(values.get("wake_us"), 3), cell(values.get("error_pct"), 4),
                     "failed" if sample.causes else ""])
    lines += grid(["Seed", "Code", "gm at code 16 (uS)", "gm trimmed (uS)", "gm lp (uS)", "Wake-up (us)", "Error (%)", "Note"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim and wake many mismatch samples at tt and write the record.")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--draw", type=int, default=1, help="signoff's --seed; sample n of draw d has seed d*10000 + n")
    parser.add_argument("--record", type=Path, default=RECORD)
    parser.add_argument("--from-runs", action="store_true", help="write the record again from the last run's folders")
    parser.add_argument("--origin", help="with --from-runs, the commit that the runs were made on, where the folder does not say")
    arguments = parser.parse_args(argv)
    if arguments.samples < 1 or arguments.draw < 1:
        parser.error("--samples and --draw must be at least 1")

    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "montecarlo.toml"
    config.write_text(configuration(arguments.samples))
    runs = FOLDER / "runs"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "trim", "wake", "--corner", CORNER,
               "--samples", str(arguments.samples), "--seed", str(arguments.draw), "--at", "temp=27", "--at", "vdd=3.3",
               "-j", str(arguments.jobs), "--out", str(runs.relative_to(ROOT))]
    try:
        if arguments.from_runs:
            if not (FOLDER / "run.txt").is_file():
                raise RecordError(f"no earlier run in {FOLDER}")
            seconds, command = (FOLDER / "run.txt").read_text().split("\n", 1)
            seconds, command = float(seconds), command.split()
            source = FOLDER / "source.txt"
            origin = arguments.origin or (source.read_text().strip() if source.is_file() else None)
            if not origin:
                raise RecordError(f"no source.txt in {FOLDER}, so --origin must name the commit of the runs")
        else:
            origin = "commit " + subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                                text=True).stdout.strip()
            (FOLDER / "source.txt").write_text(origin + "\n")
            print(" ".join(command), flush=True)
            started = time.monotonic()
            status = subprocess.run(command, cwd=ROOT).returncode
            seconds = time.monotonic() - started
            print(f"signoff sim exited with {status} after {seconds:.0f} s", flush=True)
            (FOLDER / "run.txt").write_text(f"{seconds:.0f}\n{' '.join(command)}\n")
        samples = collect(runs, seeds(arguments.samples, arguments.draw))
        text = record(samples, limits(), netlists(runs), " ".join(command), arguments.draw, seconds, origin)
    except RecordError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    arguments.record.write_text(text)
    failed = sum(bool(sample.causes) for sample in samples)
    print(f"wrote {arguments.record}: {len(samples)} samples, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
