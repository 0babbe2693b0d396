# ------------------------------------------------------------------------------
# test_trim_decisions.py    decision windows, strobe levels and verdicts
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import trim_decisions as td  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 10e-12


def square(t, period, high_from, high_to):
    """1 while (t mod period) lies in [high_from, high_to), else 0."""
    phase = np.mod(t, period)
    return ((phase >= high_from) & (phase < high_to)).astype(float)


def synthetic(levels_mv, readings, phase=td.PH_SCALE, tap=7, scale=5, code=10, strobes=5, tone_mv=0.0):
    """One trim_clk window over a 50 MHz clock, with det - detref stepping at each strobe.

    The clock rises at 5 ns + k 20 ns and falls 10 ns later. trim_clk is high
    from 42 ns, so its strobes fall at 55, 75, 95, ... ns. det - detref holds
    levels_mv[k] over the 2 ns before strobe k, with a 4 GHz tone of tone_mv
    on det that a one-period average removes.
    """
    t = np.arange(0, 200e-9, STEP)
    clk = VDD * square(t, 20e-9, 5e-9, 15e-9)
    falls = [55e-9 + 20e-9 * k for k in range(strobes)]
    trim_clk = VDD * ((t > 42e-9) & (t < falls[-1] + 7e-9)).astype(float)
    ref = np.full_like(t, 0.6)
    det = ref.copy() + 0.0
    cmp = np.zeros_like(t)
    for k, fall in enumerate(falls):
        det[(t > fall - 2e-9) & (t <= fall + 1e-9)] += levels_mv[k] * 1e-3
        cmp[(t > fall + 2e-9) & (t <= fall + 20e-9)] = VDD * readings[k]
    det += tone_mv * 1e-3 * np.sin(2 * np.pi * 4e9 * t)
    traces = {"xtop.xcore.det": det, "xtop.xcore.detref": ref, "clk": clk, "xtop.trim_clk": trim_clk,
              "xtop.cmp_trim": cmp}
    for bit in range(3):
        traces[f"xtop.phase{bit}"] = np.full_like(t, VDD * ((phase >> bit) & 1))
        traces[f"xtop.tap{bit}"] = np.full_like(t, VDD * ((tap >> bit) & 1))
    for bit in range(4):
        traces[f"xtop.sc{bit}"] = np.full_like(t, VDD * ((scale >> bit) & 1))
        traces[f"xtop.d{28 + bit}"] = np.full_like(t, VDD * ((code >> bit) & 1))
    return t, traces


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_window_reads_levels_codes_and_readings():
    levels = [-6.0, -3.0, -1.0, 0.5, 2.0]
    t, traces = synthetic(levels, [0, 0, 0, 1, 1], scale=5, code=10, tone_mv=3.0)
    (window,) = td.windows(t, traces, VDD)
    assert window["kind"] == "scale"
    assert window["scale"] == 5 and window["code"] == 10
    assert window["levels"] == pytest.approx(levels, abs=0.05)
    assert window["readings"] == [0, 0, 0, 1, 1]


def test_window_kinds():
    t, traces = synthetic([1] * 5, [1] * 5, phase=td.PH_TRIM, tap=7, code=3)
    assert td.windows(t, traces, VDD)[0]["kind"] == "tap 7"
    t, traces = synthetic([1] * 5, [1] * 5, phase=td.PH_TRIM, tap=6, code=3)
    assert td.windows(t, traces, VDD)[0]["kind"] == "probe"


def test_window_with_four_strobes_fails():
    t, traces = synthetic([1] * 4, [1] * 4, strobes=4)
    with pytest.raises(MeasureError, match="4 strobes"):
        td.windows(t, traces, VDD)


def test_record_without_window_fails():
    t, traces = synthetic([1] * 5, [1] * 5)
    traces["xtop.trim_clk"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="no trim_clk window"):
        td.windows(t, traces, VDD)


def test_edges_rising_and_falling():
    t = np.arange(0, 100e-9, 1e-9)
    v = VDD * square(t, 40e-9, 10e-9, 30e-9)
    assert td.edges(t, v, VDD / 2, True) == pytest.approx([9.5e-9, 49.5e-9, 89.5e-9])
    assert td.edges(t, v, VDD / 2, False) == pytest.approx([29.5e-9, 69.5e-9])


def test_mean_over_known_ramp():
    t = np.linspace(0, 10e-9, 101)
    assert td.mean_over(t, 2 * t / 1e-9, 2e-9, 6e-9) == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        td.mean_over(t, t, 5e-9, 11e-9)


