from pathlib import Path

import pytest

from standin import run_on_standin

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "range_change.sp"

# 5 ua, then 2.2 ua from 20.1 us and 2 ua from 24 us, 5 ua from 40.1 us, 2 ua from 60.1 us
OUT = "0 0 2u 0 2.5u 5u 20.1u 5u 20.11u 2.2u 24u 2.2u 24.01u 2u 40.1u 2u 40.11u 5u 60.1u 5u 60.11u 2u"
LATE = OUT.replace("60.11u 2u", "60.11u 2.1u 62.5u 2.1u 62.51u 2u")

# up at 4 us, down 50, 80 and 30 ns after the edges at 20, 40 and 60 us, up again at 23, 42 and 63 us
FLAG = ("0 0 4u 0 4.01u 1 20.05u 1 20.06u 0 23u 0 23.01u 1 40.08u 1 40.09u 0 42u 0 42.01u 1 "
        "60.03u 1 60.04u 0 63u 0 63.01u 1")


def run(tmp_path, flag, lp=0):
    return run_on_standin(DECK, tmp_path, flag, OUT, LATE, lp)


@pytest.mark.parametrize("lp", [0, 1])
def test_known_answers(tmp_path, lp):
    figures, _ = run(tmp_path, FLAG, lp)
    assert figures["rises"] == 3
    assert figures["error_pct"] == pytest.approx(10, rel=0.01)
    assert figures["fall_ns"] == pytest.approx(80, abs=5)
    assert figures["time_us"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("flag, missing", [
    ("0 0 4u 0 4.01u 1 20.05u 1 20.06u 0 23u 0 23.01u 1 40.08u 1 40.09u 0", 3),
    (FLAG.replace("60.03u 1 60.04u 0", "59.9u 1 59.91u 0"), 1),
    (FLAG.replace("0 0 4u 0 4.01u 1 20.05u 1", "0 0 20.05u 0"), 2),
])
def test_missing_event_prints_no_figure(tmp_path, flag, missing):
    figures, text = run(tmp_path, flag)
    assert not {"error_pct", "fall_ns", "time_us"} & set(figures)
    assert f"range_change: {missing} flag or lp events not found" in text


def test_extra_rise_is_counted(tmp_path):
    figures, _ = run(tmp_path, FLAG.replace("23u 0 23.01u 1", "23u 0 23.01u 1 23.5u 1 23.51u 0 23.6u 0 23.61u 1"))
    assert figures["rises"] == 4
