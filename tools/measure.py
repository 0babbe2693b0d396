#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py    shared numerics of the bench post scripts
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

BAND_LOW = 3.1e9
BAND_HIGH = 4.8e9
CENTER = 4.0e9
SCALE_NAMES = ("frequency", "time")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, vectors=1, complex_values=False, min_points=2):
    """Return the scale and one array per vector of an ngspice wrdata file.

    wrdata writes a scale column ahead of every vector (real: x y, complex:
    x re im), or a single scale column with wr_singlescale, and a row of names
    with wr_vecnames.  Repeated scale columns must agree with the first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if fields:
            rows.append((number, fields))
    if rows and rows[0][1][0].lower() in SCALE_NAMES:
        rows = rows[1:]
    if not rows:
        raise MeasureError(f"{path.name} holds no data")

    per = 3 if complex_values else 2
    repeated = per * vectors
    single = 1 + (per - 1) * vectors
    width = len(rows[0][1])
    if width not in (repeated, single):
        raise MeasureError(f"{path.name} line {rows[0][0]}: {width} columns, "
                           f"expected {repeated} or {single}")
    table = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasureError(f"{path.name} line {number}: {len(fields)} columns, expected {width}")
        for column, field in enumerate(fields):
            if not _is_number(field):
                raise MeasureError(f"{path.name} line {number}: field {field!r} is not a number")
            table[index, column] = float(field)
    if not np.all(np.isfinite(table)):
        bad = rows[int(np.argwhere(~np.isfinite(table))[0][0])][0]
        raise MeasureError(f"{path.name} line {bad}: value is not finite")
    if len(rows) < min_points:
        raise MeasureError(f"{path.name}: {len(rows)} points, at least {min_points} needed")

    scale = table[:, 0]
    values = []
    for vector in range(vectors):
        if width == repeated:
            start = vector * per
            if not np.array_equal(table[:, start], scale):
                raise MeasureError(f"{path.name}: scale column {start + 1} differs from column 1")
            start += 1
        else:
            start = 1 + vector * (per - 1)
        if complex_values:
            values.append(table[:, start] + 1j * table[:, start + 1])
        else:
            values.append(table[:, start].copy())

    # ngspice can repeat a time point at a breakpoint; keep the last value
    step = np.diff(scale)
    if np.any(step < 0):
        bad = rows[int(np.argmax(step < 0)) + 1][0]
        raise MeasureError(f"{path.name} line {bad}: scale runs backwards")
    keep = np.append(step > 0, True)
    if not np.all(keep):
        scale = scale[keep]
        values = [vector[keep] for vector in values]
        if len(scale) < min_points:
            raise MeasureError(f"{path.name}: {len(scale)} distinct points, at least {min_points} needed")
    return scale, values


def read_number(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    fields = path.read_text(errors="replace").split()
    if len(fields) != 1 or not _is_number(fields[0]) or not math.isfinite(float(fields[0])):
        raise MeasureError(f"{path.name} must hold exactly one number")
    return float(fields[0])


# ------------------------------------------------------------------------------
# Band handling
# ------------------------------------------------------------------------------

def require_band(path, freq, low=BAND_LOW, high=BAND_HIGH, min_points=11):
    name = Path(path).name
    if freq[0] <= 0:
        raise MeasureError(f"{name}: frequency {freq[0]:g} Hz is not positive")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"{name}: sweep {freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz "
                           f"does not cover {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    inside = np.count_nonzero((freq >= low) & (freq <= high))
    if inside < min_points:
        raise MeasureError(f"{name}: {inside} points in the band, at least {min_points} needed")


def value_at(x, y, x0):
    if x0 < x[0] or x0 > x[-1]:
        raise MeasureError(f"{x0:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(x0, x, y))


def band_samples(freq, y, low=BAND_LOW, high=BAND_HIGH):
    """Samples inside the band, with values interpolated at its two edges."""
    inside = (freq > low) & (freq < high)
    x = np.concatenate(([low], freq[inside], [high]))
    return x, np.interp(x, freq, y)


def band_mean(freq, y, low=BAND_LOW, high=BAND_HIGH):
    x, v = band_samples(freq, y, low, high)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(x)) / (high - low))


def largest(values):
    index = int(np.argmax(values))
    return float(values[index]), index


def smallest(values):
    index = int(np.argmin(values))
    return float(values[index]), index


def db(h):
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise MeasureError("transfer is exactly zero")
    return 20 * np.log10(magnitude)


# ------------------------------------------------------------------------------
# Group delay
# ------------------------------------------------------------------------------

def group_delay(freq, h):
    """tau = -d(phase)/d(omega) by central differences of the unwrapped phase."""
    phase = np.unwrap(np.angle(h))
    if np.any(np.abs(np.diff(phase)) > math.pi / 2):
        raise MeasureError("phase moves by more than 90 degrees between points; the sweep is too coarse")
    return -np.gradient(phase, 2 * math.pi * freq)


def ripple(freq, tau, low=BAND_LOW, high=BAND_HIGH):
    x, v = band_samples(freq, tau, low, high)
    return largest(np.abs(v - band_mean(freq, tau, low, high)))[0]


# ------------------------------------------------------------------------------
# Envelope and arrival
# ------------------------------------------------------------------------------

def resample(t, v, step):
    grid = t[0] + step * np.arange(int(math.floor((t[-1] - t[0]) / step)) + 1)
    return grid, np.interp(grid, t, v)


def envelope(v, step, low_cut=1e9):
    """Magnitude of the analytic signal, with bins below low_cut removed.

    The record is zero-padded to twice its length so that its end does not
    wrap onto its start.  Dropping the low bins keeps a slow common offset out.
    """
    size = 1 << int(math.ceil(math.log2(2 * len(v))))
    spectrum = np.fft.fft(v - np.mean(v), size)
    freq = np.fft.fftfreq(size, step)
    weight = np.where(freq > 0, 2.0, 0.0)
    weight[np.abs(freq) < low_cut] = 0.0
    return np.abs(np.fft.ifft(spectrum * weight))[:len(v)]


def arrival(t, env, fraction=0.1):
    """Centroid of env**2 over the run around the peak where env exceeds fraction of it."""
    peak_index = int(np.argmax(env))
    peak = env[peak_index]
    above = env >= fraction * peak
    first = peak_index
    while first > 0 and above[first - 1]:
        first -= 1
    last = peak_index
    while last < len(env) - 1 and above[last + 1]:
        last += 1
    if first == 0 or last == len(env) - 1:
        raise MeasureError("pulse is cut by the start or end of the record")
    power = env[first:last + 1] ** 2
    return float(np.sum(t[first:last + 1] * power) / np.sum(power)), float(peak), (t[first], t[last])


# ------------------------------------------------------------------------------
# Crossings and settling
# ------------------------------------------------------------------------------

def rising_crossings(t, v, level=0.0):
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def tone_fit(crossings):
    """Least-squares start and period of a tone from its rising crossings."""
    if len(crossings) < 10:
        raise MeasureError(f"input tone has {len(crossings)} rising crossings, at least 10 needed")
    count = np.rint((crossings - crossings[0]) / np.median(np.diff(crossings)))
    period, start = np.polyfit(count, crossings, 1)
    residual = np.max(np.abs(crossings - (start + period * count)))
    if period <= 0 or residual > period / 20:
        raise MeasureError("input tone is not a steady tone")
    return float(start), float(period)


def crossing_delays(crossings, start, period):
    """Delay of each crossing behind the tone, unwrapped into a continuous run."""
    delay = np.mod(crossings - start, period)
    return np.unwrap(delay * 2 * math.pi / period) * period / (2 * math.pi)


def settling(times, delays, switch, end, final_window=5e-9, tolerance=1e-12):
    """Time after switch from which the delay stays within tolerance of its final mean.

    The final delay is the mean over the last final_window before end.  Returns
    the time and whether the record settled.  The time is that of the first
    crossing after the last one out of tolerance, or of the record end.
    """
    if end - final_window <= switch:
        raise MeasureError("the record ends too soon after the switch to take a final delay")
    final = times >= end - final_window
    if np.count_nonzero(final) < 2:
        raise MeasureError("too few crossings in the final window")
    target = np.mean(delays[final])
    after = np.nonzero(times > switch)[0]
    outside = after[np.abs(delays[after] - target) > tolerance]
    if len(outside) == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(times) - 1:
        return float(end - switch), False
    return float(times[last + 1] - switch), True


# ------------------------------------------------------------------------------
# Script frame
# ------------------------------------------------------------------------------

def warn(program, message):
    print(f"{program}: {message}", file=sys.stderr)


def data_folder(argv):
    if len(argv) > 2:
        raise MeasureError("takes at most one argument, the data folder")
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no data folder: give it as the argument or in SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"data folder {folder} does not exist")
    return folder


def run(program, compute, argv=None):
    """Print the figures of compute(folder), or nothing and a message on failure."""
    try:
        figures = compute(data_folder(sys.argv if argv is None else argv))
    except MeasureError as error:
        warn(program, error)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
