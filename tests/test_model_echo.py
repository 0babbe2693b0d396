# ------------------------------------------------------------------------------
# test_model_echo.py    known answers for the line echo model
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import line_echo as le  # noqa: E402
import model_measure as mm  # noqa: E402
import run_model  # noqa: E402
from model_measure import MeasureError  # noqa: E402

FREQ = np.linspace(3.8e9, 4.2e9, 41)
OMEGA = 2 * math.pi * FREQ
L_SECTION = 0.85e-9
R_SECTION = 2.14
C_NODE = 85e-15
G_NODE = 65e-6


def lossless(tau, alpha=0.0):
    return alpha + 1j * OMEGA * tau


def write_complex(path, vectors, freq=FREQ):
    names = " ".join(f"y{i} y{i}" for i in range(len(vectors)))
    lines = [f" frequency {names}"]
    for row, f in enumerate(freq):
        values = " ".join(f"{v[row].real:.12e} {v[row].imag:.12e}" for v in vectors)
        lines.append(f" {f:.12e} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Ladder solved by nodal analysis
# ------------------------------------------------------------------------------

def ladder_solution(zs, shunt, injected_at, source_admittance):
    """Node voltages of an 8-node ladder for a unit current into one node.

    shunt holds each node's admittance over frequency; the source's own
    admittance hangs on the node it drives.
    """
    nodes = len(shunt)
    voltages = np.empty((nodes, len(FREQ)), dtype=complex)
    for i in range(len(FREQ)):
        y = np.zeros((nodes, nodes), dtype=complex)
        for n in range(nodes - 1):
            ys = 1 / zs[i]
            y[n, n] += ys
            y[n + 1, n + 1] += ys
            y[n, n + 1] -= ys
            y[n + 1, n] -= ys
        for n in range(nodes):
            y[n, n] += shunt[n][i]
        y[injected_at, injected_at] += source_admittance[i]
        current = np.zeros(nodes, dtype=complex)
        current[injected_at] = 1.0
        voltages[:, i] = np.linalg.solve(y, current)
    return voltages


def line_setup(far_ohm, far_cap, near_cap=120e-15, node_cap=C_NODE):
    """Section impedance, node admittances and far load of a lossy ladder."""
    zs = R_SECTION + 1j * OMEGA * L_SECTION
    node = G_NODE + 1j * OMEGA * node_cap
    far_load = 1 / (far_ohm + 1 / (1j * OMEGA * far_cap))
    shunt = [node] * mm.LINE_NODES
    shunt[0] = node / 2 + 1j * OMEGA * near_cap
    shunt[-1] = node / 2 + far_load
    return zs, node, shunt


# ------------------------------------------------------------------------------
# Matched line
# ------------------------------------------------------------------------------

def test_matched_line_gives_twice_the_section_delay():
    delays = le.line_delays_ps(FREQ, lossless(8.5e-12, 0.014), 0.0, lossless(8.5e-12, 0.010), 0.0)
    assert delays == pytest.approx([17.0 * k for k in range(8)], abs=1e-9)
    assert mm.steps(delays) == pytest.approx([17.0] * 7, abs=1e-9)


def test_matched_lines_add_their_own_section_delays():
    delays = le.line_delays_ps(FREQ, lossless(8.7e-12), np.zeros(len(FREQ)), lossless(8.3e-12), 0.0)
    assert mm.steps(delays) == pytest.approx([17.0] * 7, abs=1e-9)
    delays = le.line_delays_ps(FREQ, lossless(9.0e-12), 0.0, lossless(8.0e-12), 0.0)
    assert delays[7] == pytest.approx(7 * 17.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Echo ripple
# ------------------------------------------------------------------------------
# A section of 15.625 ps gives tap k an echo 31.25*(7 - k) ps late, and at
# 4 GHz a phase of (7 - k)*pi/4 rad. The echo factor 1 + G*exp(-j*w*T) has a
# group delay of G*T*(G + cos wT) / (1 + 2*G*cos wT + G^2), so with G = 0.1:
#   tap 3, T = 125 ps, cos = -1:    -G*T/(1 - G)        = -13.8889 ps
#   tap 5, T = 62.5 ps, cos = 0:    G^2*T/(1 + G^2)     =   0.6188 ps
#   tap 1, T = 187.5 ps, cos = 0:   G^2*T/(1 + G^2)     =   1.8564 ps
#   tap 7, T = 0:                                           0
# and with G = -0.1 on tap 3:       -G*T/(1 - G)        = +11.3636 ps

SECTION = 15.625e-12
ECHO_PS = {3: -13.8889, 5: 0.6188, 1: 1.8564, 7: 0.0}


@pytest.mark.parametrize("k", sorted(ECHO_PS))
def test_forward_echo_gives_the_ripple_by_hand(k):
    delays = le.line_delays_ps(FREQ, lossless(SECTION), 0.1, lossless(SECTION), 0.0)
    assert delays[k] == pytest.approx(2 * k * 15.625 + ECHO_PS[k], abs=2e-3)


def test_return_echo_matches_forward_and_both_add():
    forward = le.line_delays_ps(FREQ, lossless(SECTION), 0.1, lossless(SECTION), 0.0)
    back = le.line_delays_ps(FREQ, lossless(SECTION), 0.0, lossless(SECTION), 0.1)
    both = le.line_delays_ps(FREQ, lossless(SECTION), 0.1, lossless(SECTION), 0.1)
    assert back == pytest.approx(forward, abs=1e-9)
    assert both[3] == pytest.approx(6 * 15.625 + 2 * ECHO_PS[3], abs=4e-3)
    assert both - 2 * np.arange(8) * 15.625 == pytest.approx(2 * (forward - 2 * np.arange(8) * 15.625), abs=1e-9)


def test_negative_echo_turns_the_ripple_over():
    delays = le.line_delays_ps(FREQ, lossless(SECTION), -0.1, lossless(SECTION), 0.0)
    assert delays[3] == pytest.approx(6 * 15.625 + 11.3636, abs=2e-3)


def test_steps_follow_the_echo():
    delays = le.line_delays_ps(FREQ, lossless(SECTION), 0.1, lossless(SECTION), 0.0)
    # from tap 3 to tap 4, T goes from 125 to 93.75 ps at cos(3*pi/4)
    g, t, c = 0.1, 93.75, math.cos(3 * math.pi / 4)
    tap4 = g * t * (g + c) / (1 + 2 * g * c + g * g)
    assert mm.steps(delays)[3] == pytest.approx(31.25 + tap4 - ECHO_PS[3], abs=3e-3)


# ------------------------------------------------------------------------------
# Impedance and reflection
# ------------------------------------------------------------------------------

def test_pi_section_impedance():
    zs = 1j * OMEGA * L_SECTION
    gamma = le.outgoing(np.arccosh(1 - OMEGA ** 2 * L_SECTION * C_NODE / 2 + 0j))
    z0, half_node = le.characteristic(gamma, zs)
    # sqrt(L/C) / sqrt(1 - w^2 L C / 4) = 100 / sqrt(1 - 0.011412) at 4 GHz
    centre = 20
    assert z0[centre].real == pytest.approx(100.5756, abs=1e-3)
    assert abs(z0[centre].imag) < 1e-9
    assert half_node[centre] == pytest.approx(1j * OMEGA[centre] * C_NODE / 2, rel=1e-9)


def test_reflection_of_known_loads():
    zs = R_SECTION + 1j * OMEGA * L_SECTION
    gamma = le.outgoing(np.arccosh(1 + zs * (G_NODE + 1j * OMEGA * C_NODE) / 2))
    z0, half_node = le.characteristic(gamma, zs)
    assert le.reflection(1 / z0 + half_node, gamma, zs) == pytest.approx(np.zeros(len(FREQ)), abs=1e-12)
    assert le.reflection(1 / (1.1 * z0) + half_node, gamma, zs) == pytest.approx(np.full(len(FREQ), 1 / 21))
    assert le.reflection(1.1 / z0 + half_node, gamma, zs) == pytest.approx(np.full(len(FREQ), -1 / 21))


@pytest.mark.parametrize("far_ohm, far_cap", [(100.0, 16e-12), (112.0, 16e-12), (90.0, 4e-12)])
def test_ladder_nodes_follow_the_echo_equation(far_ohm, far_cap):
    zs, node, shunt = line_setup(far_ohm, far_cap)
    # forward: the balun drives node 0 through 100 ohm
    forward = ladder_solution(zs, shunt, 0, np.full(len(FREQ), 1 / 100.0))
    gamma = le.propagation(forward)
    assert gamma == pytest.approx(le.outgoing(np.arccosh(1 + zs * node / 2)), rel=1e-9)
    refl = le.reflection(shunt[-1], gamma, zs)
    for k in range(mm.LINE_NODES):
        expected = le.node_wave(gamma, refl, k) / le.node_wave(gamma, refl, 0)
        assert forward[k] / forward[0] == pytest.approx(expected, rel=1e-9)
    # return: a tap's current into node k, read at node 0
    at_zero = np.array([ladder_solution(zs, shunt, k, np.zeros(len(FREQ)))[0] for k in range(mm.LINE_NODES)])
    for k in range(mm.LINE_NODES):
        expected = le.node_wave(gamma, refl, k) / le.node_wave(gamma, refl, 0)
        assert at_zero[k] / at_zero[0] == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Whole model on ladder runs
# ------------------------------------------------------------------------------

def ladder_runs(forward_far=(108.0, 16e-12), return_far=(95.0, 16e-12), return_cap=80e-15):
    """Line node run and loaded-line run of two ladders with known far ends."""
    zs, node_f, shunt_f = line_setup(*forward_far)
    _, node_r, shunt_r = line_setup(*return_far, node_cap=return_cap)
    forward = ladder_solution(zs, shunt_f, 0, np.full(len(FREQ), 1 / 100.0))
    # tap 7 drives the return line from its far end
    back = ladder_solution(zs, shunt_r, 7, np.zeros(len(FREQ)))
    out = back[0] * 0.8 * np.exp(-1j * OMEGA * 9e-12)
    line_vectors = list(forward) + list(back) + [out]
    load_vectors = [1 / zs] + list(shunt_f) + list(shunt_r)
    return line_vectors, load_vectors, (zs, shunt_f, shunt_r)


def test_echo_model_on_ladders():
    line_vectors, load_vectors, (zs, shunt_f, shunt_r) = ladder_runs()
    model = le.echo_model(FREQ, line_vectors, FREQ, load_vectors)
    gamma_f = le.outgoing(np.arccosh(1 + zs * shunt_f[3] / 2))
    gamma_r = le.outgoing(np.arccosh(1 + zs * shunt_r[3] / 2))
    refl_f = le.reflection(shunt_f[-1], gamma_f, zs)
    refl_r = le.reflection(shunt_r[-1], gamma_r, zs)
    assert model["reflection_forward"] == pytest.approx(refl_f[20], rel=1e-9)
    assert model["reflection_return"] == pytest.approx(refl_r[20], rel=1e-9)
    # a 108 ohm far end on a line near 100 ohm reflects a few percent
    assert 0.02 < abs(model["reflection_forward"]) < 0.06
    assert 0.01 < abs(model["reflection_return"]) < 0.06
    expected = le.line_delays_ps(FREQ, gamma_f, refl_f, gamma_r, refl_r)
    assert model["line_ps"] == pytest.approx(expected, abs=1e-9)
    assert model["node0_echo_ps"] == pytest.approx(le.delay_near(FREQ, 1 + refl_f * np.exp(-14 * gamma_f)) * 1e12)
    assert model["phase_mismatch"] < 1e-9

    # the node 0 echo taken off the balun's delay leaves its direct part alone
    line = mm.line_delays(FREQ, line_vectors)
    direct = le.delay_near(FREQ, line_vectors[0] / le.node_wave(gamma_f, refl_f, 0)) * 1e12
    assert line["balun_ps"] - model["node0_echo_ps"] == pytest.approx(direct, abs=1e-6)


def test_echo_model_matches_ladder_tap_delays():
    """Tap delays read straight off the two ladders give the model's steps."""
    line_vectors, load_vectors, (zs, shunt_f, shunt_r) = ladder_runs()
    forward = np.array(line_vectors[:mm.LINE_NODES])
    at_zero = np.array([ladder_solution(zs, shunt_r, k, np.zeros(len(FREQ)))[0] for k in range(mm.LINE_NODES)])
    direct = [le.delay_near(FREQ, forward[k] * at_zero[k]) * 1e12 for k in range(mm.LINE_NODES)]
    model = le.echo_model(FREQ, line_vectors, FREQ, load_vectors)
    assert mm.step_errors(model["line_ps"], direct) == pytest.approx(np.zeros(7), abs=1e-6)


# ------------------------------------------------------------------------------
# Worst of the two lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("forward, back, worst, line", [
    (1.03, 1.01, 0.03, "forward"),
    (1.01, 1.03, 0.03, "return"),
    (0.96, 1.01, 0.04, "forward"),
    (1.01, 0.96, 0.04, "return"),
])
def test_phase_mismatch_picks_the_worse_line(forward, back, worst, line):
    gamma = lossless(8.5e-12, 0.014)
    first = {"forward": gamma.real + 1j * gamma.imag * forward, "return": gamma.real + 1j * gamma.imag * back}
    value, name = le.phase_mismatch(first, {"forward": gamma, "return": gamma})
    assert (value, name) == (pytest.approx(worst), line)


