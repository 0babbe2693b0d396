#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset_post.py    trip point and offsets of the offset bench
# ------------------------------------------------------------------------------
import sys

import numpy as np

import measure
from measure import MeasureError

# staircase of benches/offset.sp, on top of the balance that the deck sets
STAIR_START = -16e-3
STAIR_STEP = 0.5e-3
STAIR_LEVELS = 65
FIRST_FALL = 38e-9
PERIOD = 20e-9
STAIR_TOLERANCE = 1e-6

# Decisions are read 1 ns before the next rising clk edge, when the strobe
# has fired and the hold latch is set. A settled pair of outputs is at least
# a volt apart at the lowest supply.
READ_AFTER_FALL = 9e-9
SETTLED_SWING = 1.0

# The comparator's last decision can tip the next one near the trip point,
# so decisions may flip back and forth over a band of levels. The trip is
# the middle of that band, and a band wider than 3 mV is a fault.
MAX_BAND = 3e-3


def levels(t, level, applied, decision):
    """det - detref before each strobe, the input applied in series with det and the decision."""
    last = FIRST_FALL + (STAIR_LEVELS - 1) * PERIOD + READ_AFTER_FALL
    if t[0] > FIRST_FALL or t[-1] < last:
        raise MeasureError(f"the record spans {t[0] * 1e9:g} to {t[-1] * 1e9:g} ns, "
                           f"the staircase {FIRST_FALL * 1e9:g} to {last * 1e9:g} ns")
    falls = FIRST_FALL + PERIOD * np.arange(STAIR_LEVELS)
    staircase = STAIR_START + STAIR_STEP * np.arange(STAIR_LEVELS)
    inputs = np.interp(falls, t, applied)
    balance = float(np.mean(inputs - staircase))
    wrong = np.flatnonzero(np.abs(inputs - balance - staircase) > STAIR_TOLERANCE)
    if wrong.size:
        k = wrong[0]
        raise MeasureError(f"staircase level {k} is {(inputs[k] - balance) * 1e3:.4f} mV above the balance, "
                           f"expected {staircase[k] * 1e3:.4f} mV")
    outputs = np.interp(falls + READ_AFTER_FALL, t, decision)
    unsettled = np.flatnonzero(np.abs(outputs) < SETTLED_SWING)
    if unsettled.size:
        k = unsettled[0]
        raise MeasureError(f"no settled decision at staircase level {k}: outputs {outputs[k]:.3f} V apart")
    return np.interp(falls, t, level), balance + staircase, outputs > 0


def trip_point(inputs, high):
    """Middle of the band between the last level below it that decides low and the first above it
    that decides high, and the first and last levels of the band (equal ends for a clean step)."""
    inputs = np.asarray(inputs, dtype=float)
    high = np.asarray(high, dtype=bool)
    if inputs.size < 2 or inputs.shape != high.shape or np.any(np.diff(inputs) <= 0):
        raise MeasureError("the staircase needs at least two rising levels, one decision each")
    if high[0]:
        raise MeasureError(f"the first level, {inputs[0] * 1e3:g} mV, already decides high; "
                           "the trip point lies below the staircase or the sign is swapped")
    if not np.any(high):
        raise MeasureError(f"no level up to {inputs[-1] * 1e3:g} mV decides high; "
                           "the trip point lies above the staircase")
    first = int(np.argmax(high))
    last = high.size - 1 - int(np.argmin(high[::-1]))
    if last == high.size - 1:
        raise MeasureError(f"decisions turn high at {inputs[first] * 1e3:g} mV and the last level, "
                           f"{inputs[last] * 1e3:g} mV, decides low again")
    if last > first and inputs[last + 1] - inputs[first - 1] > MAX_BAND + 1e-9:
        raise MeasureError(f"decisions turn high at {inputs[first] * 1e3:g} mV and low again at "
                           f"{inputs[last] * 1e3:g} mV, a band wider than {MAX_BAND * 1e3:g} mV")
    top = max(first, last + 1)
    return (inputs[first - 1] + inputs[top]) / 2, first, top


def offsets(path):
    """Detector offset at the trip and the offsets that the comparator sees, in mV."""
    t, (level, applied, decision) = measure.read_wrdata(path, vectors=3, min_points=100)
    detector, inputs, high = levels(t, level, applied, decision)
    trip, first, top = trip_point(inputs, high)
    # the comparator balances det + trip against detref
    total = -float(trip)
    detector = float(np.mean(detector[first - 1:top + 1]))
    return {"det_offset_mv": detector * 1e3, "cmp_offset_mv": (total - detector) * 1e3, "offset_mv": total * 1e3}


def compute(folder):
    return list(offsets(folder / "offset.dat").items())


if __name__ == "__main__":
    sys.exit(measure.run("offset_post", compute))
