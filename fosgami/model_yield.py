import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import model_fit
from .model_bench import UNIT, block_runs, figures, ladder_deck, read_ladder, read_low_power_ladder, run_ngspice, unit_deck
from .model_fit import CODES, NOMINAL_TEMP, REPLICA_DRAIN, SOURCE_VOLTS, FitError
from .model_temperature import commit
from .ngspice import start_file
from .runs import ROOT, header_text

FOLDER = ROOT / "build" / "model_yield"
RECORD = ROOT / "doc" / "model_yield.rst"
CORNER = "tt"
VDD = 3.3
SEEDS = range(1, 31)
# the ladder deck draws from a seed of its own, because two decks at one seed repeat one random sequence
LADDER_SEEDS = 1000
DICE = 1000
RNG_SEED = 20261225

# instance names in the mismatch deck, m1 first
UNITS = ("m1", "m2a", "m2b", "m2c", "m2d")

# the kit's mismatch moves the threshold and the current factor of a unit; the rest stays at the nominal fit
UNIT_SPREAD = ("threshold", "specific")
LADDER_SPREAD = ("base", "delta", "power", "switch")

TARGET = 100e-6
NOMINAL_CODE = 16
TRIMMED_LIMITS = (98.0, 102.0)
TEMPERATURE_LIMIT = 8.0
CHECK_TEMPS = (-40.0, 105.0)


class YieldError(RuntimeError):
    pass


# mismatch block runs


def units_deck(header):
    """Five units of their own beside the cascode bias branch, so one seed draws each unit once."""
    branch = unit_deck(header).split("* unit alone")[0].rstrip().splitlines()
    lines = branch + ["", "* units, each its own instance", "Vg g 0 0.6", "Vs s 0 0"]
    for name in UNITS:
        lines += [f"Vd_{name} d_{name} 0 1", f"Xunit_{name} d_{name} g s 0 {UNIT}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"option temp={NOMINAL_TEMP:g}", "op",
              "let drain = v(n1)", "set drain = $&drain", 'echo "drain = $drain"']
    for source in SOURCE_VOLTS:
        lines.append(f"alter vs dc = {source:g}")
        for drain, value in (("core", "$drain"), ("replica", f"{REPLICA_DRAIN:g}")):
            lines += [f"alter vd_{name} dc = {value}" for name in UNITS]
            lines.append("dc vg 0.3 1.3 0.002")
            lines += [f"wrdata {name}_s{source:g}_{drain}.txt -i(vd_{name})" for name in UNITS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_run(seed, pdk_root):
    """The unit deck at the seed and the ladder deck at the seed plus LADDER_SEEDS, in a folder of their own."""
    folder = FOLDER / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    start_file(folder, pdk_root)
    texts = {}
    for name, own_seed in (("units", seed), ("ladder", seed + LADDER_SEEDS)):
        header = folder / f"{name}_header.spice"
        header.write_text(header_text(CORNER, NOMINAL_TEMP, VDD, str(own_seed), pdk_root))
        deck = units_deck(header) if name == "units" else ladder_deck(header, VDD)
        texts[name] = run_ngspice(folder, deck, name)
    return folder, texts


def nominal_run(pdk_root):
    """The model bench's block runs at tt without mismatch, for the temperature terms."""
    folder = FOLDER / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(CORNER, NOMINAL_TEMP, VDD, "", pdk_root))
    model, _ = block_runs(folder, header, VDD)
    return model


def fit_seed(folder, ladder_text, start):
    """Each unit's law at 27 C and the ladder's code law from one seed's runs."""
    text = Path(folder, "units.log").read_text()
    drain = figures(text, ["drain"])["drain"]
    units = {}
    for name in UNITS:
        sweeps = {}
        for source in SOURCE_VOLTS:
            for kind, value in (("core", drain), ("replica", REPLICA_DRAIN)):
                sweeps[(source, value)] = model_fit.read_sweep(Path(folder, f"{name}_s{source:g}_{kind}.txt"))
        units[name], _ = model_fit.fit_unit(sweeps, NOMINAL_TEMP, start, UNIT_SPREAD)
    resistances, switches = read_ladder(ladder_text)
    bypasses, _ = read_low_power_ladder(ladder_text)
    ladder, _ = model_fit.fit_ladder(resistances, switches, bypasses)
    return units, drain, ladder


