#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle_post.py    delay settling after a tap change
# ------------------------------------------------------------------------------
import sys

import numpy as np

import measure
from measure import MeasureError

FINAL_WINDOW = 5e-9
TOLERANCE = 1e-12
MAX_STEP = 12.5e-12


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
    if not settled:
        measure.warn("settle_post", "delay never settles within 1 ps; the time runs to the end of the record")
    return [("time_ns", time * 1e9)]


if __name__ == "__main__":
    sys.exit(measure.run("settle_post", compute))
