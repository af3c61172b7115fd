import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def _traces(xs, ys, where):
    try:
        xs = np.asarray(xs, dtype=float)
        ys = np.asarray(ys, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{where}: the data are not numbers ({error})") from None
    if xs.ndim != 1 or ys.ndim != 1 or len(xs) != len(ys):
        raise MeasureError(f"{where}: {xs.shape} abscissae against {ys.shape} values")
    if len(xs) < 2:
        raise MeasureError(f"{where}: {len(xs)} points, two or more needed")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasureError(f"{where}: the data hold a value that is not finite")
    if np.any(np.diff(xs) <= 0):
        raise MeasureError(f"{where}: the abscissae do not rise strictly")
    return xs, ys


def _between(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def crossing(times, values, level, rising=True, after=None):
    """Time of the first crossing of the level in the given direction, interpolated; raises if there is none."""
    times, values = _traces(times, values, "crossing")
    start = times[0] if after is None else after
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            return float(_between(times[index - 1], before, times[index], now, level))
    edge = "rise" if rising else "fall"
    raise MeasureError(f"no {edge} through {level:g} after {start:g} s in {times[0]:g} to {times[-1]:g} s")


def band_edge(volts, amps, reference, band=0.02, upward=True):
    """Output voltage at which the current first leaves reference·(1 ± band), walking up or down from the reference voltage.

    The nominal current is the current at the reference voltage, interpolated. Raises if the current
    never leaves the band within the sweep, or if it is already outside at the reference.
    """
    volts, amps = _traces(volts, amps, "compliance sweep")
    if not volts[0] <= reference <= volts[-1]:
        raise MeasureError(f"the reference {reference:g} V lies outside the sweep ({volts[0]:g} to {volts[-1]:g} V)")
    if not 0 < band < 1:
        raise MeasureError(f"band {band:g} is not a fraction")
    nominal = float(np.interp(reference, volts, amps))
    if nominal <= 0:
        raise MeasureError(f"the current at {reference:g} V is {nominal:.4g} A, not positive")

    error = np.abs(amps / nominal - 1)
    order = np.arange(len(volts)) if upward else np.arange(len(volts))[::-1]
    inside = None
    for index in order:
        if (volts[index] < reference) if upward else (volts[index] > reference):
            continue
        if error[index] <= band:
            inside = index
            continue
        if inside is None:
            raise MeasureError(f"the current at {volts[index]:g} V is already {error[index] * 100:.2f} % from {nominal:.4g} A")
        level = nominal * (1 + band) if amps[index] > nominal else nominal * (1 - band)
        return float(_between(volts[inside], amps[inside], volts[index], amps[index], level)), nominal
    side = "above" if upward else "below"
    raise MeasureError(f"the current stays within {band * 100:g} % of {nominal:.4g} A everywhere {side} {reference:g} V")


@dataclass(frozen=True)
class Step:
    reference: float
    final: float
    deviation_pct: float
    settle: float | None


def step_response(times, values, edge, end, average=2e-6, band=0.005):
    """Response of one output to a supply edge that starts at the given time.

    The reference is the mean over the last `average` seconds before the edge and the final value
    the mean over the last `average` seconds before the end. The deviation is the largest departure
    from the reference between edge and end, signed, in percent. The settling time is measured from
    the edge to the last sample outside final·(1 ± band), or None if the output never left that band.
    """
    times, values = _traces(times, values, "step response")
    if not times[0] <= edge - average or not edge < end - 2 * average or end > times[-1]:
        raise MeasureError(f"the edge at {edge:g} s and end at {end:g} s do not fit in the trace ({times[0]:g} to {times[-1]:g} s) "
                           f"with {average:g} s to average")

    def mean(start, stop):
        chosen = (times >= start) & (times <= stop)
        if np.count_nonzero(chosen) < 2:
            raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
        return float(np.trapezoid(values[chosen], times[chosen]) / (times[chosen][-1] - times[chosen][0]))

    reference = mean(edge - average, edge)
    final = mean(end - average, end)
    drift = final / mean(end - 2 * average, end - average) - 1
    if abs(drift) > band / 2:
        raise MeasureError(f"the output is still moving at {end:g} s ({drift * 100:+.2f} % over the last {average:g} s)")
    if reference <= 0 or final <= 0:
        raise MeasureError(f"the output is not positive around the edge (reference {reference:.4g}, final {final:.4g})")

    window = (times >= edge) & (times <= end)
    deviations = values[window] / reference - 1
    deviation = float(deviations[np.argmax(np.abs(deviations))]) * 100

    outside = np.abs(values[window] / final - 1) > band
    if outside[-1]:
        raise MeasureError(f"the output is still {abs(values[window][-1] / final - 1) * 100:.2f} % from its final value at {end:g} s")
    settle = float(times[window][outside][-1] - edge) if outside.any() else None
    return Step(reference, final, deviation, settle)


def worst(items, key):
    """The item whose key is largest; the first one wins a tie. Raises on an empty list or a key that is not finite."""
    items = list(items)
    if not items:
        raise MeasureError("no figures to pick the worst of")
    keys = [key(item) for item in items]
    if any(value is None or not math.isfinite(value) for value in keys):
        raise MeasureError(f"a figure is missing or not finite: {keys}")
    return items[keys.index(max(keys))]


def ripple_per_volt(times, values, supply, start, stop):
    """Peak-to-peak ripple of an output over its mean, per volt of peak-to-peak supply ripple, between start and stop.

    The window should hold whole periods of the supply ripple. The mean is the time average over it.
    """
    times, values = _traces(times, values, "ripple")
    _, supply = _traces(times, supply, "supply ripple")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the trace ({times[0]:g} to {times[-1]:g} s)")
    chosen = (times >= start) & (times <= stop)
    if np.count_nonzero(chosen) < 10:
        raise MeasureError(f"{np.count_nonzero(chosen)} samples from {start:g} to {stop:g} s, ten or more needed")
    window, output, rail = times[chosen], values[chosen], supply[chosen]
    mean = float(np.trapezoid(output, window) / (window[-1] - window[0]))
    if mean <= 0:
        raise MeasureError(f"the output's mean is {mean:.4g}, not positive")
    swing = float(np.ptp(rail))
    if swing <= 0:
        raise MeasureError("the supply does not move in the window")
    return float(np.ptp(output)) / mean / swing