@pytest.mark.parametrize("which", ["forward", "return"])
def test_echo_model_rejects_a_block_run_of_another_line(which):
    line_vectors, load_vectors, _ = ladder_runs()
    first = 1 if which == "forward" else 1 + mm.LINE_NODES
    # interior nodes 10% heavier in the loaded-line run alone
    for n in range(first + 1, first + mm.LINE_NODES - 1):
        load_vectors[n] = load_vectors[n] * 1.1
    with pytest.raises(MeasureError, match=f"{which} line: .* differ by 4.[0-9]% in phase"):
        le.echo_model(FREQ, line_vectors, FREQ, load_vectors)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_echo_model_rejects_wrong_counts_and_grids():
    line_vectors, load_vectors, _ = ladder_runs()
    with pytest.raises(MeasureError, match="16 line vectors"):
        le.echo_model(FREQ, line_vectors[:-1], FREQ, load_vectors)
    with pytest.raises(MeasureError, match="16 load vectors"):
        le.echo_model(FREQ, line_vectors, FREQ, load_vectors[:-1])
    with pytest.raises(MeasureError, match="different frequencies"):
        le.echo_model(FREQ, line_vectors, FREQ * 1.001, load_vectors)
    with pytest.raises(MeasureError, match="different frequencies"):
        le.echo_model(FREQ, line_vectors, FREQ[:-1], [v[:-1] for v in load_vectors])


