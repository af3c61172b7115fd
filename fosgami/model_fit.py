import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
NOMINAL_TEMP = 27.0

# block-run conditions
TEMPS = (-40.0, 27.0, 105.0)
SOURCE_VOLTS = (0.0, 0.09)
REPLICA_DRAIN = 1.0
RUN_CURRENT = 10e-6
CODES = 32
SWITCHES = 5

MIRROR_RATIO = 4

LADDER_SPREAD = 0.001
# newton steps for the inversion charge, started from the ekv level, which is within a factor of 3
CHARGE_STEPS = 12
# lowest core current that the fit weighs, below the core current with lp high (about 3.7 uA at tt)
FIT_LOW = 2e-6
BISECTIONS = 60


class FitError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


@dataclass(frozen=True)
class Unit:
    """One sg13_hv nmos unit at one temperature, in the charge-based EKV law with the bulk at vss."""
    specific: float
    threshold: float
    body: float
    surface: float
    mobility: float
    dibl: float
    length: float


UNIT_FIELDS = [item.name for item in fields(Unit)]


def charge(overdrive, steps=CHARGE_STEPS):
    """Normalized inversion charge q with 2q + ln q = overdrive (in units of Ut), by Newton on ln q.

    Newton starts near the root in each region: from ln q = overdrive deep in weak inversion, from
    q = overdrive / 2 in strong inversion and from the EKV level between them.
    """
    overdrive = np.minimum(np.asarray(overdrive, dtype=float), 1e4)
    middle = np.log(np.logaddexp(0.0, np.clip(overdrive, -20, 20) / 2))
    log_charge = np.where(overdrive < -20, overdrive, np.where(overdrive > 20, np.log(np.maximum(overdrive, 20) / 2), middle))
    for _ in range(steps):
        log_charge = log_charge - (2 * np.exp(log_charge) + log_charge - overdrive) / (2 * np.exp(log_charge) + 1)
    return np.exp(log_charge)


def drain_factor(unit, vds, ut):
    return (1 + unit.length * vds) * -np.expm1(-np.maximum(vds, -0.1) / ut)


def unit_current(unit, temp, gate, source, drain):
    """Drain current of one unit."""
    ut = thermal_voltage(temp)
    gate, source, drain = (np.asarray(value, dtype=float) for value in (gate, source, drain))
    vds = drain - source
    radical = np.sqrt(np.maximum(unit.body ** 2 / 4 + gate - unit.threshold + unit.dibl * vds + unit.body * math.sqrt(unit.surface)
                                 + unit.surface, 1e-12))
    pinch = (radical - unit.body / 2) ** 2 - unit.surface
    level = charge((pinch - source) / ut)
    degradation = np.maximum(1 + unit.mobility * 2 * ut * level, 0.2)
    return unit.specific * (level ** 2 + level) / degradation * drain_factor(unit, vds, ut)


def unit_gate(unit, temp, current, source, drain):
    """Gate voltage at which one unit carries the current, the inverse of unit_current."""
    ut = thermal_voltage(temp)
    vds = drain - source
    scale = unit.specific * drain_factor(unit, vds, ut)
    linear = scale - current * unit.mobility * 2 * ut
    level = 2 * current / (linear + math.sqrt(linear ** 2 + 4 * scale * current))
    pinch = source + ut * (2 * level + math.log(level))
    return float(unit.threshold - unit.dibl * vds + pinch + unit.body * (math.sqrt(max(pinch + unit.surface, 0)) - math.sqrt(unit.surface)))


def unit_gm(unit, temp, gate, drain=REPLICA_DRAIN, step=1e-6):
    upper = unit_current(unit, temp, gate + step, 0.0, drain)
    lower = unit_current(unit, temp, gate - step, 0.0, drain)
    return float((upper - lower) / (2 * step))


