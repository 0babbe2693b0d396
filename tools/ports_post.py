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
CODES = (1, 8, 14)
MID_CODE = 8
MAX_ADMITTANCE = 10.0


def read_port(folder, tap, port, state, code):
    path = folder / f"port_{tap}_{port}_{state}_{code}.dat"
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


def worst_shunt(shunts):
    """The strongest negative conductance if there is one, else the lowest resistance."""
    conductances = [1.0 / shunt for shunt in shunts]
    worst = min(conductances) if min(conductances) < 0 else max(conductances)
    return math.inf if worst == 0 else 1.0 / worst


def compute(folder):
    results = {}
    for code in CODES:
        for tap in range(TAPS):
            for port in PORTS:
                for state in STATES:
                    results[tap, port, state, code] = read_port(folder, tap, port, state, code)

    # Each row holds at every DAC code, so each figure is the worst over the codes
    figures = []
    for tap in range(TAPS):
        for port in PORTS:
            changes = [results[tap, port, "on", code][0] - results[tap, port, "off", code][0] for code in CODES]
            figures.append(("dc_ff", max(abs(change) for change in changes) * 1e15))
    keys = [(tap, port, state) for tap in range(TAPS) for port in PORTS for state in STATES]
    figures += [("rshunt_kohm", worst_shunt([results[key + (code,)][1] for code in CODES]) / 1e3)
                for key in keys]
    figures += [("cport_ff", results[key + (MID_CODE,)][0] * 1e15) for key in keys]
    return figures


if __name__ == "__main__":
    sys.exit(measure.run("ports_post", compute))