def test_echo_model_rejects_dead_or_broken_vectors():
    line_vectors, load_vectors, _ = ladder_runs()
    broken = list(line_vectors)
    broken[3] = np.zeros(len(FREQ), dtype=complex)
    with pytest.raises(MeasureError, match="zero or not finite"):
        le.echo_model(FREQ, broken, FREQ, load_vectors)
    broken = list(load_vectors)
    broken[0] = np.zeros(len(FREQ), dtype=complex)
    with pytest.raises(MeasureError, match="section admittance is zero"):
        le.echo_model(FREQ, line_vectors, FREQ, broken)
    broken = list(load_vectors)
    broken[mm.LINE_NODES] = broken[mm.LINE_NODES] * np.nan
    with pytest.raises(MeasureError, match="not finite"):
        le.echo_model(FREQ, line_vectors, FREQ, broken)


def test_delay_near_needs_the_window():
    h = np.exp(-1j * OMEGA * 20e-12)
    assert le.delay_near(FREQ, h) == pytest.approx(20e-12, rel=1e-9)
    with pytest.raises(MeasureError, match="fewer than three points"):
        le.delay_near(FREQ[::20], h[::20])
    with pytest.raises(MeasureError, match="outside"):
        le.delay_near(FREQ, h, at=4.15e9)