# spread


def unit_offset(unit, nominal):
    """Threshold shift in V and relative shift of the specific current against the nominal unit."""
    return np.array([unit.threshold - nominal.threshold, unit.specific / nominal.specific - 1])


def ladder_offset(ladder, nominal):
    return np.array([getattr(ladder, name) / getattr(nominal, name) - 1 for name in LADDER_SPREAD])


def spread(offsets):
    """Mean, standard deviation, correlation and covariance of offsets, one sample a row."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[0] < 3:
        raise YieldError(f"a spread needs at least three samples of one or more parameters, got shape {offsets.shape}")
    if not np.all(np.isfinite(offsets)):
        raise YieldError("an offset is not finite")
    mean = offsets.mean(axis=0)
    covariance = np.atleast_2d(np.cov(offsets, rowvar=False))
    sigma = np.sqrt(np.diag(covariance))
    if np.any(sigma <= 0):
        raise YieldError("a parameter does not move between samples, so its spread can't be drawn")
    return {"mean": mean, "sigma": sigma, "correlation": covariance / np.outer(sigma, sigma), "covariance": covariance,
            "samples": offsets.shape[0]}


# virtual dice


@dataclass(frozen=True)
class Die:
    """Offsets of one die: M1, the four M2 units and the replica, each a unit_offset, and a ladder_offset."""
    units: tuple
    ladder: tuple


def draw_dice(unit_spread, ladder_spread, count=DICE, seed=RNG_SEED):
    rng = np.random.default_rng(seed)
    units = rng.multivariate_normal(unit_spread["mean"], unit_spread["covariance"], size=(count, len(UNITS) + 1))
    ladders = rng.multivariate_normal(ladder_spread["mean"], ladder_spread["covariance"], size=count)
    return [Die(tuple(tuple(float(value) for value in unit) for unit in die_units), tuple(float(value) for value in ladder))
            for die_units, ladder in zip(units, ladders)]


def shifted_unit(nominal, offset):
    threshold, specific = offset
    return replace(nominal, threshold=nominal.threshold + threshold, specific=nominal.specific * (1 + specific))


def shifted_ladder(nominal, offset):
    """The die's code law at 27 C; the temperature terms stay at the nominal fit's."""
    return replace(nominal, **{name: getattr(nominal, name) * (1 + value) for name, value in zip(LADDER_SPREAD, offset)})


def die_gm(model, die, code, temp, nominal=None):
    """gm of the die's replica at vbn with td at 1.0 V, as the tester reads it; nominal is model.unit_at(temp)."""
    if len(die.units) != len(UNITS) + 1:
        raise YieldError(f"a die needs M1, four M2 units and the replica, got {len(die.units)} units")
    nominal = model.unit_at(temp) if nominal is None else nominal
    m1, *m2_units, replica = (shifted_unit(nominal, offset) for offset in die.units)
    drain = model.drain_at(temp)
    rs = shifted_ladder(model.ladder, die.ladder).resistance(code, temp)
    current = model_fit.die_current(m1, m2_units, drain, rs, temp)
    vbn = model_fit.unit_gate(m1, temp, current, 0.0, drain)
    return model_fit.unit_gm(replica, temp, vbn)


def trim_code(gms, target=TARGET):
    """Code whose gm lies nearest the target; the lower code wins a tie."""
    gms = [float(gm) for gm in gms]
    if len(gms) != CODES or not all(math.isfinite(gm) and gm > 0 for gm in gms):
        raise YieldError(f"a trim needs {CODES} positive gm readings, got {gms}")
    return min(range(CODES), key=lambda code: (abs(gms[code] - target), code))


