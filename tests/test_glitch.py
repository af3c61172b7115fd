from pathlib import Path

import pytest

from standin import run_on_standin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "glitch.sp"
STARTS = [14, 26, 38, 50, 62, 74, 86, 98, 110, 122]


def flag(stalled=(), filtered=()):
    """bias_ok up at 4 us, down 10 ns after each pulse starts and up again 3 us later."""
    points = [(0, 0), (4, 0), (4.01, 1)]
    for number, start in enumerate(STARTS, 1):
        if number in filtered:
            continue
        points += [(start + 0.01, 1), (start + 0.02, 0)]
        if number in stalled:
            points += [(start + 11.9, 0)]
        else:
            points += [(start + 3, 0), (start + 3.01, 1)]
    return " ".join(f"{time}u {value}" for time, value in points)


def output(late=None, level=5.5, filtered=(), lost=(), bump=()):
    """5 uA, off from 10 ns after each pulse for 2 us; after pulse late it is at level uA
    until 4 us after the start; after a pulse in lost it never returns; bump is a
    (from, to, level) step of its own."""
    points = [(0, 0), (2, 0), (2.5, 5)]
    if bump:
        start, stop, height = bump
        points += [(start, 5), (start + 0.01, height), (stop, height), (stop + 0.01, 5)]
    for number, start in enumerate(STARTS, 1):
        if number in filtered:
            continue
        points += [(start + 0.01, 5), (start + 0.02, 0)]
        if number in lost:
            points += [(start + 11.9, 0), (start + 11.91, 0)]
            continue
        if number == late:
            points += [(start + 2, 0), (start + 2.01, level), (start + 4, level), (start + 4.01, 5)]
        else:
            points += [(start + 2, 0), (start + 2.01, 5)]
    return " ".join(f"{time}u {value}u" for time, value in sorted(points))


def run(tmp_path, flag_text, odd_text, lp=0, out_text=None):
    return run_on_standin(DECK, tmp_path, flag_text, out_text or output(), odd_text, lp)


@pytest.mark.parametrize("lp", [0, 1])
def test_known_answers(tmp_path, lp):
    figures, _ = run(tmp_path, flag(), output(late=7), lp)
    assert figures["time_us"] == pytest.approx(4.0 - 0.001, abs=0.02)
    assert figures["error_pct"] == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("late", [2, 9])
def test_worst_pulse_in_either_order(tmp_path, late):
    figures, _ = run(tmp_path, flag(), output(late=late, level=5.25))
    assert figures["time_us"] == pytest.approx(4.0, abs=0.02)
    assert figures["error_pct"] == pytest.approx(5, rel=0.01)


def test_filtered_pulse_counts_the_whole_window(tmp_path):
    figures, _ = run(tmp_path, flag(filtered=(3,)), output(filtered=(3,), bump=(39, 40, 5.25)),
                     out_text=output(filtered=(3,)))
    assert figures["error_pct"] == pytest.approx(5, rel=0.01)
    assert figures["time_us"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("flag_text, odd_text", [
    (flag(stalled=(4,)), output(lost=(4,))),
    (flag(stalled=(8,)), output()),
    (flag(), output(lost=(6,))),
])
def test_stalled_core_prints_no_figure(tmp_path, flag_text, odd_text):
    figures, text = run(tmp_path, flag_text, odd_text)
    assert not {"time_us", "error_pct"} & set(figures)
    assert "glitch: 1 pulses leave bias_ok low or an output outside 2 %, no figures" in text
