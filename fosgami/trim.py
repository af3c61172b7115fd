import math
from dataclasses import dataclass, field
from typing import Protocol, Sequence

import numpy as np

CODES = 32
NOMINAL_CODE = 16
RS_MIN = 0.75
RS_MAX = 1.25

TARGET = 100e-6
STEP = 5e-3
GM_RANGE = (50e-6, 200e-6)
READ_CURRENT_LIMIT = 1e-9
FORCE_TOLERANCE = 1e-3
VBN_MIN_CHANGE = 0.2e-3
REPEAT_LIMIT = 0.003
LAW_LIMIT = 0.005
KEEP_LIMIT = 0.01

# low-power range: the tt gm at code 16 with lp high, 27 C and 3.3 V, rounded to 0.5 uS
LOW_POWER_GM = 52.0e-6
LOW_POWER_BAND = 0.05
# wider than the normal window, so a die far out of its band reads as a gm and fails on the band
LOW_POWER_GM_RANGE = (5e-6, 200e-6)


class TrimError(RuntimeError):
    pass


class LowPowerBandError(TrimError):
    """The low-power reading is valid but lies outside its band; the finished trim goes with it."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


class Instrument(Protocol):
    def set_code(self, code: int) -> None:
        """Apply the trim code."""

    def set_conditions(self, temp: float, vdd: float) -> None:
        """Set the temperature and supply; the die is powered up afresh at the next code."""

    def pulse_power_down(self) -> None:
        """Raise pd for a full power-down and release it; the macro wakes and settles before the next read."""

    def read_vbn(self) -> tuple[float, float]:
        """Read tg at zero forced current; return the voltage and the current that the read drew from tg."""

    def force_tg(self, volts: Sequence[float]) -> tuple[Sequence[float], Sequence[float]]:
        """Force tg to each voltage in turn with remote sense; return the tg voltages read back and the td currents."""

    def set_low_power(self, level: bool) -> None:
        """Drive lp; the macro restarts, and the next reading lets it settle."""


@dataclass(frozen=True)
class Reading:
    code: int
    phase: str
    vbn: float
    read_current: float
    tg: tuple[float, ...]
    td: tuple[float, ...]
    gm: float

    def __str__(self):
        return f"code {self.code} ({self.phase})"


@dataclass
class TrimResult:
    code: int
    gm: float
    search_code: int
    gain: float
    exponent: float
    readings: list[Reading] = field(default_factory=list)
    low_power: Reading | None = None


def resistance(code):
    """Rs(code) in units of Rmin."""
    return 1 + code * (RS_MAX / RS_MIN - 1) / (CODES - 1)


def law(code, gain, exponent):
    return gain * (resistance(NOMINAL_CODE) / resistance(code)) ** exponent


def fit_law(codes, gms):
    """Least-squares fit of gm = G*(Rs(16)/Rs(k))^p in logarithms; returns (G, p)."""
    codes = np.asarray(codes, dtype=float)
    gms = np.asarray(gms, dtype=float)
    if len(set(codes.tolist())) < 2:
        raise TrimError(f"the code law needs readings at two codes or more, got codes {sorted(set(codes.tolist()))}")
    if np.any(gms <= 0) or not np.all(np.isfinite(gms)):
        raise TrimError("the code law can't be fitted to gm values that are not positive and finite")
    x = np.log(resistance(NOMINAL_CODE) / resistance(codes))
    exponent, offset = np.polyfit(x, np.log(gms), 1)
    return float(np.exp(offset)), float(exponent)


def transconductance(volts, amps):
    """gm from the outer points of a forced sweep, as read back."""
    return (amps[-1] - amps[0]) / (volts[-1] - volts[0])


def nearest(candidates, target=TARGET):
    """The (code, gm) pair whose gm lies nearest the target; the lower code wins a tie."""
    return min(candidates, key=lambda item: (abs(item[1] - target), item[0]))


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TrimError(f"{where} is not a number (got {value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{where} is not finite (got {value!r})")
    return value


def _series(values, count, where):
    try:
        values = list(values)
    except TypeError:
        raise TrimError(f"{where} is not a list of readings (got {values!r})") from None
    if len(values) != count:
        raise TrimError(f"{where} holds {len(values)} readings, {count} expected")
    return values


def closes_switch(before, after):
    """True where some trim bit goes from 1 to 0, whose inverter then charges that switch's gate from the gate rail."""
    return bool(before & ~after)


