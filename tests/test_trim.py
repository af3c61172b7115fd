import json
import math

import pytest

from fosgami import trim
from fosgami.trim import LowPowerBandError, Reading, TrimError
from recorded import CASES, RecordedInstrument


class Recorded(RecordedInstrument):
    """Replays the normal readings, or those recorded with lp high while lp is driven high."""

    def __init__(self, name):
        super().__init__(name)
        self.normal = self.readings
        self.low_power = json.loads((CASES / f"trim_{name}.json").read_text()).get("low_power", {})
        self.levels = []

    def set_low_power(self, level):
        self.levels.append(level)
        self.events.append(("lp", level))
        self.readings = self.low_power if level else self.normal
        self.edge()


def run(name):
    return trim.trim(Recorded(name))


def reading(code, gm, phase="final"):
    return Reading(code, phase, 0.8, 0.0, (0.795, 0.8, 0.805), (9.5e-6, 10e-6, 10.5e-6), gm)


# known answers

def test_clean_die_keeps_code_19():
    instrument = Recorded("clean_die")
    result = trim.trim(instrument)
    assert result.code == 19
    assert result.search_code == 19
    assert result.gm == pytest.approx(100.3e-6, rel=1e-3)
    assert result.exponent == pytest.approx(1.0, abs=0.01)
    assert instrument.codes == [16, 24, 20, 18, 19, 18, 19, 19, 20, 19]


def test_clean_die_reads_low_power_once_at_the_kept_code():
    instrument = Recorded("clean_die")
    station = trim.Station(instrument)
    result = trim.trim(station)
    # lp is left driven high until the next reading or the end, and then driven low
    assert instrument.levels == [True]
    assert not station.low_power
    station.finish()
    assert instrument.levels == [True, False]
    assert instrument.readings is instrument.normal
    assert result.low_power.code == 19
    assert result.low_power.phase == "low power"
    assert result.low_power.gm == pytest.approx(52.3e-6, rel=1e-3)
    assert result.low_power.vbn < min(reading.vbn for reading in result.readings)
    assert trim.low_power_deviation(result.low_power.gm) == pytest.approx(52.3 / 52.0 - 1, rel=1e-2)


def test_clean_die_rounds_up_to_code_19():
    result = run("clean_die_rounds_up")
    assert result.search_code == 18
    assert result.code == 19
    assert result.gm == pytest.approx(99.8e-6, rel=1e-3)


def test_vbn_is_read_at_every_code():
    instrument = Recorded("clean_die")
    result = trim.trim(instrument)
    vbn = {reading.code: reading.vbn for reading in result.readings}
    assert vbn[18] - vbn[19] == pytest.approx(100.3e-6 / 500e-6 * (1.05645 / 1.04032 - 1), rel=2e-3)


# pd pulse after a code that closes a switch

@pytest.mark.parametrize("before, after, closes", [
    (16, 17, False), (17, 16, True), (15, 16, True), (16, 15, True), (16, 24, False), (24, 16, True),
    (0, 31, False), (31, 0, True), (19, 19, False), (18, 19, False), (19, 18, True),
])
def test_closes_switch_where_a_bit_falls(before, after, closes):
    assert trim.closes_switch(before, after) is closes


def test_pulses_follow_exactly_the_codes_that_close_a_switch():
    instrument = Recorded("clean_die")
    trim.trim(instrument)
    assert instrument.codes == [16, 24, 20, 18, 19, 18, 19, 19, 20, 19]
    assert instrument.events == [
        ("code", 16), ("pulse",), ("code", 24), ("code", 20), ("pulse",), ("code", 18), ("pulse",), ("code", 19),
        ("code", 18), ("pulse",), ("code", 19), ("code", 19), ("code", 20), ("pulse",),
        ("code", 19), ("lp", True), ("lp", False)]


def test_repeated_code_is_read_again_without_a_pulse():
    instrument = Recorded("clean_die")
    result = trim.trim(instrument)
    finals = [reading for reading in result.readings if reading.phase == "final"]
    assert [reading.code for reading in finals] == [18, 19, 19, 20]
    assert instrument.visits[19] == 4
    window = instrument.events[8:13]
    assert window == [("code", 18), ("pulse",), ("code", 19), ("code", 19), ("code", 20)]


