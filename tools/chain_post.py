#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain_post.py    delay, ripple, isolation, gain and input match of the chain
# ------------------------------------------------------------------------------
import sys

import numpy as np

import measure
from measure import MeasureError

TAPS = 8
MAX_DELAY = 5e-9
MAX_GAIN_DB = 20.0
SETTINGS = [str(tap) for tap in range(TAPS)] + ["off"]

# rsrc of the board, and the reference impedance of S11
SOURCE_OHM = 50.0
REFERENCE_OHM = 50.0
FLOOR_DB = -200.0


def read_transfer(folder, name):
    path = folder / f"{name}.dat"
    freq, (h,) = measure.read_wrdata(path, vectors=1, complex_values=True, min_points=3)
    measure.require_band(path, freq)
    measure.value_at(freq, freq, measure.CENTER)
    return freq, h


def reflection(v_in, v_source, source_ohm=SOURCE_OHM, reference_ohm=REFERENCE_OHM):
    """S11 of the port at v_in, fed from the EMF v_source through source_ohm.

    With Zin = Rs v / (Vs - v), (Zin - Z0) / (Zin + Z0) is written without the
    division by Vs - v, so an open input gives 1 rather than a fault.
    """
    across = v_source - v_in
    numerator = source_ohm * v_in - reference_ohm * across
    denominator = source_ohm * v_in + reference_ohm * across
    if np.any(denominator == 0):
        raise MeasureError("source voltage is zero, so the input reflection is undefined")
    return numerator / denominator


def input_match(folder):
    """Worst S11 in the band over every setting, in dB."""
    worst = []
    for setting in SETTINGS:
        path = folder / f"input_{setting}.dat"
        freq, (v_in, v_source) = measure.read_wrdata(path, vectors=2, complex_values=True, min_points=3)
        measure.require_band(path, freq)
        magnitude = np.maximum(np.abs(reflection(v_in, v_source)), 10 ** (FLOOR_DB / 20))
        _, band_db = measure.band_samples(freq, 20 * np.log10(magnitude))
        worst.append(measure.largest(band_db)[0])
    return max(worst)


def compute(folder):
    s11_db = input_match(folder)
    off_freq, off_h = read_transfer(folder, "chain_off")
    off_db = measure.db(off_h)

    rows = []
    for tap in range(TAPS):
        name = f"chain_{tap}"
        freq, h = read_transfer(folder, name)
        tau = measure.group_delay(freq, h)
        gain = measure.db(h)
        delay = measure.value_at(freq, tau, measure.CENTER)
        gain_db = measure.value_at(freq, gain, measure.CENTER) + 3.0
        if not 0 < delay < MAX_DELAY:
            raise MeasureError(f"{name}.dat: delay of {delay * 1e12:g} ps at 4 GHz is not physical")
        if gain_db > MAX_GAIN_DB:
            raise MeasureError(f"{name}.dat: gain of {gain_db:g} dB at 4 GHz is not physical")

        band_freq, band_gain = measure.band_samples(freq, gain)
        isolation = band_gain - np.interp(band_freq, off_freq, off_db)
        rows.append({"tap": tap,
                     "delay_ps": delay * 1e12,
                     "gain_db": gain_db,
                     "ripple_ps": measure.ripple(freq, tau) * 1e12,
                     "isolation_db": measure.smallest(isolation)[0]})

    columns = ("tap", "delay_ps", "gain_db", "ripple_ps", "isolation_db")
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join([str(row["tap"])] + [f"{row[key]:.4f}" for key in columns[1:]]))
    (folder / "chain_table.csv").write_text("\n".join(lines) + "\n")

    figures = [("step_ps", rows[tap + 1]["delay_ps"] - rows[tap]["delay_ps"]) for tap in range(TAPS - 1)]
    for key in ("ripple_ps", "isolation_db", "gain_db", "delay_ps"):
        figures += [(key, row[key]) for row in rows]
    figures.append(("s11_db", s11_db))
    return figures


if __name__ == "__main__":
    sys.exit(measure.run("chain_post", compute))