def test_read_load_rejects_missing_and_garbled_files(tmp_path):
    _, load_vectors, _ = ladder_runs()
    path = tmp_path / "line_load.dat"
    with pytest.raises(MeasureError, match="line_load.dat is missing"):
        le.read_load(path)
    write_complex(path, load_vectors)
    freq, vectors = le.read_load(path)
    assert len(vectors) == 17 and freq == pytest.approx(FREQ)
    write_complex(path, load_vectors[:-1])
    with pytest.raises(MeasureError, match="columns"):
        le.read_load(path)
    write_complex(path, load_vectors)
    path.write_text(path.read_text().replace("e-03", "e-O3", 1))
    with pytest.raises(MeasureError, match="not a number"):
        le.read_load(path)


def test_params_need_eight_line_delays(tmp_path):
    gain = np.zeros((mm.TAPS, mm.CODES))
    with pytest.raises(MeasureError, match="not 8 finite values"):
        mm.write_params(tmp_path / "p.txt", 0.0, 30.0, [17.0] * 7, gain, gain, [(0, 0), (1, 1)])
    with pytest.raises(MeasureError, match="not 8 finite values"):
        mm.write_params(tmp_path / "p.txt", 0.0, 30.0, [17.0] * 7 + [math.nan], gain, gain, [(0, 0), (1, 1)])
    mm.write_params(tmp_path / "p.txt", 0.0, 30.0, [17.0 * k for k in range(8)], gain, gain, [(0, 0), (1, 1)])
    assert "line_delay 0.000000 17.000000 34.000000" in (tmp_path / "p.txt").read_text()


