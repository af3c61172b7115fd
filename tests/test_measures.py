import math

import numpy as np
import pytest

from fosgami.measures import MeasureError, Step, band_edge, crossing, ripple_per_volt, step_response, worst


# crossing

def ramp():
    times = np.linspace(0, 10e-6, 101)
    return times, np.clip((times - 4e-6) / 2e-6, 0, 1) * 3.3


def test_crossing_of_a_rising_ramp():
    times, values = ramp()
    assert crossing(times, values, 1.65) == pytest.approx(5e-6, abs=1e-12)


def test_crossing_ignores_the_other_edge():
    times, values = ramp()
    values = np.concatenate([values, values[::-1]])
    times = np.linspace(0, 20e-6, len(values))
    rise = crossing(times, values, 1.65)
    fall = crossing(times, values, 1.65, rising=False)
    assert rise < 10e-6 < fall
    assert fall == pytest.approx(20e-6 - rise, rel=1e-3)


def test_crossing_after_a_time():
    times = np.linspace(0, 4, 401)
    values = np.sin(2 * math.pi * times)
    assert crossing(times, values, 0.0, after=1.2) == pytest.approx(2.0, abs=1e-9)


def test_crossing_without_an_event_fails():
    times, values = ramp()
    with pytest.raises(MeasureError, match="no fall"):
        crossing(times, values, 1.65, rising=False)
    with pytest.raises(MeasureError, match="no rise"):
        crossing(times, values, 4.0)


@pytest.mark.parametrize("times, values", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 2], [0, float("nan"), 2]),
    ([0], [1]),
    ([], []),
    ([0, 1, 2], ["0", "one", "2"]),
])
def test_crossing_refuses_garbled_traces(times, values):
    with pytest.raises(MeasureError):
        crossing(times, values, 0.5)


# compliance

def source(volts, vdd=3.3, nominal=5e-6, dropout=0.7):
    """A source that holds 5 uA with 0.1 %/V of slope and falls linearly over the last 0.2 V before vdd - dropout + 0.2."""
    volts = np.asarray(volts)
    flat = nominal * (1 - 0.001 * (volts - 1.65))
    knee = vdd - dropout
    return np.where(volts < knee, flat, flat * np.clip(1 - (volts - knee) / 0.5, 0, None))


def test_source_edge_known_answer():
    volts = np.linspace(0, 3.3, 331)
    edge, nominal = band_edge(volts, source(volts), 1.65)
    assert nominal == pytest.approx(5e-6)
    # 2 % of the ramp's 0.5 V, less the small slope, above the knee at 2.6 V
    assert edge == pytest.approx(2.6 + 0.01, abs=2e-3)


def test_sink_edge_known_answer():
    volts = np.linspace(0, 3.3, 331)
    amps = 5e-6 * np.clip(volts / 0.5, 0, 1)
    edge, nominal = band_edge(volts, amps, 1.65, upward=False)
    assert nominal == pytest.approx(5e-6)
    assert edge == pytest.approx(0.49, abs=1e-6)


def test_band_is_a_fraction_and_scales_the_edge():
    volts = np.linspace(0, 3.3, 331)
    amps = 5e-6 * np.clip(volts / 0.5, 0, 1)
    assert band_edge(volts, amps, 1.65, band=0.04, upward=False)[0] == pytest.approx(0.48, abs=1e-6)


def test_edge_taken_where_the_current_rises_out_of_the_band():
    volts = np.linspace(0, 3.3, 331)
    amps = 5e-6 * (1 + np.clip(volts - 3.0, 0, None))
    assert band_edge(volts, amps, 1.65)[0] == pytest.approx(3.02, abs=1e-6)


def test_edge_without_an_exit_fails():
    volts = np.linspace(0, 3.3, 331)
    amps = np.full_like(volts, 5e-6)
    with pytest.raises(MeasureError, match="stays within"):
        band_edge(volts, amps, 1.65)
    with pytest.raises(MeasureError, match="stays within"):
        band_edge(volts, amps, 1.65, upward=False)


def test_edge_refuses_a_reference_outside_the_band_or_sweep():
    volts = np.linspace(0, 3.3, 331)
    with pytest.raises(MeasureError, match="outside the sweep"):
        band_edge(volts, source(volts), 3.5)
    with pytest.raises(MeasureError, match="not positive"):
        band_edge(volts, -source(volts), 1.65)


@pytest.mark.parametrize("volts, amps", [
    ([0, 1, 2, 3], [5e-6, 5e-6, 5e-6]),
    ([0, 2, 1, 3], [5e-6, 5e-6, 5e-6, 0]),
    ([0, 1, 2, 3], [5e-6, float("inf"), 5e-6, 0]),
    ([0, 1, 2, 3], [5e-6, None, 5e-6, 0]),
])
def test_edge_refuses_garbled_sweeps(volts, amps):
    with pytest.raises(MeasureError):
        band_edge(volts, amps, 1.5)


# supply step

def stepped(final=1.005, peak=0.03, tau=1e-6, edge=30e-6, end=70e-6):
    times = np.linspace(0, end, 7001)
    after = np.clip(times - edge, 0, None)
    values = 5e-6 * np.where(times < edge, 1.0, final + peak * np.exp(-after / tau))
    return times, values


def test_step_known_answer():
    times, values = stepped()
    step = step_response(times, values, 30e-6, 70e-6)
    assert step.reference == pytest.approx(5e-6)
    assert step.final == pytest.approx(5.025e-6, rel=1e-4)
    assert step.deviation_pct == pytest.approx(3.5, abs=0.05)
    # 5.025 * (1 + 0.03 e^-t/tau / 1.005) leaves 0.5 % at t = tau ln(0.03 / (1.005 * 0.005))
    assert step.settle == pytest.approx(1e-6 * math.log(0.03 / (1.005 * 0.005)), abs=0.02e-6)


