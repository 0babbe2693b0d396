# ------------------------------------------------------------------------------
# test_offset_post.py    known answers and bad inputs for the offset post
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import offset_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SUPPLY = 1.8


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def record(path, detector_mv, comparator_mv, sign=1, balance_mv=None, step_mv=0.5, stop=None, swing=SUPPLY):
    """offset.dat of a comparator that decides high while det + input - detref + its offset > 0."""
    balance = -detector_mv * 1e-3 if balance_mv is None else balance_mv * 1e-3
    period = offset_post.PERIOD
    stop = offset_post.FIRST_FALL + offset_post.STAIR_LEVELS * period if stop is None else stop
    t = np.arange(0.0, stop, 0.25e-9)
    level = np.full_like(t, detector_mv * 1e-3)
    # level k holds from one clk rise (10 ns before its fall) to the next
    index = np.clip(np.floor((t - offset_post.FIRST_FALL + 10e-9) / period), 0, offset_post.STAIR_LEVELS - 1)
    staircase = offset_post.STAIR_START + step_mv * 1e-3 * index
    applied = balance + staircase
    # the decision of the strobe 1.5 ns after a fall holds until the next one
    strobe = np.floor((t - 19.5e-9) / period)
    decided = 19.5e-9 + period * strobe
    input_then = balance + offset_post.STAIR_START + step_mv * 1e-3 * np.clip(
        np.floor((decided - offset_post.FIRST_FALL + 10e-9) / period), 0, offset_post.STAIR_LEVELS - 1)
    high = sign * (detector_mv * 1e-3 + input_then + comparator_mv * 1e-3) > 0
    decision = np.where(strobe < 0, -swing, np.where(high, swing, -swing))
    rows = ["time level applied decision"]
    rows += [f" {a:.8e} {b:.8e} {c:.8e} {d:.8e}" for a, b, c, d in zip(t, level, applied, decision)]
    Path(path).write_text("\n".join(rows) + "\n")
    return path


def run(folder, argument=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    command = [sys.executable, str(ROOT / "tools" / "offset_post.py")]
    if argument:
        command.append(str(folder))
    else:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def fails(folder, message):
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_positive_offsets(tmp_path):
    # det 1.0 mV above detref and 1.3 mV more in the comparator: the first
    # high level is the balance -1.0 plus -1.0 mV, the last low one 0.5 mV below
    record(tmp_path / "offset.dat", 1.0, 1.3)
    values = figures(run(tmp_path))
    assert values["offset_mv"] == pytest.approx(2.25, abs=1e-6)
    assert values["det_offset_mv"] == pytest.approx(1.0, abs=1e-6)
    assert values["cmp_offset_mv"] == pytest.approx(1.25, abs=1e-6)


def test_negative_offsets(tmp_path):
    record(tmp_path / "offset.dat", -2.0, -2.6)
    values = figures(run(tmp_path, argument=False))
    assert values["offset_mv"] == pytest.approx(-4.75, abs=1e-6)
    assert values["det_offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert values["cmp_offset_mv"] == pytest.approx(-2.75, abs=1e-6)


def test_balance_off_the_detector(tmp_path):
    # the balance comes from the operating point and may differ from det - detref
    # at the strobes; the trip point is still read from the applied input
    record(tmp_path / "offset.dat", 0.3, 0.1, balance_mv=-3.3)
    values = figures(run(tmp_path))
    assert values["offset_mv"] == pytest.approx(0.55, abs=1e-6)
    assert values["cmp_offset_mv"] == pytest.approx(0.25, abs=1e-6)


def test_trip_point_between_levels():
    inputs = np.array([-1.0, -0.5, 0.0, 0.5, 1.0, 1.5]) * 1e-3
    trip, first, top = offset_post.trip_point(inputs, [False, False, False, True, True, True])
    assert (trip, first, top) == (pytest.approx(0.25e-3), 3, 3)
    trip, first, top = offset_post.trip_point(inputs, [False, False, True, True, True, True])
    assert (trip, first, top) == (pytest.approx(-0.25e-3), 2, 2)


def test_trip_point_in_the_middle_of_a_band():
    # decisions flip over -0.5 to +0.5 mV: the trip is the middle of -1.0 and +1.0 mV
    inputs = np.array([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5]) * 1e-3
    trip, first, top = offset_post.trip_point(inputs, [False, False, True, True, False, True, True])
    assert (trip, first, top) == (pytest.approx(0.0), 2, 5)
    # the same band one level higher moves the trip by one level
    trip, first, top = offset_post.trip_point(inputs, [False, False, False, True, True, False, True])
    assert (trip, first, top) == (pytest.approx(0.5e-3), 3, 6)


def test_nominal_case():
    # ngspice record of benches/offset.sp at tt without mismatch, cut to the
    # points around each strobe; the full record gave 0.25 mV
    values = figures(run(CASES / "offset_nominal"))
    assert values["offset_mv"] == pytest.approx(0.25, abs=1e-6)
    assert abs(values["det_offset_mv"]) < 1.0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_swapped_sign(tmp_path):
    record(tmp_path / "offset.dat", 1.0, 1.3, sign=-1)
    fails(tmp_path, "sign is swapped")


@pytest.mark.parametrize("comparator_mv, message", [(17.0, "below the staircase"), (-17.0, "above the staircase")])
def test_trip_outside(tmp_path, comparator_mv, message):
    record(tmp_path / "offset.dat", 0.5, comparator_mv)
    fails(tmp_path, message)


def test_decisions_fall_back():
    # high at 0.5 mV and low again at 3.0 mV: a band of 3.5 mV
    inputs = np.arange(9) * 0.5e-3
    with pytest.raises(MeasureError, match="low again"):
        offset_post.trip_point(inputs, [False, True, True, True, True, True, False, True, True])
    # a last level that decides low leaves no end to the band
    with pytest.raises(MeasureError, match="last level"):
        offset_post.trip_point(inputs[:4], [False, True, True, False])


def test_wrong_step(tmp_path):
    record(tmp_path / "offset.dat", 0.0, 0.0, step_mv=1.0)
    fails(tmp_path, "staircase level")


def test_short_record(tmp_path):
    record(tmp_path / "offset.dat", 0.0, 0.0, stop=400e-9)
    fails(tmp_path, "the record spans")


def test_unsettled_decision(tmp_path):
    record(tmp_path / "offset.dat", 0.0, 0.0, swing=0.3)
    fails(tmp_path, "no settled decision")


def test_missing_record(tmp_path):
    fails(tmp_path, "offset.dat is missing")


def test_garbled_record(tmp_path):
    path = record(tmp_path / "offset.dat", 0.0, 0.0)
    lines = path.read_text().splitlines()
    lines[400] = " 9.975e-08 2.0e-4 x -1.8"
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "not a number")


def test_missing_column(tmp_path):
    path = record(tmp_path / "offset.dat", 0.0, 0.0)
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in path.read_text().splitlines()) + "\n")
    fails(tmp_path, "columns")