def test_low_power_reading_takes_the_lp_edge_in_place_of_a_pulse():
    instrument = Recorded("clean_die")
    trim.trim(instrument)
    # 20 to 19 closes two switches, and the lp edge that comes with the code precharges the rail
    assert instrument.events[-3:] == [("code", 19), ("lp", True), ("lp", False)]


@pytest.mark.parametrize("dropped", [(20, 18), (19, 18), (19, 20)])
def test_procedure_that_skips_a_needed_pulse_fails(monkeypatch, dropped):
    rule = trim.closes_switch
    monkeypatch.setattr(trim, "closes_switch", lambda before, after: rule(before, after) and (before, after) != dropped)
    with pytest.raises(TrimError, match=rf"code {dropped[1]} \((search|final)\): reading vbn failed: code {dropped[1]}: "
                                        "vbn read with the gate rail low"):
        run("clean_die")


def test_procedure_without_any_pulse_fails(monkeypatch):
    monkeypatch.setattr(trim.Station, "prepare", lambda station, where: None)
    # the power-up ends with the rail below vdd, so the first code needs its pulse too
    with pytest.raises(TrimError, match=r"code 16 \(search\): reading vbn failed: code 16: vbn read with the gate rail low"):
        run("clean_die")


def test_failed_pulse_names_the_reading():
    class Stuck(Recorded):
        def pulse_power_down(self):
            raise RuntimeError("pd driver stuck low")

    with pytest.raises(TrimError, match=r"code 16 \(search\): pulsing pd failed: pd driver stuck low"):
        trim.trim(Stuck("clean_die"))


# design review cases

def test_stale_vbn_raises():
    with pytest.raises(TrimError, match=r"code 8 \(search\): vbn of 0\.81000 V is within 0\.2 mV of vbn at code 16"):
        run("stale_vbn")


def test_glitch_at_code_20_raises():
    # the search's high reading at code 20 is checked against the final reading at code 19, so the die is refused instead of kept at 19
    with pytest.raises(TrimError, match=r"not monotonic.*code 20 \(search\) reads 101\.02\d uS, not below code 19 \(final\) at 99\.19\d uS"):
        run("glitch_code20")


def test_die_above_range_raises():
    with pytest.raises(TrimError, match=r"code 31 \(final\): kept gm of 104\.0\d\d uS .* outside the trim range"):
        run("high_die")


def test_die_below_range_raises():
    instrument = Recorded("low_die")
    with pytest.raises(TrimError, match=r"code 0 \(final\): kept gm of 96\.0\d\d uS"):
        trim.trim(instrument)
    assert instrument.codes[-3:] == [0, 0, 1]


def test_finite_meter_is_refused():
    with pytest.raises(TrimError, match=r"code 16 \(search\): reading vbn drew 75 nA"):
        run("finite_meter")


def test_finite_meter_would_read_gm_low(monkeypatch):
    monkeypatch.setattr(trim, "READ_CURRENT_LIMIT", math.inf)
    loaded = trim.read(RecordedInstrument("finite_meter"), 19)
    clean = trim.read(RecordedInstrument("clean_die"), 19)
    assert loaded.gm / clean.gm - 1 == pytest.approx(-500e-6 * 9e-3 / 100.3e-6, rel=1e-3)


# garbled and failing readings