def measure_die(model, die):
    """gm at code 16, the trimmed code and gm at 27 C, and the gm error from 100 uS at -40 and 105 C with that code."""
    nominal = model.unit_at(NOMINAL_TEMP)
    gms = [die_gm(model, die, code, NOMINAL_TEMP, nominal) for code in range(CODES)]
    code = trim_code(gms)
    values = {"gm_untrimmed_us": gms[NOMINAL_CODE] * 1e6, "code": code, "gm_us": gms[code] * 1e6}
    for temp in CHECK_TEMPS:
        values[f"gm_dev_{temp:g}_pct"] = 100 * (die_gm(model, die, code, temp) / TARGET - 1)
    return values


def measure_dice(model, dice, jobs):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(measure_die, [model] * len(dice), dice, chunksize=25))


# block runs and fits of every seed


def fitted_seeds(pdk_root, jobs):
    """The nominal model and each seed's units, drain voltage and ladder; the nominal run takes one job while it lasts."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        nominal_run_future = pool.submit(nominal_run, pdk_root)
        runs = list(pool.map(lambda seed: seed_run(seed, pdk_root), SEEDS))
        nominal = nominal_run_future.result()
    start = nominal.units[NOMINAL_TEMP]
    return nominal, {seed: fit_seed(folder, texts["ladder"], start) for seed, (folder, texts) in zip(SEEDS, runs)}


# record


FIGURES = {
    "gm_untrimmed_us": ("gm at code 16, before trim", "uS", None),
    "gm_us": ("gm after trim, 27 C", "uS", TRIMMED_LIMITS),
    "gm_dev_-40_pct": ("gm error from 100 uS at -40 C", "%", (-TEMPERATURE_LIMIT, TEMPERATURE_LIMIT)),
    "gm_dev_105_pct": ("gm error from 100 uS at 105 C", "%", (-TEMPERATURE_LIMIT, TEMPERATURE_LIMIT)),
}

# rows of the transistors' mismatch record that the model is set beside
MONTECARLO = ROOT / "doc" / "montecarlo.rst"
MONTECARLO_ROWS = {"gm_untrimmed_us": "gm at code 16, before trim", "gm_us": "gm after trim"}


def figure_summary(values, limits=None):
    """Least, greatest, mean, sigma and, under limits, the count within them and the die farthest from their middle."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise YieldError(f"a summary needs finite values, got {values[:5]}")
    array = np.array(values)
    summary = {"least": float(array.min()), "greatest": float(array.max()), "mean": float(array.mean()),
               "sigma": float(array.std()), "count": len(values), "within": None, "worst": None}
    if limits is not None:
        low, high = limits
        middle = 0.5 * (low + high)
        summary["within"] = int(np.sum((array >= low) & (array <= high)))
        index = max(range(len(values)), key=lambda item: (abs(values[item] - middle), -item))
        summary["worst"] = (values[index], index + 1)
    return summary


def code_histogram(codes):
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code >= CODES for code in codes):
        raise YieldError(f"codes must lie in 0 to {CODES - 1}")
    return {code: codes.count(code) for code in range(min(codes), max(codes) + 1)}


