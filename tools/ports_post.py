#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ports_post.py    capacitance change and shunt resistance of tap ports
# ------------------------------------------------------------------------------
import math
import sys

import numpy as np

import measure
from measure import MeasureError

TAPS = 8
PORTS = ("inp", "inn", "outp", "outn")
STATES = ("on", "off")
MAX_ADMITTANCE = 10.0


def read_port(folder, tap, port, state):
    path = folder / f"port_{tap}_{port}_{state}.dat"
    freq, (y,) = measure.read_wrdata(path, vectors=1, complex_values=True, min_points=3)
    measure.require_band(path, freq)
    measure.value_at(freq, freq, measure.CENTER)
    if np.max(np.abs(y)) > MAX_ADMITTANCE:
        raise MeasureError(f"{path.name}: admittance above {MAX_ADMITTANCE:g} S is not physical")

    capacitance = measure.value_at(freq, y.imag / (2 * math.pi * freq), measure.CENTER)
    _, conductance = measure.band_samples(freq, y.real)
    worst_negative, _ = measure.smallest(conductance)
    if worst_negative < 0:
        # Report the strongest negative conductance in the band, so the row fails
        shunt = 1.0 / worst_negative
        measure.warn("ports_post", f"{path.name}: Re(Y) is negative in the band, "
                                   f"down to 1/({shunt / 1e3:.4g} kohm)")
    else:
        worst_positive, _ = measure.largest(conductance)
        shunt = math.inf if worst_positive == 0 else 1.0 / worst_positive
    return capacitance, shunt


def compute(folder):
    results = {}
    for tap in range(TAPS):
        for port in PORTS:
            for state in STATES:
                results[tap, port, state] = read_port(folder, tap, port, state)

    figures = []
    for tap in range(TAPS):
        for port in PORTS:
            change = results[tap, port, "on"][0] - results[tap, port, "off"][0]
            figures.append(("dc_ff", abs(change) * 1e15))
    keys = [(tap, port, state) for tap in range(TAPS) for port in PORTS for state in STATES]
    figures += [("rshunt_kohm", results[key][1] / 1e3) for key in keys]
    figures += [("cport_ff", results[key][0] * 1e15) for key in keys]
    return figures


if __name__ == "__main__":
    sys.exit(measure.run("ports_post", compute))
