# ------------------------------------------------------------------------------
# line_echo.py    lumped-line tap delays with far-end echoes
# ------------------------------------------------------------------------------
import math

import numpy as np

import model_measure as mm
from model_measure import MeasureError, measure

SECTIONS = mm.LINE_NODES - 1
WINDOW_HZ = (3.9e9, 4.1e9)

# the block run and the line node run must agree on the phase per section
PHASE_AGREEMENT = 0.02


# ------------------------------------------------------------------------------
# Line constants
# ------------------------------------------------------------------------------

def propagation(nodes):
    """gamma = alpha + j*beta per section, averaged over the interior nodes.

    V[n-1] + V[n+1] = 2 cosh(gamma) V[n] holds at every interior node of a
    uniform ladder whatever mix of waves it carries.
    """
    nodes = np.asarray(nodes, dtype=complex)
    if nodes.ndim != 2 or len(nodes) < 3:
        raise MeasureError("propagation needs at least three nodes")
    if np.any(nodes[1:-1] == 0) or not np.all(np.isfinite(nodes)):
        raise MeasureError("a line node is zero or not finite")
    gamma = outgoing(np.arccosh((nodes[:-2] + nodes[2:]) / (2 * nodes[1:-1])))
    if np.any(gamma.imag <= 0) or np.any(gamma.imag >= math.pi / 2):
        raise MeasureError("phase per section leaves 0 to 90 degrees")
    return gamma.mean(axis=0)


def outgoing(gamma):
    """The root of cosh(gamma) that travels away from node 0: alpha, beta > 0."""
    return np.abs(gamma.real) + 1j * np.abs(gamma.imag)


