#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pulse_post.py    arrival of the output pulse on each tap
# ------------------------------------------------------------------------------
import sys

import numpy as np

import measure
from measure import MeasureError

TAPS = 8
GRID = 0.5e-12
MIN_PEAK = 1e-4
MAX_PEAK = 10.0
MAX_STEP = 12.5e-12


def pulse_arrival(path):
    t, (v,) = measure.read_wrdata(path, vectors=1, min_points=100)
    grid, samples = measure.resample(t, v, GRID)
    env = measure.envelope(samples, GRID)
    try:
        centroid, peak, (start, stop) = measure.arrival(grid, env)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if peak < MIN_PEAK:
        raise MeasureError(f"{path.name}: envelope peak {peak:.3g} V is under {MIN_PEAK:g} V")
    if peak > MAX_PEAK:
        raise MeasureError(f"{path.name}: envelope peak {peak:.3g} V is not physical")

    # A coarse simulator step under the pulse would make the resampled carrier a polyline
    first, last = np.searchsorted(t, [start, stop])
    steps = np.diff(t[max(first - 1, 0):min(last + 1, len(t) - 1) + 1])
    if steps.max() > MAX_STEP:
        raise MeasureError(f"{path.name}: time step of {steps.max() * 1e12:.3g} ps under the pulse, "
                           f"at most {MAX_STEP * 1e12:g} ps allowed")
    return centroid


def compute(folder):
    arrivals = [pulse_arrival(folder / f"pulse_{tap}.dat") * 1e12 for tap in range(TAPS)]
    figures = [("step_ps", arrivals[tap + 1] - arrivals[tap]) for tap in range(TAPS - 1)]
    figures += [("arrival_ps", value) for value in arrivals]
    return figures


if __name__ == "__main__":
    sys.exit(measure.run("pulse_post", compute))