def test_longest_step_counts_only_under_the_tone():
    t = np.concatenate((np.arange(0, 100e-9, 1e-9), 100e-9 + np.arange(1, 1001) * 10e-12))
    phase2 = np.where(t >= 100e-9, VDD, 0.0)
    assert td.longest_step(t, phase2, VDD / 2) == pytest.approx(10e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        td.longest_step(t, np.zeros_like(t), VDD / 2)


# ------------------------------------------------------------------------------
# Held runs and verdicts
# ------------------------------------------------------------------------------

def test_parse_held_mean_drift_and_reading():
    text = ("held 315 1.00 1\nheld 335 1.01 1\nheld 355 1.02 1\nheld 375 1.00 1\nheld 395 1.03 1\n"
            "trim_settled finished\n")
    assert td.parse_held(text) == (pytest.approx(1.012), True, True)
    low = text.replace(" 1\n", " 0\n")
    assert td.parse_held(low) == (pytest.approx(1.012), False, True)
    moving = text.replace("held 315 1.00", "held 315 1.20")
    with pytest.raises(MeasureError, match="move by more than 0.05"):
        td.parse_held(moving)
    with pytest.raises(MeasureError, match="4 finite reads"):
        td.parse_held("\n".join(text.splitlines()[1:]))
    with pytest.raises(MeasureError, match="not a number"):
        td.parse_held(text.replace("held 335 1.01", "held 335 x"))
    with pytest.raises(MeasureError, match="not 0 or 1"):
        td.parse_held(text.replace("1.02 1", "1.02 0.5"))


def test_parse_held_mixed_readings_at_threshold():
    # the slow_cold case: one reading above moves the next read by its kickback
    text = "held 315 0.244 0\nheld 335 0.272 1\nheld 355 -0.043 0\nheld 375 0.177 0\nheld 395 0.233 0\n"
    level, above, unanimous = td.parse_held(text)
    assert level == pytest.approx(0.1766, abs=1e-4)
    assert (above, unanimous) == (False, False)
    with pytest.raises(MeasureError, match="move by more than 0.5"):
        td.parse_held(text.replace("-0.043 0", "-0.643 0"))


def test_judge_both_ways():
    above = {"readings": [1, 1, 1, 0, 0]}
    below = {"readings": [0, 0, 1, 1, 0]}
    assert td.judge(above, True) == (True, "right")
    assert td.judge(above, False) == (True, "wrong")
    assert td.judge(below, False) == (False, "right")
    assert td.judge(below, True) == (False, "wrong")
    assert td.judge(below, True, unanimous=False) == (False, "threshold")
    assert td.judge(above, True, unanimous=False) == (True, "right")


def test_table_marks_wrong_decision():
    decisions = [{"kind": "scale", "scale": 2, "code": 10, "levels": [-6.2, -3.2, -1.2, 0.0, 0.8],
                  "readings": [0, 0, 0, 0, 1], "settled": 2.0, "settled_above": True, "unanimous": True},
                 {"kind": "scale", "scale": 1, "code": 10, "levels": [4.5, 6.8, 7.8, 8.4, 8.9],
                  "readings": [1, 1, 1, 1, 1], "settled": 9.2, "settled_above": True, "unanimous": True},
                 {"kind": "tap 7", "scale": 4, "code": 9, "levels": [0.1, 0.2, 0.2, 0.2, 0.2],
                  "readings": [1, 1, 1, 0, 1], "settled": 0.18, "settled_above": False, "unanimous": False}]
    lines = td.table(decisions).splitlines()
    assert "| wrong |" in lines[2] and "| below |" in lines[2]
    assert "| right |" in lines[3] and "| above |" in lines[3]
    assert "below (mixed) | threshold |" in lines[4]


def test_parse_codes():
    text = "calibration codes zq 22 lq 29 reference scale 1 tap 7 found 0 threshold 1\n" \
           "far_end_codes lqf 26 lqr 27\n"
    assert td.parse_codes(text) == {"zq": 22, "lq": 29, "lqf": 26, "lqr": 27}
    with pytest.raises(MeasureError):
        td.parse_codes(text.splitlines()[0])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_trim_deck_holds_step_and_records():
    text = td.trim_deck((ROOT / "benches" / "trim.sp").read_text(), "/h.spice", "/n.spice", ROOT, 9.5)
    assert "tran 9.5p 4.6u 0 9.5p" in text
    assert "tran 20p" not in text
    assert ".include /h.spice\n.include /n.spice\n" in text
    assert "wrdata trim_traces.dat v(xtop.xcore.det) v(xtop.xcore.detref)" in text
    assert text.index("trim_run finished") < text.index(".endc")


def test_trim_deck_refuses_a_changed_analysis():
    text = (ROOT / "benches" / "trim.sp").read_text().replace("tran 20p 4.6u 0 0.1n", "tran 20p 4.6u")
    with pytest.raises(MeasureError, match="0 'tran 20p STOP 0 0.1n' lines"):
        td.trim_deck(text, "/h", "/n", ROOT)


def test_hold_sources_sets_codes_and_drops_clock():
    controls = (ROOT / "benches" / "controls.spice").read_text()
    levels = td._held_lines(scale=2, code=6)
    text = td.hold_sources(controls, levels)
    assert "vclk" not in text
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("v")}
    assert lines["vsc1"][2] == "hi" and lines["vsc0"][2] == "0" and lines["vsc2"][2] == "0"
    assert [lines[f"vd{bit}"][2] for bit in range(28, 32)] == ["0", "hi", "hi", "0"]
    assert lines["vd3"][2] == "hi" and lines["vd0"][2] == "0"
    assert lines["ven7"][2] == "hi" and lines["ven6"][2] == "0"
    assert lines["vtrmc"][2] == "hi" and lines["vdeten"][2] == "hi"
    with pytest.raises(MeasureError, match="no source for nosuch"):
        td.hold_sources(controls, {"nosuch": 1})


def test_settled_fields_read_last_edges():
    fields = td.settled_fields("/c.spice", 10, 410)
    assert fields["READS"] == "315 335 355 375 395"
    assert fields["STOP_NS"] == 410
