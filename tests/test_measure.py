# ------------------------------------------------------------------------------
# test_measure.py    known answers for the shared measurement numerics
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def lowpass(freq, resistance):
    return 1 / (1 + 2j * math.pi * freq * resistance * 1e-12)


# ------------------------------------------------------------------------------
# wrdata parsing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["wrdata_ac_two.dat", "wrdata_ac_single_scale.dat",
                                  "wrdata_ac_names.dat"])
def test_complex_layouts(name):
    freq, (vb, vc) = measure.read_wrdata(CASES / name, vectors=2, complex_values=True)
    assert freq.tolist() == [3e9, 4e9, 5e9]
    assert np.allclose(vb, lowpass(freq, 50), rtol=1e-6)
    assert np.allclose(vc, lowpass(freq, 100), rtol=1e-6)


@pytest.mark.parametrize("name", ["wrdata_tran_two.dat", "wrdata_tran_single_scale.dat",
                                  "wrdata_tran_names.dat"])
def test_real_layouts(name):
    t, (vb, vc) = measure.read_wrdata(CASES / name, vectors=2)
    assert np.allclose(t, [0, 1e-12, 2e-12, 3e-12])
    assert vb[3] == pytest.approx(5.54325961e-04)
    assert vc[3] == pytest.approx(2.79928131e-04)


def test_single_complex_vector(tmp_path):
    path = tmp_path / "h.dat"
    path.write_text(" 3.0e9  0.5 -0.25 \n 4.0e9  0.25  0.5 \n")
    freq, (h,) = measure.read_wrdata(path, complex_values=True)
    assert h.tolist() == [0.5 - 0.25j, 0.25 + 0.5j]


def test_repeated_time_keeps_last(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("0 0\n1e-12 1\n1e-12 2\n2e-12 3\n")
    t, (v,) = measure.read_wrdata(path)
    assert t.tolist() == [0, 1e-12, 2e-12]
    assert v.tolist() == [0, 2, 3]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("\n\n", "no data"),
    (" frequency v(x) v(x)\n", "no data"),
    ("3e9 0.1 0.2\n4e9 0.1 abc\n", "not a number"),
    ("3e9 0.1 0.2\n4e9 0.1\n", "columns"),
    ("3e9 0.1\n4e9 0.1\n", "columns"),
    ("3e9 0.1 0.2\n4e9 nan 0.2\n", "not finite"),
    ("3e9 0.1 0.2\n4e9 inf 0.2\n", "not finite"),
    ("4e9 0.1 0.2\n3e9 0.1 0.2\n", "backwards"),
    ("junk 0.1 0.2\n4e9 0.1 0.2\n", "not a number"),
])
def test_bad_complex_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, complex_values=True)