@dataclass(frozen=True)
class Ladder:
    """Rs(k) = base*(1 + k*delta)^power + 5*switch + bypass at 27 C, with the rppd and switch temperature terms.

    With lp high, Rs is 2*Rs(k) + difference, the difference in ohms with its own temperature terms.
    """
    base: float
    delta: float
    power: float
    tc1: float
    tc2: float
    switch: float
    switch_tc1: float
    switch_tc2: float
    bypass: float = 0.0
    bypass_tc1: float = 0.0
    bypass_tc2: float = 0.0
    difference: float = 0.0
    difference_t1: float = 0.0
    difference_t2: float = 0.0

    def resistance(self, code, temp, low_power=False):
        shift = temp - NOMINAL_TEMP
        rppd = self.base * (1 + code * self.delta) ** self.power * (1 + self.tc1 * shift + self.tc2 * shift ** 2)
        switches = SWITCHES * self.switch * (1 + self.switch_tc1 * shift + self.switch_tc2 * shift ** 2)
        bypass = self.bypass * (1 + self.bypass_tc1 * shift + self.bypass_tc2 * shift ** 2)
        normal = rppd + switches + bypass
        if not low_power:
            return normal
        return 2 * normal + self.difference + self.difference_t1 * shift + self.difference_t2 * shift ** 2


@dataclass(frozen=True)
class Model:
    units: dict
    drain: dict
    ladder: Ladder

    def unit_at(self, temp):
        return Unit(**{name: quadratic(temp, {t: getattr(u, name) for t, u in self.units.items()}) for name in UNIT_FIELDS})

    def drain_at(self, temp):
        return quadratic(temp, self.drain)


def quadratic(temp, values):
    """The parabola through three values keyed by temperature, at temp."""
    coefficients = temperature_terms(values)
    shift = temp - NOMINAL_TEMP
    return coefficients[0] + coefficients[1] * shift + coefficients[2] * shift ** 2


def temperature_terms(values):
    """Value at 27 C and its first and second temperature coefficients, from values at three temperatures."""
    temps = sorted(values)
    if len(temps) != 3:
        raise FitError(f"temperature terms need values at three temperatures, got {temps}")
    shifts = np.array(temps) - NOMINAL_TEMP
    second, first, value = np.polyfit(shifts, [values[temp] for temp in temps], 2)
    return float(value), float(first), float(second)


def core_current(model, code, temp, low_power=False):
    """Core current of the nominal core, whose M1 and four M2 units share one law."""
    unit = model.unit_at(temp)
    rs = model.ladder.resistance(code, temp, low_power)
    return die_current(unit, (unit,) * MIRROR_RATIO, model.drain_at(temp), rs, temp)


def die_current(m1, m2_units, drain, rs, temp):
    """Core current of a die whose M1 and four M2 units may follow laws of their own, by bisection from above.

    The M2 units share one gate (vbn) and one source on rs, so their currents are summed there.
    """
    m2_units = tuple(m2_units)
    if len(m2_units) != MIRROR_RATIO:
        raise FitError(f"a die needs {MIRROR_RATIO} M2 units, got {len(m2_units)}")
    for name, unit in [("M1", m1)] + [(f"M2 unit {index}", unit) for index, unit in enumerate(m2_units)]:
        if not isinstance(unit, Unit) or not all(math.isfinite(getattr(unit, field)) for field in UNIT_FIELDS):
            raise FitError(f"{name} of the die is not a unit with finite parameters: {unit!r}")
    for name, value in (("drain voltage", drain), ("Rs", rs), ("temperature", temp)):
        if not math.isfinite(value) or (name != "temperature" and value <= 0):
            raise FitError(f"the die's {name} of {value!r} is not usable")

    def excess(current):
        gate = unit_gate(m1, temp, current, 0.0, drain)
        return math.fsum(float(unit_current(unit, temp, gate, current * rs, drain)) for unit in m2_units) - current

    high = 2 * drain / rs
    low = 0.0
    if excess(high) >= 0:
        raise FitError(f"the loop has no solution below {high * 1e6:.3g} uA at {temp:g} C with Rs of {rs:.1f} ohm")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def model_gm(model, code, temp, low_power=False):
    unit = model.unit_at(temp)
    current = core_current(model, code, temp, low_power)
    vbn = unit_gate(unit, temp, current, 0.0, model.drain_at(temp))
    return unit_gm(unit, temp, vbn), current, vbn


def model_trim(model, target=100e-6, temp=NOMINAL_TEMP):
    """Code whose gm lies nearest the target; the lower code wins a tie."""
    gms = [model_gm(model, code, temp)[0] for code in range(CODES)]
    return min(range(CODES), key=lambda code: (abs(gms[code] - target), code))


