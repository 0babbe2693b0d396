#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle_post.py    delay settling after a tap change
# ------------------------------------------------------------------------------
import sys

import numpy as np

import measure
from measure import MeasureError

FINAL_WINDOW = 5e-9
BEFORE_WINDOW = 2e-9
TOLERANCE = 1e-12
MAX_STEP = 12.5e-12
# A tap change moves the delay by a whole tap step of about 17 ps
MIN_CHANGE = 5e-12


def compute(folder):
    path = folder / "settle.dat"
    t, (tone, output) = measure.read_wrdata(path, vectors=2, min_points=100)
    # The deck states the switch time in seconds, e.g. echo $&t_switch > settle_switch.txt
    switch = measure.read_number(folder / "settle_switch.txt")
    if not t[0] < switch < t[-1]:
        raise MeasureError(f"switch time {switch:g} s lies outside the record")
    if np.max(np.diff(t)) > MAX_STEP:
        raise MeasureError(f"{path.name}: time step of {np.max(np.diff(t)) * 1e12:.3g} ps, "
                           f"at most {MAX_STEP * 1e12:g} ps allowed")

    start, period = measure.tone_fit(measure.rising_crossings(t, tone, np.mean(tone)))

    # Cross at the output's final mean, which removes a steady offset but counts a settling one
    final = t >= t[-1] - FINAL_WINDOW
    crossings = measure.rising_crossings(t, output, np.mean(output[final]))
    if np.count_nonzero(crossings > switch) < 10:
        raise MeasureError(f"{path.name}: fewer than 10 output crossings after the switch")
    delays = measure.crossing_delays(crossings, start, period)

    time, settled = measure.settling(crossings, delays, switch, t[-1], FINAL_WINDOW, TOLERANCE)

    # A tap that never switched leaves the delay where it was, which would
    # pass as settled at once.
    before = (crossings > switch - BEFORE_WINDOW) & (crossings <= switch)
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"{path.name}: fewer than 2 output crossings in the "
                           f"{BEFORE_WINDOW * 1e9:g} ns before the switch")
    change = np.mean(delays[crossings >= t[-1] - FINAL_WINDOW]) - np.mean(delays[before])
    if abs(change) < MIN_CHANGE:
        raise MeasureError(f"{path.name}: the delay moves by {change * 1e12:.3g} ps across the switch, "
                           f"under {MIN_CHANGE * 1e12:g} ps, so the tap never switched")
    if not settled:
        measure.warn("settle_post", "delay never settles within 1 ps; the time runs to the end of the record")
    return [("time_ns", time * 1e9)]


if __name__ == "__main__":
    sys.exit(measure.run("settle_post", compute))