def test_scale_columns_must_agree(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("0 1 0 2\n1e-12 1 2e-12 2\n")
    with pytest.raises(MeasureError, match="scale column"):
        measure.read_wrdata(path, vectors=2)


def test_missing_and_short_files(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.dat")
    path = tmp_path / "short.dat"
    path.write_text("0 1\n1e-12 2\n")
    with pytest.raises(MeasureError, match="at least 3"):
        measure.read_wrdata(path, min_points=3)


def test_read_number(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("2E-08\n")
    assert measure.read_number(path) == 2e-8
    for text in ("", "2e-8 3e-8", "abc", "nan"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_number(path)


# ------------------------------------------------------------------------------
# Band and worst case
# ------------------------------------------------------------------------------

def test_band_coverage():
    freq = np.linspace(3.0e9, 5.0e9, 201)
    measure.require_band("x.dat", freq)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.require_band("x.dat", np.linspace(3.0e9, 4.5e9, 151))
    with pytest.raises(MeasureError, match="does not cover"):
        measure.require_band("x.dat", np.linspace(3.2e9, 5.0e9, 181))
    with pytest.raises(MeasureError, match="points in the band"):
        measure.require_band("x.dat", np.linspace(3.0e9, 5.0e9, 5))


@pytest.mark.parametrize("values, big, small", [
    ([5.0, 1.0, 2.0, 3.0], (5.0, 0), (1.0, 1)),
    ([2.0, 3.0, 1.0, 5.0], (5.0, 3), (1.0, 2)),
    ([1.0, 3.0, 2.0, 0.5], (3.0, 1), (0.5, 3)),
])
def test_worst_either_order(values, big, small):
    assert measure.largest(np.array(values)) == big
    assert measure.smallest(np.array(values)) == small


def test_band_mean_of_a_line():
    freq = np.linspace(3.0e9, 5.0e9, 201)
    assert measure.band_mean(freq, 2 * freq) == pytest.approx(2 * 3.95e9)


# ------------------------------------------------------------------------------
# Group delay and ripple
# ------------------------------------------------------------------------------

def test_pure_delay():
    freq = np.linspace(3.0e9, 5.0e9, 101)
    h = 0.3 * np.exp(-2j * math.pi * freq * 153.25e-12)
    tau = measure.group_delay(freq, h)
    assert np.allclose(tau, 153.25e-12, rtol=0, atol=1e-17)
    assert measure.ripple(freq, tau) < 1e-16


def test_delay_sign_and_nonuniform_sweep():
    freq = np.sort(np.concatenate((np.linspace(3.0e9, 5.0e9, 81), [3.333e9, 4.012e9])))
    tau = measure.group_delay(freq, np.exp(-2j * math.pi * freq * 80e-12))
    assert measure.value_at(freq, tau, 4e9) == pytest.approx(80e-12, rel=1e-9)
    advance = measure.group_delay(freq, np.exp(+2j * math.pi * freq * 80e-12))
    assert measure.value_at(freq, advance, 4e9) == pytest.approx(-80e-12, rel=1e-9)


@pytest.mark.parametrize("slope, edge", [(+1, "high"), (-1, "low")])
def test_ripple_worst_at_either_edge(slope, edge):
    # tau = t0 + a x^2 + b x about the band centre: mean t0 + a h^2 / 3, worst deviation 2/3 a h^2 + |b| h
    freq = np.linspace(3.0e9, 5.0e9, 401)
    half = 0.85e9
    a = 2e-12 / half ** 2
    b = slope * 1e-12 / half
    x = freq - 3.95e9
    tau = 100e-12 + a * x ** 2 + b * x
    expected = 2 / 3 * a * half ** 2 + abs(b) * half
    assert measure.ripple(freq, tau) == pytest.approx(expected, rel=1e-3)
    band_freq, band_tau = measure.band_samples(freq, tau)
    mean = measure.band_mean(freq, tau)
    worst = measure.largest(np.abs(band_tau - mean))[1]
    assert worst == (len(band_freq) - 1 if edge == "high" else 0)


def test_ripple_ignores_out_of_band():
    freq = np.linspace(3.0e9, 5.0e9, 201)
    tau = np.full_like(freq, 50e-12)
    tau[freq < 3.05e9] = 80e-12
    tau[freq > 4.9e9] = 10e-12
    assert measure.ripple(freq, tau) < 1e-18


def test_coarse_sweep_fails():
    freq = np.linspace(3.0e9, 5.0e9, 11)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.group_delay(freq, np.exp(-2j * math.pi * freq * 2e-9))


# ------------------------------------------------------------------------------
# Envelope and arrival
# ------------------------------------------------------------------------------

def gaussian_pulse(t, centre, sigma=0.425e-9, amplitude=0.05, carrier=4e9):
    return amplitude * np.exp(-0.5 * ((t - centre) / sigma) ** 2) * np.cos(2 * math.pi * carrier * (t - centre))


@pytest.mark.parametrize("centre, sigma", [(2.0e-9, 0.425e-9), (2.1234e-9, 0.425e-9), (3.7e-9, 0.425e-9),
                                           (1.4567e-9, 0.25e-9)])
def test_gaussian_arrival(centre, sigma):
    grid = np.arange(0, 6e-9, 0.5e-12)
    env = measure.envelope(gaussian_pulse(grid, centre, sigma), 0.5e-12)
    assert env.max() == pytest.approx(0.05, rel=1e-3)
    found, peak, window = measure.arrival(grid, env)
    assert found == pytest.approx(centre, abs=0.05e-12)
    assert window[0] < centre < window[1]


def test_envelope_ignores_offset():
    grid = np.arange(0, 6e-9, 0.5e-12)
    env = measure.envelope(gaussian_pulse(grid, 3e-9) + 0.2, 0.5e-12)
    assert measure.arrival(grid, env)[0] == pytest.approx(3e-9, abs=0.1e-12)


def test_asymmetric_envelope_centroid():
    # Two steps of equal length, the later one twice as high: the centroid of env^2 lies at 4/5 of the way
    grid = np.arange(0, 8e-9, 0.5e-12)
    env = np.where((grid > 2e-9) & (grid < 3e-9), 1.0, 0.0) + np.where((grid >= 3e-9) & (grid < 4e-9), 2.0, 0.0)
    assert measure.arrival(grid, env)[0] == pytest.approx(3.3e-9, abs=1e-12)


def test_cut_pulse_fails():
    grid = np.arange(0, 4e-9, 0.5e-12)
    env = measure.envelope(gaussian_pulse(grid, 3.9e-9), 0.5e-12)
    with pytest.raises(MeasureError, match="cut"):
        measure.arrival(grid, env)


def test_resample_grid():
    t = np.array([0, 0.3e-12, 1.2e-12, 2.0e-12])
    grid, v = measure.resample(t, 2 * t, 0.5e-12)
    assert np.allclose(grid, [0, 0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12])
    assert np.allclose(v, 2 * grid)


# ------------------------------------------------------------------------------
# Crossings and settling
# ------------------------------------------------------------------------------

def test_rising_crossings_only():
    t = np.arange(0, 1e-9, 1e-12)
    crossings = measure.rising_crossings(t, np.sin(2 * math.pi * 4e9 * (t - 30e-12)))
    assert np.allclose(crossings, 30e-12 + 250e-12 * np.arange(4), atol=0.01e-12)


def test_tone_fit_and_delays():
    t = np.arange(0, 10e-9, 1e-12)
    start, period = measure.tone_fit(measure.rising_crossings(t, np.sin(2 * math.pi * 4e9 * (t - 10e-12))))
    assert period == pytest.approx(250e-12, rel=1e-6)
    assert start == pytest.approx(10e-12, abs=0.01e-12)
    late = measure.rising_crossings(t, np.sin(2 * math.pi * 4e9 * (t - 10e-12 - 245e-12)))
    delays = measure.crossing_delays(late, start, period)
    assert np.allclose(delays, delays[0], atol=0.01e-12)


def test_tone_fit_rejects_noise():
    crossings = np.arange(20) * 250e-12
    crossings[7] += 60e-12
    with pytest.raises(MeasureError, match="steady"):
        measure.tone_fit(crossings)
    with pytest.raises(MeasureError, match="at least 10"):
        measure.tone_fit(crossings[:5])


def test_settling_exponential():
    times = np.arange(0, 60e-9, 250e-12)
    tau = 3e-9
    delays = np.where(times < 20e-9, 0.0, 17e-12 * (1 - np.exp(-(times - 20e-9) / tau)))
    time, settled = measure.settling(times, delays, 20e-9, 60e-9)
    assert settled
    assert time == pytest.approx(tau * math.log(17), abs=0.26e-9)


def test_settling_never():
    times = np.arange(0, 40e-9, 250e-12)
    delays = np.where(times < 20e-9, 0.0, 0.5e-12 * (times - 20e-9) / 1e-9)
    time, settled = measure.settling(times, delays, 20e-9, 40e-9)
    assert not settled
    assert time == pytest.approx(20e-9)