@pytest.mark.parametrize("name, message", [
    ("garbled_nan", r"code 24 \(search\): td current at tg = 0\.8113\d V is not finite"),
    ("garbled_negative", r"code 20 \(search\): td current at tg = 0\.8125\d V is not positive"),
    ("garbled_missing", r"code 18 \(search\): td current holds 2 readings, 3 expected"),
    ("garbled_missing_code", r"code 20 \(search\): reading vbn failed: no recorded reading for code 20"),
    ("garbled_order", r"not monotonic.*code 19 \(search\) reads 101\.85\d uS, not below code 18 \(search\) at 100\.300 uS"),
    ("garbled_step", r"code 24 \(search\): the tg step from 0\.8063\d to 0\.8113\d V did not raise the td current"),
    ("low_gm", r"code 16 \(search\): gm of 40\.000 uS lies outside 50 to 200 uS"),
    ("repeat_spread", r"code 19: the two final gm readings \(100\.300 and 100\.80\d uS\) differ by 0\.50%"),
    ("law_departure", r"code 18 \(final\): gm of 102\.87\d uS departs \+0\.8\d% from the fitted law"),
])
def test_bad_readings_raise(name, message):
    with pytest.raises(TrimError, match=message):
        run(name)


def test_force_read_back_far_from_request_raises():
    class Drifting(Recorded):
        def force_tg(self, volts):
            tg, td = super().force_tg(volts)
            return [tg[0], tg[1] + 2e-3, tg[2]], td

    with pytest.raises(TrimError, match=r"code 16 \(search\): tg read back 0\.8\d+ V when forced to"):
        trim.trim(Drifting("clean_die"))


def test_reading_that_is_not_a_number_raises():
    class Text(Recorded):
        def read_vbn(self):
            return "0.81", 0.0

    with pytest.raises(TrimError, match=r"code 16 \(search\): vbn is not a number \(got '0\.81'\)"):
        trim.trim(Text("clean_die"))


# low-power range

@pytest.mark.parametrize("name, message", [
    ("low_power_high", r"code 19 \(low power\): gm with lp high of 55\.00\d uS lies \+5\.7\d% from 52 uS \(limit 5%\)"),
    ("low_power_half", r"code 19 \(low power\): gm with lp high of 26\.15\d uS lies -49\.7\d% from 52 uS \(limit 5%\)"),
])
def test_low_power_gm_outside_its_band_raises(name, message):
    instrument = Recorded(name)
    station = trim.Station(instrument)
    with pytest.raises(LowPowerBandError, match=message) as caught:
        trim.trim(station)
    assert caught.value.result.code == 19
    assert caught.value.result.gm == pytest.approx(100.3e-6, rel=1e-3)
    assert not station.low_power


@pytest.mark.parametrize("name, message", [
    ("low_power_garbled", r"code 19 \(low power\): td current at tg = 0\.7\d+ V is not finite"),
    ("low_power_missing", r"code 19 \(low power\): reading vbn failed: no recorded reading for code 19"),
])
def test_bad_low_power_reading_raises(name, message):
    instrument = Recorded(name)
    station = trim.Station(instrument)
    with pytest.raises(TrimError, match=message) as caught:
        trim.trim(station)
    assert not isinstance(caught.value, LowPowerBandError)
    assert not station.low_power


def test_instrument_without_lp_control_raises():
    with pytest.raises(TrimError, match=r"code 19 \(low power\): setting lp high failed"):
        trim.trim(RecordedInstrument("clean_die"))


def test_low_power_band_edges():
    inside = [52.0e-6 * 0.951, 52.0e-6 * 1.049]
    outside = [52.0e-6 * 0.949, 52.0e-6 * 1.051, 104.0e-6, 26.0e-6]
    for gm in inside:
        trim.check_low_power(reading(19, gm, "low power"))
    for gm in outside:
        with pytest.raises(TrimError, match="lies"):
            trim.check_low_power(reading(19, gm, "low power"))


def test_bare_instrument_is_left_with_lp_low():
    instrument = Recorded("clean_die")
    trim.trim(instrument)
    assert instrument.levels == [True, False]
    trim.read_low_power(instrument, 19)
    assert instrument.levels == [True, False, True, False]
    assert instrument.readings is instrument.normal


def test_normal_window_still_refuses_a_low_power_gm():
    instrument = Recorded("low_power_half")
    instrument.set_low_power(True)
    with pytest.raises(TrimError, match=r"code 19 \(final\): gm of 26\.1\d\d uS lies outside 50 to 200 uS"):
        trim.read(instrument, 19, "final")


# formulas