class Station:
    """The die on the tester as the procedure left it.

    The ladders' switch gates sit on a filtered rail that a pd pulse or an lp edge precharges.
    A code change that closes a switch draws the rail down, and so does a power-up, whose
    precharge ends when sense rises while vdd is still ramping. The rail is marked low then,
    and the next reading pulses pd first unless an lp edge comes with it. A code change that
    only opens switches leaves the rail alone. An lp level is driven at the next reading,
    because two edges with no time between them would restart nothing.
    """

    def __init__(self, instrument):
        self.instrument = instrument
        self.code = None
        self.low_power = False
        self.driven_low_power = False
        self.rail_low = False
        self.pulses = 0

    def set_conditions(self, temp, vdd):
        self.instrument.set_conditions(temp, vdd)
        self.code = None
        self.rail_low = False

    def set_code(self, code):
        if self.code is None or closes_switch(self.code, code):
            self.rail_low = True
        self.instrument.set_code(code)
        self.code = code

    def set_low_power(self, level):
        self.low_power = bool(level)

    def prepare(self, where):
        """Drive a changed lp level, or else pulse pd where the rail is low."""
        if self.low_power != self.driven_low_power:
            self.finish(where)
            self.rail_low = False
            return
        if not self.rail_low:
            return
        try:
            self.instrument.pulse_power_down()
        except Exception as error:
            raise TrimError(f"{where}: pulsing pd failed: {error}") from error
        self.rail_low = False
        self.pulses += 1

    def finish(self, where="end of the procedure"):
        if self.low_power == self.driven_low_power:
            return
        level = self.low_power
        try:
            self.instrument.set_low_power(level)
        except Exception as error:
            raise TrimError(f"{where}: setting lp {'high' if level else 'low'} failed: {error}") from error
        self.driven_low_power = level


def station_of(instrument):
    return instrument if isinstance(instrument, Station) else Station(instrument)


def read(instrument, code, phase="search", gm_range=GM_RANGE):
    """One reading: set the code, pulse pd if the rail is low, read vbn at zero current, force tg to vbn - 5 mV, vbn and vbn + 5 mV."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} lies outside 0 to {CODES - 1}")
    where = f"code {code} ({phase})"
    station = station_of(instrument)
    instrument = station.instrument

    try:
        station.set_code(code)
        station.prepare(where)
        vbn, drawn = instrument.read_vbn()
    except TrimError:
        raise
    except Exception as error:
        raise TrimError(f"{where}: reading vbn failed: {error}") from error
    vbn = _number(vbn, f"{where}: vbn")
    drawn = _number(drawn, f"{where}: current drawn while reading vbn")
    if abs(drawn) > READ_CURRENT_LIMIT:
        raise TrimError(f"{where}: reading vbn drew {drawn * 1e9:.3g} nA (limit {READ_CURRENT_LIMIT * 1e9:g} nA), "
                        "so the meter loads tg through the isolation resistor and reads vbn low")

    requested = [vbn - STEP, vbn, vbn + STEP]
    try:
        volts, amps = instrument.force_tg(requested)
    except TrimError:
        raise
    except Exception as error:
        raise TrimError(f"{where}: forcing tg failed: {error}") from error
    volts = _series(volts, len(requested), f"{where}: tg read back")
    amps = _series(amps, len(requested), f"{where}: td current")
    volts = [_number(value, f"{where}: tg read back at {asked:.5f} V") for value, asked in zip(volts, requested)]
    amps = [_number(value, f"{where}: td current at tg = {asked:.5f} V") for value, asked in zip(amps, requested)]

    for asked, got, current in zip(requested, volts, amps):
        if abs(got - asked) > FORCE_TOLERANCE:
            raise TrimError(f"{where}: tg read back {got:.5f} V when forced to {asked:.5f} V")
        if current <= 0:
            raise TrimError(f"{where}: td current at tg = {asked:.5f} V is not positive ({current:.4g} A)")
    for index in range(1, len(amps)):
        if amps[index] <= amps[index - 1] or volts[index] <= volts[index - 1]:
            raise TrimError(f"{where}: the tg step from {volts[index - 1]:.5f} to {volts[index]:.5f} V did not raise the td current "
                            f"({amps[index - 1]:.5g} to {amps[index]:.5g} A)")

    gm = transconductance(volts, amps)
    if not gm_range[0] <= gm <= gm_range[1]:
        raise TrimError(f"{where}: gm of {gm * 1e6:.3f} uS lies outside {gm_range[0] * 1e6:g} to {gm_range[1] * 1e6:g} uS")
    return Reading(code, phase, vbn, drawn, tuple(volts), tuple(amps), gm)


def check_vbn_moves(readings):
    """The newest reading's vbn must differ from that of the last reading at another code."""
    newest = readings[-1]
    for earlier in reversed(readings[:-1]):
        if earlier.code != newest.code:
            if abs(newest.vbn - earlier.vbn) < VBN_MIN_CHANGE:
                raise TrimError(f"{newest}: vbn of {newest.vbn:.5f} V is within {VBN_MIN_CHANGE * 1e3:g} mV of vbn at {earlier} "
                                f"({earlier.vbn:.5f} V), so vbn was not read afresh")
            return