# sweep files


def read_sweep(path):
    """Two columns (gate voltage, drain current) of a wrdata file with its header line."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"sweep {path} does not exist")
    if len(path.read_text().split("\n", 2)) < 3:
        raise FitError(f"sweep {path} holds no data")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FitError(f"sweep {path} can't be read: {error}") from error
    if data.shape[0] < 20 or data.shape[1] != 2:
        raise FitError(f"sweep {path} holds {data.shape[0]} rows of {data.shape[1]} columns, 20 rows of 2 expected")
    if not np.all(np.isfinite(data)):
        raise FitError(f"sweep {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"sweep {path} is not a rising gate sweep")
    return data[:, 0], data[:, 1]


def sweep_name(temp, source, drain):
    return f"unit_t{temp:g}_s{source:g}_d{drain:g}.txt"


def fit_window(source):
    """Currents that the fit weighs in a sweep: m1 and the replica from 2 to 20 uA, each m2 unit a quarter of that."""
    return (FIT_LOW, 20e-6) if source == 0 else (FIT_LOW / MIRROR_RATIO, 5e-6)


def fit_unit(sweeps, temp, start=None, free=tuple(UNIT_FIELDS)):
    """Fit one unit's law to its four sweeps at one temperature; returns the unit and the worst residual.

    sweeps maps (source, drain) to (gate, current). The residuals are the log of the current and the
    relative gm inside each sweep's window, the model's gm taken over the sweep's own gate step. The
    sweep at the raised source and 1 V of drain is one that the core never visits, so it counts a fifth. start, a fitted unit, is the first guess.
    free names the parameters fitted; the others are held at start's values.
    """
    free = tuple(free)
    if not free or any(name not in UNIT_FIELDS for name in free):
        raise FitError(f"the unit fit can't free {free}")
    if start is None and len(free) < len(UNIT_FIELDS):
        raise FitError("a unit fit with parameters held needs a start to hold them at")
    points = []
    for (source, drain), (gate, current) in sorted(sweeps.items()):
        gm = np.gradient(current, gate)
        window = fit_window(source)
        inside = (current >= window[0]) & (current <= window[1])
        if inside.sum() < 10:
            raise FitError(f"the sweep at {temp:g} C, source {source:g} V, drain {drain:g} V has "
                           f"{inside.sum()} points in its fit window")
        weight = 0.2 if source > 0 and drain >= REPLICA_DRAIN else 1.0
        points.append((source, drain, gate[inside], current[inside], gm[inside], np.gradient(gate)[inside], weight))

    def unpack(values):
        given = {name: getattr(start, name) for name in UNIT_FIELDS} if start is not None else {}
        given.update(zip(free, values))
        if "specific" in free:
            given["specific"] = given["specific"] * 1e-6
        return Unit(**given)

    def residuals(values):
        unit = unpack(values)
        parts = []
        for source, drain, gate, current, gm, spacing, weight in points:
            model = unit_current(unit, temp, gate, source, drain)
            slope = (unit_current(unit, temp, gate + spacing, source, drain) - unit_current(unit, temp, gate - spacing, source, drain)) / (2 * spacing)
            parts.append(weight * np.log(np.maximum(model, 1e-30) / current))
            parts.append(weight * (slope / gm - 1))
        return np.concatenate(parts)

    bounds = dict(zip(UNIT_FIELDS, [(0.01, 100.0), (0.0, 1.5), (0.0, 3.0), (0.2, 3.0), (-0.9, 5.0), (-0.1, 0.2), (-0.5, 1.0)]))
    lower = [bounds[name][0] for name in free]
    upper = [bounds[name][1] for name in free]
    if start is None:
        gate, current = sweeps[min(sweeps)]
        threshold = float(np.interp(3e-6, current, gate))
        starts = [[2.0, threshold - 0.1, 0.5, surface, 0.1, 0.01, 0.05] for surface in (0.5, 1.0, 1.5)]
    else:
        starts = [[start.specific * 1e6 if name == "specific" else getattr(start, name) for name in free]]
    best = None
    for guess in starts:
        guess = np.clip(guess, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
        result = least_squares(residuals, guess, bounds=(lower, upper), x_scale="jac", max_nfev=5000)
        if best is None or result.cost < best.cost:
            best = result
    if not best.success or not np.all(np.isfinite(best.fun)):
        raise FitError(f"the unit fit at {temp:g} C did not converge: {best.message}")
    return unpack(best.x), float(np.max(np.abs(best.fun)))


def check_readings(resistances, name):
    for temp in TEMPS:
        if temp not in resistances:
            raise FitError(f"the {name} has no reading at {temp:g} C")
        values = np.asarray(resistances[temp], dtype=float)
        if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise FitError(f"the {name} readings at {temp:g} C are not 32 positive numbers")
        if np.any(np.diff(values) <= 0):
            raise FitError(f"the {name} resistance at {temp:g} C does not rise with the code")


def fit_ladder(resistances, switches, bypasses=None, low_power=None):
    """Fit the code law to Rs(code, temp) less the switches, and the temperature terms.

    resistances maps temp to 32 resistances with lp low, switches and bypasses map temp to the
    on-resistance of one ladder switch and of the bypass switch, and low_power maps temp to 32
    resistances with lp high. Without bypasses the bypass is taken as zero; without low_power the
    difference is.
    """
    check_readings(resistances, "ladder run")
    for name, values in (("switch", switches), ("bypass", bypasses or {temp: 1.0 for temp in TEMPS})):
        for temp in TEMPS:
            if temp not in values or not math.isfinite(values[temp]) or values[temp] <= 0:
                raise FitError(f"the ladder run has no positive {name} resistance at {temp:g} C")
    switch, switch_tc1, switch_tc2 = relative_terms({temp: switches[temp] for temp in TEMPS})
    if bypasses is None:
        bypasses = {temp: 0.0 for temp in TEMPS}
        bypass = (0.0, 0.0, 0.0)
    else:
        bypass = relative_terms({temp: bypasses[temp] for temp in TEMPS})
    codes = np.arange(CODES)
    rppd = np.asarray(resistances[NOMINAL_TEMP]) - SWITCHES * switch - bypass[0]

    def residuals(values):
        base, delta, power = values
        return base * (1 + codes * delta) ** power / rppd - 1

    start = [rppd[0], (rppd[-1] / rppd[0] - 1) / (CODES - 1), 1.0]
    best = least_squares(residuals, start, x_scale="jac", xtol=1e-14, ftol=1e-14)
    base, delta, power = (float(value) for value in best.x)

    bases = {}
    for temp in TEMPS:
        rppd_temp = np.asarray(resistances[temp]) - SWITCHES * switches[temp] - bypasses[temp]
        bases[temp] = float(np.mean(rppd_temp / ((1 + codes * delta) ** power)))
    base27, tc1, tc2 = relative_terms(bases)
    ladder = Ladder(base27, delta, power, tc1, tc2, switch, switch_tc1, switch_tc2, *bypass)
    worst = max(abs(ladder.resistance(code, temp) / resistances[temp][code] - 1) for temp in TEMPS for code in range(CODES))
    if worst > LADDER_SPREAD:
        raise FitError(f"the code law departs {worst * 100:.3f}% from the ladder run (limit {LADDER_SPREAD * 100:g}%)")
    if low_power is None:
        return ladder, worst

    # ladder b in series, bypass open: the difference from twice the fitted law, in ohms
    check_readings(low_power, "ladder run with lp high")
    differences = {temp: float(np.mean([low_power[temp][code] - 2 * ladder.resistance(code, temp) for code in codes]))
                   for temp in TEMPS}
    ladder = replace(ladder, **dict(zip(("difference", "difference_t1", "difference_t2"), temperature_terms(differences))))
    worst_low_power = max(abs(ladder.resistance(code, temp, True) / low_power[temp][code] - 1) for temp in TEMPS for code in codes)
    if worst_low_power > LADDER_SPREAD:
        raise FitError(f"the code law with lp high departs {worst_low_power * 100:.3f}% from the ladder run "
                       f"(limit {LADDER_SPREAD * 100:g}%)")
    return ladder, max(worst, worst_low_power)


def relative_terms(values):
    """Value at 27 C and relative first and second temperature coefficients."""
    value, first, second = temperature_terms(values)
    return value, first / value, second / value