def transistor_figures(path=MONTECARLO):
    """Least, greatest, mean and sigma of the transistors' gm before and after trim, from the mismatch record's summary."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"the mismatch record {path} does not exist")
    text = path.read_text()
    found = {}
    for column, name in MONTECARLO_ROWS.items():
        match = re.search(rf"^{re.escape(name)}\s+(?:none|[\d.]+ to [\d.]+ uS)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)", text, re.M)
        if not match:
            raise YieldError(f"the mismatch record {path} has no summary row '{name}'")
        try:
            least, greatest, mean, sigma = (float(value) for value in match.groups()[:4])
        except ValueError as error:
            raise YieldError(f"the row '{name}' of {path} is garbled: {error}") from error
        if not least <= mean <= greatest or sigma < 0:
            raise YieldError(f"the row '{name}' of {path} is garbled: least {least}, mean {mean}, greatest {greatest}")
        found[column] = {"least": least, "greatest": greatest, "mean": mean, "sigma": sigma, "count": int(match[5])}
    match = re.search(r"Each of (\d+) mismatch samples", text)
    found["samples"] = int(match[1]) if match else None
    return found


def grid(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda items: " ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def limit_text(limits, unit):
    if limits is None:
        return "none"
    low, high = limits
    return f"±{high:g} {unit}" if low == -high else f"{low:g} to {high:g} {unit}"


def record(source, nominal, unit_spread, ladder_spread, pairs, drains, results, transistors, seconds):
    first, last = SEEDS[0], SEEDS[-1]
    count = len(results)
    lines = [
        f".. generated by make model-yield (fosgami/model_yield.py) on commit {source}, mismatch seeds {first} to {last} "
        f"(ladder decks {first + LADDER_SEEDS} to {last + LADDER_SEEDS}), dice drawn by numpy default_rng({RNG_SEED}); do not edit",
        "",
        "Trim yield from the model",
        "=========================",
        "",
        f"Each of {count} virtual dice has an M1 unit, four M2 units, a replica unit and a trim ladder of its own, drawn "
        "from the spread that the kit's mismatch models give the model's fitted parameters at tt. The die's core current "
        "is solved with every unit's own law, the four M2 currents summed at one gate and one source on the die's Rs. "
        "The die is trimmed as the tester trims it, to the code whose replica gm at vbn, with td at 1.0 V, lies nearest "
        "100 uS at 27 C and 3.3 V. gm is then read with that code at -40 and 105 C, where every unit and the ladder "
        "follow the nominal fit's temperature terms with the die's offsets held.",
        "",
        f"The run took {seconds:.0f} s.",
        "",
        "Fitted spread",
        "-------------",
        "",
        f"The unit deck places five units, each its own instance, beside the cascode bias branch, in the kit's "
        f"mos_tt_mismatch and res_typ_mismatch sections at 27 C. It was run at the seeds {first} to {last}, and the "
        f"ladder deck of the model testbench at the seeds {first + LADDER_SEEDS} to {last + LADDER_SEEDS}, because two "
        "decks at one seed would repeat one random sequence. Each unit was fitted with only its threshold and specific "
        "current free, the other parameters held at the nominal fit. At seed 1, a fit with every parameter free traded "
        "the body factor against the surface potential from unit to unit, while its current and gm at 0.78 V stayed "
        "within 0.03 % of the two-parameter fit. The ladder was fitted with the model testbench's code law. Offsets are taken against the "
        f"nominal fit at tt without mismatch, and sigma is that of the {unit_spread['samples']} units or "
        f"{ladder_spread['samples']} ladders.",
        "",
    ]
    rows = []
    for index, (name, scale, unit) in enumerate((("threshold", 1e3, "mV"), ("specific current", 100, "%"))):
        rows.append([name, unit, f"{unit_spread['mean'][index] * scale:+.3f}", f"{unit_spread['sigma'][index] * scale:.3f}"])
    for index, (name, label) in enumerate(zip(LADDER_SPREAD, ("base resistance R0", "step Delta", "power p", "switch Rsw"))):
        rows.append([f"ladder {label}", "%", f"{ladder_spread['mean'][index] * 100:+.3f}", f"{ladder_spread['sigma'][index] * 100:.3f}"])
    lines += grid(["Parameter", "Unit", "Mean offset", "Sigma"], rows)
    ladder_correlation = ladder_spread["correlation"]
    rs = [shifted_ladder(nominal.ladder, ladder_spread["mean"]).resistance(code, NOMINAL_TEMP) for code in (0, NOMINAL_CODE, CODES - 1)]
    lines += [
        "",
        f"The threshold and specific current of a unit correlate by {unit_spread['correlation'][0, 1]:+.2f}. Between two "
        f"units of one seed, the threshold offsets correlate by {pairs['least']:+.2f} to {pairs['greatest']:+.2f} over "
        f"the ten pairs, and {pairs['inside']} of them lie within ±{pairs['band']:.2f}, the 95 % band of {len(SEEDS)} "
        "uncorrelated seeds. The kit draws every instance independently, so the units of a die are drawn independently too. The ladder's step "
        f"and power correlate by {ladder_correlation[1, 2]:+.2f} and its base and power by {ladder_correlation[0, 2]:+.2f}, "
        "and the ladder is drawn with its full covariance. The mean base offset follows from the kit's rppd mismatch "
        "section, whose sheet-resistance factor nsmm_rsh is drawn as gauss(1, 1), about a mean of one standard deviation "
        "rather than zero, so the mean Rs of "
        f"a die is {rs[1]:.1f} ohm at code 16 against {nominal.ladder.resistance(NOMINAL_CODE, NOMINAL_TEMP):.1f} ohm "
        f"nominal. The core drain voltage from the cascode bias branch spread by {drains['sigma'] * 1e3:.1f} mV about "
        f"{drains['mean']:.4f} V and is held at the nominal {nominal.drain[NOMINAL_TEMP]:.4f} V, since a shift of one "
        f"sigma moves the nominal gm at code 16 by {drain_effect(nominal, drains['sigma']):.3f} %.",
        "",
        "Summary",
        "-------",
        "",
        f"The limits are those of the rows gm_trimmed_mismatch and gm_temperature. Within counts the dice inside the "
        f"limit, and the worst die is the one farthest from the middle of the limit. Sigma is that of the {count} dice.",
        "",
    ]
    rows = []
    for column, (name, unit, limits) in FIGURES.items():
        entry = figure_summary([result[column] for result in results], limits)
        digits = 2
        worst = entry["worst"]
        rows.append([name, limit_text(limits, unit)] + [f"{entry[key]:.{digits}f}" for key in ("least", "greatest", "mean", "sigma")]
                    + ["" if limits is None else f"{entry['within']} of {count}",
                       "" if worst is None else f"{worst[0]:.{digits}f} ({worst[1]})"])
    lines += grid(["Figure", "Limit", "Least", "Greatest", "Mean", "Sigma", "Within", "Worst (die)"], rows)
    beyond = sum(any(abs(result[column]) > 5 for column in ("gm_dev_-40_pct", "gm_dev_105_pct")) for result in results)
    lines += [
        "",
        f"{beyond} of {count} dice lie beyond the ±5 % of gm_temperature_stretch at -40 or 105 C.",
        "",
        "Codes",
        "-----",
        "",
    ]
    histogram = code_histogram(result["code"] for result in results)
    lines += grid(["Code", "Dice"], [[str(code), str(number)] for code, number in histogram.items()])
    lines += [
        "",
        "Against the transistors",
        "-----------------------",
        "",
        f"The mismatch record at the typical corner trimmed {transistors['samples']} samples of the whole macro on the "
        "extracted core. Its samples carry mismatch in every device, among them the PMOS mirrors, the cascodes and the "
        "isolation resistor, which the model's dice do not have.",
        "",
    ]
    rows = []
    for column, name in (("gm_untrimmed_us", "gm at code 16 (uS)"), ("gm_us", "gm after trim (uS)")):
        model = figure_summary([result[column] for result in results])
        theirs = transistors[column]
        for label, entry, number in (("model", model, count), ("transistors", theirs, theirs["count"])):
            rows.append([name, label, str(number), f"{entry['least']:.2f}", f"{entry['greatest']:.2f}", f"{entry['mean']:.2f}",
                         f"{entry['sigma']:.2f}"])
    lines += grid(["Figure", "From", "Count", "Least", "Greatest", "Mean", "Sigma"], rows)
    model_sigma = figure_summary([result["gm_untrimmed_us"] for result in results])["sigma"]
    their_sigma = transistors["gm_untrimmed_us"]["sigma"]
    rest = math.sqrt(max(their_sigma ** 2 - model_sigma ** 2, 0))
    lines += [
        "",
        f"Before trim, the units and the ladder give {model_sigma:.2f} uS of the transistors' {their_sigma:.2f} uS. If the "
        f"rest is independent of them, the devices that the model leaves out add {rest:.2f} uS. After trim, both are held "
        "by the code step of about 1.5 %, so the spread depends little on the spread before trim.",
    ]
    return "\n".join(lines) + "\n"


def pair_correlations(fits):
    """Least and greatest correlation of the threshold offsets between two units of one seed, and the pairs inside 2/sqrt(n)."""
    thresholds = np.array([[units[name].threshold for name in UNITS] for units, _, _ in fits.values()])
    correlation = np.corrcoef(thresholds, rowvar=False)
    pairs = correlation[np.triu_indices(len(UNITS), 1)]
    band = 2 / math.sqrt(len(thresholds))
    return {"least": float(pairs.min()), "greatest": float(pairs.max()), "band": band, "inside": int(np.sum(np.abs(pairs) <= band))}


def drain_effect(model, shift):
    """Change in percent of the nominal gm at code 16 when the drain voltage rises by shift."""
    raised = replace(model, drain={temp: value + shift for temp, value in model.drain.items()})
    return 100 * (model_fit.model_gm(raised, NOMINAL_CODE, NOMINAL_TEMP)[0] / model_fit.model_gm(model, NOMINAL_CODE, NOMINAL_TEMP)[0] - 1)


def write_dice(path, dice, results):
    header = ["die", "code", "gm_untrimmed_us", "gm_us", "gm_dev_-40_pct", "gm_dev_105_pct"]
    header += [f"{name}_{field}" for name in UNITS + ("replica",) for field in UNIT_SPREAD]
    header += [f"ladder_{name}" for name in LADDER_SPREAD]
    lines = [",".join(header)]
    for index, (die, result) in enumerate(zip(dice, results), start=1):
        values = [result[name] for name in header[1:6]] + [value for unit in die.units for value in unit] + list(die.ladder)
        lines.append(",".join([str(index)] + [f"{value:.6g}" for value in values]))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw virtual dice from the model's mismatch spread at tt, trim them and write the record.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations and die workers at once")
    parser.add_argument("--record", type=Path, default=RECORD)
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("model yield: PDK_ROOT is not set", file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        source = commit()
        FOLDER.mkdir(parents=True, exist_ok=True)
        nominal, fits = fitted_seeds(pdk_root, arguments.jobs)
        print(f"fitted {len(fits)} seeds after {time.monotonic() - started:.0f} s", flush=True)

        base = nominal.units[NOMINAL_TEMP]
        unit_spread = spread([unit_offset(units[name], base) for units, _, _ in fits.values() for name in UNITS])
        ladder_spread = spread([ladder_offset(ladder, nominal.ladder) for _, _, ladder in fits.values()])
        drains = np.array([drain for _, drain, _ in fits.values()])
        dice = draw_dice(unit_spread, ladder_spread)
        results = measure_dice(nominal, dice, arguments.jobs)
        write_dice(FOLDER / "dice.csv", dice, results)
        transistors = transistor_figures()
        text = record(source, nominal, unit_spread, ladder_spread, pair_correlations(fits),
                      {"mean": float(drains.mean()), "sigma": float(drains.std(ddof=1))}, results, transistors,
                      time.monotonic() - started)
    except (YieldError, FitError, RuntimeError, OSError) as error:
        print(f"model yield: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    arguments.record.write_text(text)
    print(f"wrote {arguments.record} from {len(results)} dice in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
