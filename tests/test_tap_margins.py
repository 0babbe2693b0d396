# ------------------------------------------------------------------------------
# test_tap_margins.py    chain codes, deck set-up and tables of tap_margins
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import tap_margins as tm  # noqa: E402
from tap_margins import RunError  # noqa: E402

DEFAULT_CODES = {"zq": 14, "lq": 18, "lqf": 14, "lqr": 14}


def bench_figures():
    return tm.parse_figures((CASES / "tap_margins_tt.log").read_text())


# ------------------------------------------------------------------------------
# Chain codes
# ------------------------------------------------------------------------------

def test_codes_from_chain_log():
    codes = tm.calibration_codes((CASES / "tap_margins_chain.log").read_text())
    assert codes == {"zq": 13, "lq": 19, "lqf": 13, "lqr": 13}


@pytest.mark.parametrize("text, message", [
    ("cal_zq = 13\ncal_lq = 19\ncal_lqf = 13\n", "cal_lqr lines"),
    ("cal_zq = 13\ncal_zq = 14\ncal_lq = 19\ncal_lqf = 13\ncal_lqr = 13\n", "2 cal_zq lines"),
    ("cal_zq = high\ncal_lq = 19\ncal_lqf = 13\ncal_lqr = 13\n", "not a number"),
    ("cal_zq = 13.5\ncal_lq = 19\ncal_lqf = 13\ncal_lqr = 13\n", "not a code"),
    ("cal_zq = 32\ncal_lq = 19\ncal_lqf = 13\ncal_lqr = 13\n", "not a code"),
])
def test_bad_chain_log_fails(text, message):
    with pytest.raises(RunError, match=message):
        tm.calibration_codes(text)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_corner_deck_sets_header_and_codes():
    deck = tm.corner_deck(tm.DECK.read_text(), "/x/header_slow_hot.spice", {"zq": 24, "lq": 3, "lqf": 26, "lqr": 0})
    assert ".include /x/header_slow_hot.spice" in deck.splitlines()
    assert ".param zq=24 lq=3 lqf=26 lqr=0" in deck.splitlines()
    assert tm.HEADER_LINE not in deck


@pytest.mark.parametrize("text, message", [
    (".param zq=14 lq=18 lqf=14 lqr=14\n", "lines read"),
    (f"{tm.HEADER_LINE}\n", "set the calibration codes"),
    (f"{tm.HEADER_LINE}\n{tm.HEADER_LINE}\n.param zq=1 lq=1 lqf=1 lqr=1\n", "2 lines read"),
])
def test_deck_without_its_lines_fails(text, message):
    with pytest.raises(RunError, match=message):
        tm.corner_deck(text, "/x/h.spice", DEFAULT_CODES)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_table_of_the_typical_log():
    table = tm.tap_table(bench_figures(), DEFAULT_CODES)
    assert table[0]["span"] == pytest.approx(3.22288)
    assert table[7]["span"] == pytest.approx(1.65431)
    assert table[0]["step"] == pytest.approx(0.370574)
    assert table[7]["dac"] == pytest.approx(4.63464)
    assert table[0]["cascode_off"] == pytest.approx(867.829)
    assert table[7]["gains"][15] == pytest.approx(-15.155)
    assert tm.worst(table, "dac") == (7, pytest.approx(4.63464))
    assert tm.worst(table, "span") == (7, pytest.approx(1.65431))
    assert tm.worst(table, "step", lowest=False) == (0, pytest.approx(0.370574))


def test_misses_name_the_shortfall():
    found = tm.misses(tm.tap_table(bench_figures(), DEFAULT_CODES))
    assert "tap 7 span 1.65 dB, 1.35 dB short of 3" in found
    assert "tap 7 DAC units 4.6 mV, 45.4 mV short of 50" in found
    assert "tap 7 DAC base 47.7 mV, 2.3 mV short of 50" in found
    assert not any(line.startswith("tap 0 span") for line in found)
    assert not any("step" in line or "cascode" in line or "pair" in line for line in found)


def test_worst_in_both_orders():
    rows = [{"dac": 30.0, "step": 0.2}, {"dac": 20.0, "step": 0.5}]
    assert tm.worst(rows, "dac") == (1, 20.0)
    assert tm.worst(rows[::-1], "dac") == (0, 20.0)
    assert tm.worst(rows, "step", lowest=False) == (1, 0.5)
    assert tm.worst(rows[::-1], "step", lowest=False) == (0, 0.5)
    assert tm.misses([{"span": 3.1, "step": 0.45, "dac": 60, "tail": 60, "pair": 99.5,
                       "cascode_on": 200, "cascode_off": 200}]) == [
        "tap 0 step 0.450 dB, 0.050 dB over 0.4", "tap 0 pair 99.5 mV, 0.5 mV short of 100"]


def test_bench_at_other_codes_fails():
    with pytest.raises(RunError, match="zq"):
        tm.tap_table(bench_figures(), dict(DEFAULT_CODES, zq=13))


def test_missing_figure_fails():
    text = (CASES / "tap_margins_tt.log").read_text().replace("tap3_code9_db", "tap3_code9_xx")
    with pytest.raises(RunError, match="tap3_code9_db"):
        tm.tap_table(tm.parse_figures(text), DEFAULT_CODES)
    text = (CASES / "tap_margins_tt.log").read_text().replace("tap5_pair_margin_mv", "tap5_pair_mv")
    with pytest.raises(RunError, match="tap5_pair_margin_mv"):
        tm.tap_table(tm.parse_figures(text), DEFAULT_CODES)


@pytest.mark.parametrize("line", ["tap0_span_db = wide", "tap0_span_db = nan", "cal_zq = 14"])
def test_garbled_or_repeated_figure_fails(line):
    with pytest.raises(RunError):
        tm.parse_figures((CASES / "tap_margins_tt.log").read_text() + line + "\n")


def test_summary_tables():
    table = tm.tap_table(bench_figures(), DEFAULT_CODES)
    text = tm.summary({"tt": {"codes": DEFAULT_CODES, "table": table}})
    assert "| 7 | 1.65 / 0.17 |" in text
    assert "| 7 | 4.6 / 47.7 |" in text
    assert "| DAC units | 50 | 4.6 (tap 7) |" in text
    assert "| tt | 14 | 18 | 14 | 14 |" in text
    assert "- tt: tap 7 span 1.65 dB, 1.35 dB short of 3" in text