def test_code_sources():
    lines = run_model.code_sources({"lqf": 16, "lqr": 16}).splitlines()
    assert lines == ["vlqf0  lqf0  0  0", "vlqf1  lqf1  0  0", "vlqf2  lqf2  0  0", "vlqf3  lqf3  0  0",
                     "vlqf4  lqf4  hi  0", "vlqr0  lqr0  0  0", "vlqr1  lqr1  0  0", "vlqr2  lqr2  0  0",
                     "vlqr3  lqr3  0  0", "vlqr4  lqr4  hi  0"]
    # LSB first, each group at its own code
    assert run_model.code_sources({"zq": 5, "lqf": 24}).splitlines()[:3] == ["vzq0  zq0  hi  0", "vzq1  zq1  0  0",
                                                                           "vzq2  zq2  hi  0"]
    assert run_model.code_sources({"zq": 5, "lqf": 24}).splitlines()[5:] == [
        "vlqf0  lqf0  0  0", "vlqf1  lqf1  0  0", "vlqf2  lqf2  0  0", "vlqf3  lqf3  hi  0", "vlqf4  lqf4  hi  0"]
    with pytest.raises(MeasureError, match="not a 5-bit code"):
        run_model.code_sources({"zq": 32})


def test_params_refuse_bad_calibration(tmp_path):
    gain = np.zeros((8, 16))
    for codes in ((16, 32), (16,), (16.5, 17)):
        with pytest.raises(MeasureError):
            mm.write_params(tmp_path / "p.txt", 0.0, 30.0, [17.0] * 8, gain, gain, [(0, 0), (1, 1)], calibration=codes)
    mm.write_params(tmp_path / "p.txt", 0.0, 30.0, [17.0] * 8, gain, gain, [(0, 0), (1, 1)], calibration=(3, 28))
    assert (tmp_path / "p.txt").read_text().splitlines()[1] == "calibration 3 28"