def series_impedance(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    if np.any(admittance == 0) or not np.all(np.isfinite(admittance)):
        raise MeasureError("section admittance is zero or not finite")
    return 1 / admittance


def characteristic(gamma, zs):
    """Z0 of the pi section and the shunt admittance of half an interior node."""
    z0 = zs / np.sinh(gamma)
    half_node = (np.cosh(gamma) - 1) / zs
    return z0, half_node


def reflection(end_admittance, gamma, zs):
    """Gamma = (Z_T - Z0) / (Z_T + Z0) at a line's last node.

    end_admittance is all that hangs on that node: term_far and the tap slice's
    port. Half an interior node belongs to the line's last pi half-section, so
    it is taken off the load before the load meets Z0.
    """
    end_admittance = np.asarray(end_admittance, dtype=complex)
    if not np.all(np.isfinite(end_admittance)):
        raise MeasureError("far-end admittance is not finite")
    z0, half_node = characteristic(gamma, zs)
    load = end_admittance - half_node
    if np.any(load == 0):
        raise MeasureError("far end leaves no load beyond the half section")
    z_t = 1 / load
    return (z_t - z0) / (z_t + z0)


def phase_mismatch(first, second):
    """Worst relative difference in beta between two estimates of each line.

    first and second map a line's name to gamma over frequency; the result is
    the worst value and the line that gives it.
    """
    if sorted(first) != sorted(second) or not first:
        raise MeasureError("the two estimates cover different lines")
    worst, worst_line = -1.0, None
    for name in first:
        beta_a = np.asarray(first[name]).imag
        beta_b = np.asarray(second[name]).imag
        if beta_a.shape != beta_b.shape:
            raise MeasureError(f"{name} line: the estimates have different lengths")
        value = float(np.max(np.abs(beta_a - beta_b) / np.abs(beta_b)))
        if value > worst:
            worst, worst_line = value, name
    return worst, worst_line


# ------------------------------------------------------------------------------
# Tap transfer
# ------------------------------------------------------------------------------

def node_wave(gamma, refl, k):
    """Direct wave to node k and its echo from node 7, 2*(7 - k) sections later.

    The forward line carries it from the balun to tap k, and by reciprocity the
    same form carries the tap's current from return node k to node 0.
    Reflections at the near ends only scale every tap alike.
    """
    return np.exp(-gamma * k) + refl * np.exp(-gamma * (2 * SECTIONS - k))


def tap_line(k, gamma_f, refl_f, gamma_r, refl_r):
    """H_k ~ (e^-gF*k + GF*e^-gF*(14-k)) * (e^-gR*k + GR*e^-gR*(14-k))"""
    return node_wave(gamma_f, refl_f, k) * node_wave(gamma_r, refl_r, k)


def delay_near(freq, h, at=measure.CENTER, window=WINDOW_HZ):
    """-d arg(h)/d omega at 'at', from the points inside the window."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= window[0]) & (freq <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {window[0] / 1e9:g} to {window[1] / 1e9:g} GHz")
    return measure.value_at(freq[inside], measure.group_delay(freq[inside], np.asarray(h)[inside]), at)


def line_delays_ps(freq, gamma_f, refl_f, gamma_r, refl_r):
    """Group delay of both lines from the balun to each tap and back, in ps."""
    return np.array([delay_near(freq, tap_line(k, gamma_f, refl_f, gamma_r, refl_r)) * 1e12
                     for k in range(mm.TAPS)])


# ------------------------------------------------------------------------------
# Model from the block runs
# ------------------------------------------------------------------------------

def read_load(path):
    """Section admittance and the node admittances of both lines, per side."""
    return measure.read_wrdata(path, vectors=1 + 2 * mm.LINE_NODES, complex_values=True, min_points=3)


def echo_model(freq, line_vectors, load_freq, load_vectors):
    """Line delay of every tap and the echo held in the balun's node 0 delay.

    line_vectors are the line node run's forward nodes, return nodes and
    output; load_vectors are the loaded-line run's section admittance, forward
    node admittances and return node admittances, per side.
    """
    freq = np.asarray(freq, dtype=float)
    if len(line_vectors) != 2 * mm.LINE_NODES + 1:
        raise MeasureError(f"{len(line_vectors)} line vectors, expected {2 * mm.LINE_NODES + 1}")
    if len(load_vectors) != 1 + 2 * mm.LINE_NODES:
        raise MeasureError(f"{len(load_vectors)} load vectors, expected {1 + 2 * mm.LINE_NODES}")
    if len(load_freq) != len(freq) or not np.allclose(load_freq, freq, rtol=1e-9, atol=0):
        raise MeasureError("the line node run and the loaded-line run have different frequencies")

    forward_nodes = line_vectors[:mm.LINE_NODES]
    return_nodes = line_vectors[mm.LINE_NODES:2 * mm.LINE_NODES]
    zs = series_impedance(load_vectors[0])
    forward_load = load_vectors[1:1 + mm.LINE_NODES]
    return_load = load_vectors[1 + mm.LINE_NODES:]

    # propagation per section
    gamma_f = propagation(forward_nodes)
    gamma_r = propagation(return_nodes)

    # the block run's own interior nodes must give the same line
    block = {name: outgoing(np.arccosh(1 + zs * np.mean(load[1:-1], axis=0) / 2))
             for name, load in (("forward", forward_load), ("return", return_load))}
    mismatch, line = phase_mismatch({"forward": gamma_f, "return": gamma_r}, block)
    if mismatch > PHASE_AGREEMENT:
        raise MeasureError(f"{line} line: the loaded-line run and the line node run differ by "
                           f"{100 * mismatch:.1f}% in phase per section")

    # far-end reflections
    refl_f = reflection(forward_load[-1], gamma_f, zs)
    refl_r = reflection(return_load[-1], gamma_r, zs)

    # delays
    line_ps = line_delays_ps(freq, gamma_f, refl_f, gamma_r, refl_r)
    node0_echo_ps = delay_near(freq, node_wave(gamma_f, refl_f, 0)) * 1e12

    centre = int(np.argmin(np.abs(freq - measure.CENTER)))
    z0_f, _ = characteristic(gamma_f, zs)
    z0_r, _ = characteristic(gamma_r, zs)
    return {"line_ps": line_ps, "node0_echo_ps": node0_echo_ps,
            "reflection_forward": complex(refl_f[centre]), "reflection_return": complex(refl_r[centre]),
            "z0_forward": complex(z0_f[centre]), "z0_return": complex(z0_r[centre]),
            "phase_mismatch": mismatch}