def test_step_keeps_the_sign_of_a_dip():
    times, values = stepped(final=0.995, peak=-0.03)
    step = step_response(times, values, 30e-6, 70e-6)
    assert step.deviation_pct == pytest.approx(-3.5, abs=0.05)


def test_step_that_never_leaves_the_band():
    times, values = stepped(final=1.001, peak=0.002)
    step = step_response(times, values, 30e-6, 70e-6)
    assert step.settle is None
    assert step.deviation_pct == pytest.approx(0.3, abs=0.01)


def test_step_still_drifting_at_the_end_fails():
    times, values = stepped()
    values = values * (1 + 0.0025 * np.clip(times - 30e-6, 0, None) / 1e-6)
    with pytest.raises(MeasureError, match="still moving"):
        step_response(times, values, 30e-6, 70e-6)


def test_step_still_ringing_at_the_end_fails():
    times, values = stepped()
    values = values * (1 + 0.01 * np.cos(2 * math.pi * (times - 70e-6) / 1e-6))
    with pytest.raises(MeasureError, match="still"):
        step_response(times, values, 30e-6, 70e-6)


@pytest.mark.parametrize("edge, end", [(1e-6, 70e-6), (30e-6, 80e-6), (30e-6, 31e-6)])
def test_step_window_outside_the_trace_fails(edge, end):
    times, values = stepped()
    with pytest.raises(MeasureError):
        step_response(times, values, edge, end)


def test_step_refuses_a_garbled_trace():
    times, values = stepped()
    values[4000] = float("nan")
    with pytest.raises(MeasureError):
        step_response(times, values, 30e-6, 70e-6)
    with pytest.raises(MeasureError):
        step_response(times[:-1], values, 30e-6, 70e-6)


# worst pick

def test_worst_in_both_orders():
    small = Step(5e-6, 5e-6, -0.4, 1e-6)
    large = Step(5e-6, 5e-6, 2.5, 3e-6)
    negative = Step(5e-6, 5e-6, -3.0, 0.5e-6)
    for items in ([small, large], [large, small]):
        assert worst(items, lambda step: abs(step.deviation_pct)) is large
        assert worst(items, lambda step: step.settle) is large
    for items in ([large, negative], [negative, large]):
        assert worst(items, lambda step: abs(step.deviation_pct)) is negative
        assert worst(items, lambda step: step.settle) is large


def test_worst_compliance_in_both_orders():
    edges = {"tt": 2.71, "ss_cold": 2.05, "ff_hot": 2.98}
    vdd = {"tt": 3.3, "ss_cold": 2.7, "ff_hot": 3.6}
    for order in (["tt", "ss_cold", "ff_hot"], ["ff_hot", "ss_cold", "tt"]):
        assert worst(order, lambda corner: vdd[corner] - edges[corner]) == "ss_cold"
        assert worst(order, lambda corner: -edges[corner]) == "ss_cold"


@pytest.mark.parametrize("keys", [[], [1.0, None], [1.0, float("nan")]])
def test_worst_refuses_missing_figures(keys):
    with pytest.raises(MeasureError):
        worst(keys, lambda value: value)


def sine_trace(amplitude, supply_amplitude, frequency=1e5, periods=3, points=3000, phase=0.0):
    times = np.linspace(0, periods / frequency, points)
    supply = 3.3 + supply_amplitude * np.sin(2 * np.pi * frequency * times)
    values = 5e-6 * (1 + amplitude * np.sin(2 * np.pi * frequency * times + phase))
    return times, values, supply


def test_ripple_known_answer():
    # 1 % of 5 uA against 50 mV of amplitude is 0.2 per volt, whatever the phase
    times, values, supply = sine_trace(0.01, 0.05, phase=1.0)
    assert ripple_per_volt(times, values, supply, 0.0, times[-1]) == pytest.approx(0.2, rel=2e-3)
    times, values, supply = sine_trace(0.02, 0.05)
    assert ripple_per_volt(times, values, supply, 0.0, times[-1]) == pytest.approx(0.4, rel=2e-3)


def test_ripple_reads_only_its_window():
    times, values, supply = sine_trace(0.01, 0.05, periods=4)
    values = np.where(times < 1e-5, 10e-6, values)
    assert ripple_per_volt(times, values, supply, 1.5e-5, 3.5e-5) == pytest.approx(0.2, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(-1e-6, 2e-5), (1e-5, 1e-3), (2e-5, 1e-5)])
def test_ripple_window_outside_the_trace_fails(start, stop):
    times, values, supply = sine_trace(0.01, 0.05)
    with pytest.raises(MeasureError):
        ripple_per_volt(times, values, supply, start, stop)


def test_ripple_refuses_a_dead_output_or_quiet_supply():
    times, values, supply = sine_trace(0.01, 0.05)
    with pytest.raises(MeasureError, match="not positive"):
        ripple_per_volt(times, -values, supply, 0.0, times[-1])
    with pytest.raises(MeasureError, match="does not move"):
        ripple_per_volt(times, values, np.full_like(times, 3.3), 0.0, times[-1])


def test_ripple_refuses_garbled_traces():
    times, values, supply = sine_trace(0.01, 0.05)
    with pytest.raises(MeasureError):
        ripple_per_volt(times, values[:-1], supply, 0.0, times[-1])
    values[5] = np.nan
    with pytest.raises(MeasureError):
        ripple_per_volt(times, values, supply, 0.0, times[-1])