def test_gm_of_linear_device():
    conductance, offset = 123.4e-6, 0.7
    volts = [0.795, 0.8003, 0.8051]
    amps = [conductance * (value - offset) for value in volts]
    assert trim.transconductance(volts, amps) == pytest.approx(conductance, rel=1e-12)
    assert trim.transconductance(volts[::-1], amps[::-1]) == pytest.approx(conductance, rel=1e-12)


def test_gm_uses_read_back_voltages():
    instrument = RecordedInstrument("clean_die")
    result = trim.read(instrument, 19)
    assert result.tg[2] - result.tg[0] == pytest.approx(9.9e-3, rel=1e-6)
    assert result.gm == pytest.approx(100.3e-6, rel=1e-6)


def test_law_fit_on_exact_data():
    codes = list(range(3, 30, 2))
    gms = [trim.law(code, 101.2e-6, 1.07) for code in codes]
    gain, exponent = trim.fit_law(codes, gms)
    assert gain == pytest.approx(101.2e-6, rel=1e-9)
    assert exponent == pytest.approx(1.07, rel=1e-9)


def test_law_fit_needs_two_codes():
    with pytest.raises(TrimError, match="two codes"):
        trim.fit_law([19, 19], [100e-6, 100e-6])


def test_ladder_law():
    assert trim.resistance(31) / trim.resistance(0) == pytest.approx(1.25 / 0.75, rel=1e-12)
    assert trim.resistance(16) - trim.resistance(15) == pytest.approx(trim.resistance(1) - trim.resistance(0), rel=1e-12)
    assert trim.resistance(17) / trim.resistance(16) - 1 == pytest.approx(0.016, abs=0.0005)
    assert trim.law(16, 100e-6, 1.3) == pytest.approx(100e-6, rel=1e-12)
    assert trim.law(31, 100e-6, 1.0) == pytest.approx(100e-6 * trim.resistance(16) / trim.resistance(31), rel=1e-12)


# choices in both orders

@pytest.mark.parametrize("candidates, code", [
    ([(18, 101.0e-6), (19, 99.5e-6)], 19),
    ([(18, 100.4e-6), (19, 99.5e-6)], 18),
    ([(18, 100.5e-6), (19, 99.5e-6)], 18),
])
def test_nearest_in_both_orders(candidates, code):
    assert trim.nearest(candidates)[0] == code
    assert trim.nearest(candidates[::-1])[0] == code


def test_monotonic_check_names_the_pair_in_both_orders():
    readings = [reading(17, 101.6e-6), reading(18, 100.0e-6), reading(19, 100.2e-6)]
    for ordered in (readings, readings[::-1]):
        with pytest.raises(TrimError, match=r"code 19 \(final\) reads 100\.200 uS, not below code 18 \(final\) at 100\.000 uS"):
            trim.check_monotonic(ordered)
    trim.check_monotonic([reading(17, 101.6e-6), reading(18, 100.0e-6), reading(19, 98.4e-6)])


def test_law_check_names_the_worst_reading_in_both_orders():
    codes = [14, 15, 16, 17, 18, 19, 20]
    gms = {code: trim.law(code, 100e-6, 1.0) for code in codes}
    gms[15] *= 1.006
    gms[19] *= 0.990
    readings = [reading(code, gm) for code, gm in gms.items()]
    for ordered in (readings, readings[::-1]):
        with pytest.raises(TrimError, match=r"code 19 \(final\).*departs -0\.\d\d%"):
            trim.check_law(ordered)


def test_repeat_check_in_both_orders():
    for first, second in ((100.0e-6, 100.35e-6), (100.35e-6, 100.0e-6)):
        with pytest.raises(TrimError, match=r"code 19: .* differ by 0\.35%"):
            trim.check_repeat(reading(19, first), reading(19, second))
    trim.check_repeat(reading(19, 100.0e-6), reading(19, 100.25e-6))


def test_code_outside_range_raises():
    with pytest.raises(TrimError, match="code 32 lies outside 0 to 31"):
        trim.read(RecordedInstrument("clean_die"), 32)