def check_repeat(first, second):
    spread = abs(first.gm - second.gm) / (0.5 * (first.gm + second.gm))
    if spread > REPEAT_LIMIT:
        raise TrimError(f"code {first.code}: the two final gm readings ({first.gm * 1e6:.3f} and {second.gm * 1e6:.3f} uS) "
                        f"differ by {spread * 100:.2f}% (limit {REPEAT_LIMIT * 100:g}%)")


def check_monotonic(readings):
    """gm must fall as the code rises, across every pair of readings."""
    ordered = sorted(readings, key=lambda reading: reading.code)
    for index, lower in enumerate(ordered):
        for higher in ordered[index + 1:]:
            if higher.code > lower.code and higher.gm >= lower.gm:
                raise TrimError(f"gm is not monotonic in the code: {higher} reads {higher.gm * 1e6:.3f} uS, "
                                f"not below {lower} at {lower.gm * 1e6:.3f} uS")


def check_law(readings):
    gain, exponent = fit_law([reading.code for reading in readings], [reading.gm for reading in readings])
    worst = max(readings, key=lambda reading: abs(reading.gm / law(reading.code, gain, exponent) - 1))
    departure = worst.gm / law(worst.code, gain, exponent) - 1
    if abs(departure) > LAW_LIMIT:
        raise TrimError(f"{worst}: gm of {worst.gm * 1e6:.3f} uS departs {departure * 100:+.2f}% from the fitted law "
                        f"G = {gain * 1e6:.3f} uS, p = {exponent:.3f} (limit {LAW_LIMIT * 100:g}%)")
    return gain, exponent


def read_low_power(instrument, code, phase="low power"):
    """One reading with lp high at the code; lp is set low again afterwards, even when the reading fails.

    Given a bare instrument, which no later call could follow, lp is driven low before the return."""
    station = station_of(instrument)
    station.set_low_power(True)
    try:
        return read(station, code, phase, LOW_POWER_GM_RANGE)
    finally:
        station.set_low_power(False)
        if station is not instrument:
            station.finish()


def low_power_deviation(gm):
    return gm / LOW_POWER_GM - 1


def check_low_power(reading):
    deviation = low_power_deviation(reading.gm)
    if abs(deviation) > LOW_POWER_BAND:
        raise TrimError(f"{reading}: gm with lp high of {reading.gm * 1e6:.3f} uS lies {deviation * 100:+.2f}% from "
                        f"{LOW_POWER_GM * 1e6:g} uS (limit {LOW_POWER_BAND * 100:g}%)")


def trim(instrument):
    """Trim with lp low, then one reading with lp high at the kept code; returns a TrimResult or raises TrimError.

    A low-power reading outside its band raises LowPowerBandError, which carries the finished result.
    """
    station = station_of(instrument)
    try:
        result = trim_normal(station)

        # low-power range at the kept code
        result.low_power = read_low_power(station, result.code)
    finally:
        if station is not instrument:
            station.finish()
    try:
        check_low_power(result.low_power)
    except TrimError as error:
        raise LowPowerBandError(str(error), result) from None
    return result


def trim_normal(instrument):
    """Binary search for the code, then the final reads and the checks; returns a TrimResult or raises TrimError."""
    instrument = station_of(instrument)
    readings = []

    # binary search, gm falling with code
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        readings.append(read(instrument, trial, "search"))
        check_vbn_moves(readings)
        if readings[-1].gm >= TARGET:
            code = trial
    search_code = code

    # final reads around the search result
    final_codes = [code - 1, code, code, code + 1]
    final = []
    for trial in final_codes:
        if 0 <= trial < CODES:
            final.append(read(instrument, trial, "final"))
            readings.append(final[-1])
            check_vbn_moves(readings)

    # checks
    check_repeat(*[reading for reading in final if reading.code == code])
    check_monotonic(readings)
    gain, exponent = check_law(readings)

    # kept code
    candidates = {}
    for reading in final:
        candidates.setdefault(reading.code, []).append(reading.gm)
    kept, gm = nearest([(trial, sum(values) / len(values)) for trial, values in sorted(candidates.items())])
    if abs(gm / TARGET - 1) > KEEP_LIMIT:
        raise TrimError(f"code {kept} (final): kept gm of {gm * 1e6:.3f} uS lies {(gm / TARGET - 1) * 100:+.2f}% from "
                        f"{TARGET * 1e6:g} uS (limit {KEEP_LIMIT * 100:g}%), so the die is outside the trim range")
    return TrimResult(kept, gm, search_code, gain, exponent, readings)
