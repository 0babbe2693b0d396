# ------------------------------------------------------------------------------
# test_model_measure.py    known answers for the model bench measurements
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model_measure as mm  # noqa: E402
import run_model  # noqa: E402
from model_measure import MeasureError  # noqa: E402

FREQ = np.linspace(3.8e9, 4.2e9, 41)
OMEGA = 2 * math.pi * FREQ


def write_complex(path, vectors, freq=FREQ):
    """A complex wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = " ".join(f"y{i} y{i}" for i in range(len(vectors)))
    lines = [f" frequency {names}"]
    for row, f in enumerate(freq):
        values = " ".join(f"{v[row].real:.10e} {v[row].imag:.10e}" for v in vectors)
        lines.append(f" {f:.10e} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def delayed(tau, gain=1.0):
    return gain * np.exp(-1j * OMEGA * tau)


# ------------------------------------------------------------------------------
# Templates and logs
# ------------------------------------------------------------------------------

def test_render_fills_every_field():
    text = mm.render(".include @HEADER@\nwrdata @DIR@/a.dat @DIR@/b.dat", {"HEADER": "h.spice", "DIR": "/run"})
    assert text == ".include h.spice\nwrdata /run/a.dat /run/b.dat"


def test_render_rejects_unknown_and_unfilled_fields():
    with pytest.raises(MeasureError, match="no field @STOP@"):
        mm.render("tran 10p @END@", {"STOP": "1n", "END": "2n"})
    with pytest.raises(MeasureError, match="not filled: @DRIVE@"):
        mm.render("@DRIVE@\ntran 10p @STOP@", {"STOP": "1n"})


def test_templates_hold_their_fields():
    for name, fields in (("core_gain", ("CONTROLS",)), ("tap_delay", ("CODES",)),
                         ("detector", ("DRIVE", "STOP", "CODES")),
                         ("core_chain", ("CONTROLS", "CHECK_SETUP", "CHECK_CODE", "TRIM_SETUP")),
                         ("line_load", ("CODES",)), ("noise", ("CODES",)),
                         ("tone_gain", ("CONTROLS", "TONE", "CODE", "TAP_SETUP", "STOP"))):
        values = {key: "x" for key in ("HEADER", "NETLIST", "DIR") + tuple(fields)}
        mm.render((ROOT / "model" / f"{name}.sp").read_text(), values)
    mm.render((ROOT / "model" / "comparator_noise.sp").read_text(),
              {key: "x" for key in ("HEADER", "NETLIST", "COMMON", "REPLICA")})


def test_offset_deck_from_the_bench():
    template = mm.offset_deck((ROOT / "benches" / "offset.sp").read_text())
    text = mm.render(template, {"HEADER": "/run/h.spice", "NETLIST": "/run/n.spice", "DIR": "/run"})
    lines = text.splitlines()
    assert lines[0].startswith("offset:")
    assert lines[1:4] == [".include /run/h.spice", ".include /run/n.spice", ".options klu"]
    assert "wrdata /run/offset.dat level applied decision" in lines
    assert lines.index("echo offset finished") == lines.index(".endc") - 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("wrdata offset.dat", "wrdata other.dat"), "'wrdata offset.dat'"),
    (lambda text: text.replace(".endc", "*"), "'.endc'"),
    (lambda text: text.split("\n")[0], "no body"),
])
def test_offset_deck_rejects(edit, message):
    with pytest.raises(MeasureError, match=message):
        mm.offset_deck(edit((ROOT / "benches" / "offset.sp").read_text()))


def test_check_log():
    mm.check_log("gain 0 0 -1\ncore_gain finished\n", "Warning: redefinition\n", "core_gain")
    with pytest.raises(MeasureError, match="did not finish"):
        mm.check_log("gain 0 0 -1\n", "", "core_gain")
    with pytest.raises(MeasureError, match="no such vector"):
        mm.check_log("core_gain finished\n", "Error: no such vector v(vdd)\n", "core_gain")
    with pytest.raises(MeasureError, match="fatal"):
        mm.check_log("ERROR: fatal error in ngspice\ndetector finished\n", "", "detector")


# ------------------------------------------------------------------------------
# Gain table
# ------------------------------------------------------------------------------

def gain_lines(table, order=None):
    pairs = [(k, code) for k in range(mm.TAPS) for code in range(mm.CODES)]
    if order is not None:
        pairs = [pairs[i] for i in order]
    return "\n".join(f"gain {k} {code} {table[k, code]:.4f}" for k, code in pairs) + "\n"


def known_table():
    k, code = np.meshgrid(np.arange(mm.TAPS), np.arange(mm.CODES), indexing="ij")
    return -20.0 + 0.25 * code - 0.1 * k


def test_gain_table_any_order():
    table = known_table()
    order = np.random.default_rng(3).permutation(mm.TAPS * mm.CODES)
    text = "Doing analysis at TEMP = 27\n" + gain_lines(table, order) + "core_gain finished\n"
    assert np.allclose(mm.parse_gain_log(text), table, atol=1e-9)


def test_gain_table_from_a_real_log():
    table = mm.parse_gain_log((CASES / "model_core_gain.log").read_text())
    assert table[0, 0] == -18.7224
    assert table[3, 8] == -16.5939
    assert table[7, 15] == -15.9006
    assert np.all(np.diff(table, axis=1) > 0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("gain 3 7 -18.5500\n", ""), "tap 3 code 7 is missing"),
    (lambda text: text + "gain 3 7 -18.5500\n", "appears twice"),
    (lambda text: text.replace("gain 3 7 -18.5500", "gain 3 7 Note:"), "not a number"),
    (lambda text: text.replace("gain 3 7 -18.5500", "gain 3 7 nan"), "not finite"),
    (lambda text: text.replace("gain 3 7 -18.5500", "gain 3 7 -101.0"), "not physical"),
    (lambda text: text.replace("gain 3 7 -18.5500", "gain 3 7 -18.55 1"), "garbled"),
    (lambda text: text.replace("gain 3 7 -18.5500", "gain 9 7 -18.55"), "out of range"),
    (lambda text: "", "missing"),
])
def test_gain_table_rejects(edit, message):
    text = gain_lines(known_table())
    assert "gain 3 7 -18.5500\n" in text
    with pytest.raises(MeasureError, match=message):
        mm.parse_gain_log(edit(text))


def test_check_line():
    assert mm.parse_check((CASES / "model_core_chain.log").read_text()) == (7, 9, -16.6933)
    with pytest.raises(MeasureError, match="0 check lines"):
        mm.parse_check("core_chain finished\n")
    with pytest.raises(MeasureError, match="2 check lines"):
        mm.parse_check("check 7 9 -16.6\ncheck 7 9 -16.6\n")
    with pytest.raises(MeasureError, match="not a number"):
        mm.parse_check("check 7 9 abc\n")


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def ladder(section_l, section_c, reflection, nodes=8, backward=False):
    """Node voltages of a lossless LC ladder carrying a wave and its echo."""
    gamma = np.arccosh(1 - OMEGA ** 2 * section_l * section_c / 2 + 0j)
    gamma = np.where(gamma.imag < 0, -gamma, gamma)
    n = np.arange(nodes)[:, None]
    if backward:
        n = nodes - 1 - n
    return list(np.exp(-gamma * n) + reflection * np.exp(gamma * (n - 2 * (nodes - 1))))


def ladder_delay(section_l, section_c):
    """d(beta)/d(omega) at 4 GHz, from beta = 2 asin(omega sqrt(LC) / 2)."""
    root = math.sqrt(section_l * section_c)
    return root / math.sqrt(1 - (2 * math.pi * 4e9 * root / 2) ** 2)


@pytest.mark.parametrize("reflection", [0.0, 0.3, -0.2j])
def test_section_delay_ignores_echoes(reflection):
    expected = ladder_delay(0.85e-9, 85e-15)
    assert expected == pytest.approx(8.549e-12, abs=1e-15)
    delays = mm.section_delays(FREQ, ladder(0.85e-9, 85e-15, reflection))
    assert len(delays) == 6
    assert np.allclose(delays, expected, rtol=1e-4)


def test_section_delay_differs_from_node_to_node_delay():
    nodes = ladder(0.85e-9, 85e-15, 0.3)
    naive = mm.delay_at(FREQ, nodes[4]) - mm.delay_at(FREQ, nodes[3])
    assert abs(naive - ladder_delay(0.85e-9, 85e-15)) > 1e-12


def test_section_delay_needs_three_nodes_and_a_sane_phase():
    with pytest.raises(MeasureError, match="three nodes"):
        mm.section_delays(FREQ, ladder(0.85e-9, 85e-15, 0.0, nodes=2))
    with pytest.raises(MeasureError, match="0 to 90 degrees"):
        mm.section_delays(FREQ, ladder(8e-9, 850e-15, 0.0))


def test_line_delays():
    forward = [v * np.exp(-1j * OMEGA * 12e-12) for v in ladder(0.85e-9, 85e-15, 0.1)]
    back = ladder(0.81e-9, 85e-15, 0.05, backward=True)
    out = back[0] * 0.8 * np.exp(-1j * OMEGA * 9e-12)
    line = mm.line_delays(FREQ, forward + back + [out])
    forward_ps = ladder_delay(0.85e-9, 85e-15) * 1e12
    return_ps = ladder_delay(0.81e-9, 85e-15) * 1e12
    assert line["forward_ps"] == pytest.approx(forward_ps, abs=1e-3)
    assert line["return_ps"] == pytest.approx(return_ps, abs=1e-3)
    assert line["section_ps"] == pytest.approx((forward_ps + return_ps) / 2, abs=1e-3)
    assert line["output_ps"] == pytest.approx(9.0, abs=1e-3)
    assert line["output_gain"] == pytest.approx(0.8, rel=1e-9)
    assert line["common_ps"] == pytest.approx(line["balun_ps"] + 9.0, abs=1e-3)


def test_line_delays_reject_wrong_count_and_implausible_sections():
    nodes = ladder(0.85e-9, 85e-15, 0.0)
    with pytest.raises(MeasureError, match="16 line vectors"):
        mm.line_delays(FREQ, nodes + nodes)
    fast = ladder(0.1e-9, 10e-15, 0.0)
    with pytest.raises(MeasureError, match="not physical"):
        mm.line_delays(FREQ, fast + fast + [fast[0]])


def tap_files(folder, delays_ps):
    paths = []
    for code in range(mm.CODES):
        path = folder / f"tap_delay_{code}.dat"
        write_complex(path, [delayed(delays_ps[k, code] * 1e-12, -3e-3) for k in range(mm.TAPS)])
        paths.append(path)
    return paths


def test_tap_delay_table(tmp_path):
    k, code = np.meshgrid(np.arange(mm.TAPS), np.arange(mm.CODES), indexing="ij")
    expected = 15.0 - 0.25 * code - 0.3 * k
    table = mm.tap_delay_table(tap_files(tmp_path, expected))
    assert np.allclose(table, expected, atol=1e-4)


def test_tap_delay_table_rejects(tmp_path):
    expected = np.full((mm.TAPS, mm.CODES), 12.0)
    paths = tap_files(tmp_path, expected)
    with pytest.raises(MeasureError, match="15 tap delay files"):
        mm.tap_delay_table(paths[:-1])
    paths[4].unlink()
    with pytest.raises(MeasureError, match="tap_delay_4.dat is missing"):
        mm.tap_delay_table(paths)
    expected[2, 4] = -3.0
    paths = tap_files(tmp_path, expected)
    with pytest.raises(MeasureError, match="tap 2 delay of -3 ps is not physical"):
        mm.tap_delay_table(paths)
    expected[2, 4] = 12.0
    paths = tap_files(tmp_path, expected)
    paths[6].write_text(paths[6].read_text().replace("e-03", "e-O3", 1))
    with pytest.raises(MeasureError, match="not a number"):
        mm.tap_delay_table(paths)


def test_step_errors_either_sign():
    model = [40.0 + 17.0 * k for k in range(8)]
    chain = [40.0 + 17.0 * k for k in range(8)]
    chain[3] += 1.5
    assert mm.step_errors(model, chain).tolist() == pytest.approx([0, 0, 1.5, 1.5, 0, 0, 0])
    chain[3] -= 3.0
    assert mm.step_errors(model, chain).tolist() == pytest.approx([0, 0, 1.5, 1.5, 0, 0, 0])
    with pytest.raises(MeasureError, match="7 tap delays"):
        mm.step_errors(model[:7], chain[:7])


def test_steps_scale():
    assert mm.steps([10 + 34 * k for k in range(8)]).tolist() == [34.0] * 7


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 1.1, 2.9])
def test_tone_amplitude(phase):
    step = 10e-12
    t = np.arange(0, 2e-9 + step / 2, step)
    t[1:-1] += np.random.default_rng(2).uniform(-0.3, 0.3, len(t) - 2) * step
    v = 0.0123 * np.sin(2 * math.pi * 4e9 * t + phase) - 0.4 + 0.001 * np.sin(2 * math.pi * 12e9 * t)
    assert mm.tone_amplitude(t, v, 4e9) == pytest.approx(0.0123, rel=2e-3)
    assert mm.tone_amplitude(t, 2 * v, 4e9) == pytest.approx(0.0246, rel=2e-3)


def tone_record(amplitude_v, stop=16e-9, step=10e-12, start_v=None):
    """Output under the tone: a start-up of another amplitude, then the settled tone."""
    t = np.arange(0, stop + step / 2, step)
    t[1:-1] += np.random.default_rng(3).uniform(-0.3, 0.3, len(t) - 2) * step
    envelope = np.where(t < stop / 2, amplitude_v if start_v is None else start_v, amplitude_v)
    return t, envelope * np.sin(2 * math.pi * 4e9 * t + 0.4) - 0.03


def test_tone_gain_known_answer():
    # 170 mV of EMF and 22.5 mV at the output: 20 log(22.5 / 170) + 3 = -14.566 dB
    t, vod = tone_record(0.0225)
    assert mm.tone_gain_db(t, vod, 170.0, 8e-9) == pytest.approx(-14.566, abs=2e-3)
    # twice the output is 6 dB more, and the window skips the start-up
    t, vod = tone_record(0.045, start_v=0.01)
    assert mm.tone_gain_db(t, vod, 170.0, 8e-9) == pytest.approx(-14.566 + 6.021, abs=2e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda t, v: (t, v * 0), "no tone"),
    (lambda t, v: (t, np.where(t > 10e-9, np.nan, v)), "not one finite trace"),
    (lambda t, v: (t[:-5], v), "not one finite trace"),
    (lambda t, v: (t[t < 5e-9], v[t < 5e-9]), "shorter than"),
    (lambda t, v: (t[::20], v[::20]), "ten points a carrier period"),
])
def test_tone_gain_rejects(edit, message):
    t, vod = edit(*tone_record(0.0225))
    with pytest.raises(MeasureError, match=message):
        mm.tone_gain_db(t, vod, 170.0, 8e-9)


def test_small_signal_line():
    assert mm.parse_small_signal("x\nsmall_signal 7 10 -14.4578\ntone_gain finished\n") == (7, 10, -14.4578)
    with pytest.raises(MeasureError, match="0 small_signal lines"):
        mm.parse_small_signal("tone_gain finished\n")
    with pytest.raises(MeasureError, match="2 small_signal lines"):
        mm.parse_small_signal("small_signal 7 10 -14.4\nsmall_signal 7 10 -14.4\n")
    with pytest.raises(MeasureError, match="not a number"):
        mm.parse_small_signal("small_signal 7 10 abc\n")


def test_scale_tap_code_from_the_controller():
    assert run_model.scale_tap_code((ROOT / "rtl" / "trim_ctrl.sv").read_text()) == 10
    with pytest.raises(MeasureError, match="no SCALE_TAP_CODE"):
        run_model.scale_tap_code("localparam logic [3:0] SCALE_TAP = 4'd10;")


def detector_record(levels_mv, outputs_mv, starts, stop, step=10e-12):
    t = np.arange(0, stop + step / 2, step)
    # an uneven grid, as ngspice's breakpoints leave it
    t[1:-1] += np.random.default_rng(5).uniform(-0.3, 0.3, len(t) - 2) * step
    amplitude = np.zeros_like(t)
    output = np.zeros_like(t)
    for start, level, value in zip(starts, levels_mv, outputs_mv):
        amplitude[t >= start] = level * 1e-3
        output[t >= start] = value * 1e-3
    return t, output, amplitude * np.sin(2 * math.pi * 4e9 * t + 0.7) + 0.02


def test_detector_points():
    t, level, vod = detector_record([8.0, 10.0, 12.5], [14.0, 21.0, 32.0], [0, 140e-9, 260e-9], 380e-9)
    level[0] = 0.4e-3
    points = mm.detector_points(t, level, vod, [139e-9, 259e-9, 379e-9], 10e-9)
    assert np.allclose(points, [(0.0, 0.4), (8.0, 14.0), (10.0, 21.0), (12.5, 32.0)], atol=1e-6)


def test_detector_points_reject():
    t, level, vod = detector_record([8.0, 10.0, 12.5], [14.0, 21.0, 32.0], [0, 140e-9, 260e-9], 380e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        mm.detector_points(t, level, vod, [139e-9, 259e-9, 381e-9], 10e-9)
    with pytest.raises(MeasureError, match="does not start at t = 0"):
        mm.detector_points(t[1:], level[1:], vod[1:], [139e-9], 10e-9)
    with pytest.raises(MeasureError, match="too few points"):
        mm.detector_points(t[::200], level[::200], vod[::200], [139e-9], 10e-9)
    t, level, vod = detector_record([8.0, 10.0, 12.5], [14.0, 13.0, 32.0], [0, 140e-9, 260e-9], 380e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        mm.detector_points(t, level, vod, [139e-9, 259e-9, 379e-9], 10e-9)


def test_drive_sources_add_up_to_each_level():
    lines = run_model.drive_sources([0.010, 0.013, 0.016]).splitlines()
    assert len(lines) == 6
    halves = {side: sum(float(line.split("sin(0 ")[1].split()[0]) for line in lines if line.startswith(f"vs{side}"))
              for side in "pn"}
    assert halves["p"] == pytest.approx(0.008)
    assert halves["n"] == pytest.approx(-0.008)
    assert lines[0].split()[1:3] == ["rp", "sp1"]
    assert lines[2].split()[1:3] == ["sp2", "vdd"]
    assert " 8n " in lines[0] and " 108n " in lines[1] and " 208n " in lines[2]


def test_detector_levels_are_read_at_the_first_strobe():
    # a level starts on a rising clk edge (8 ns + k 20 ns) and the first strobe
    # after four quiet cycles fires 1.4 ns after the falling edge that follows
    for start, sample in zip(run_model.LEVEL_STARTS_NS, run_model.SAMPLES_NS):
        assert (start - 8.0) % 20.0 == 0
        assert sample == start + 4 * 20.0 + 10.0 + 1.5 - 0.5
    assert all(sample < start for sample, start in zip(run_model.SAMPLES_NS, run_model.LEVEL_STARTS_NS[1:]))
    assert run_model.SAMPLES_NS[-1] < run_model.STOP_NS


def test_drive_sources_need_whole_periods(monkeypatch):
    monkeypatch.setattr(run_model, "LEVEL_STARTS_NS", (0.0, 140.1, 260.0))
    with pytest.raises(MeasureError, match="carrier period"):
        run_model.drive_sources([0.010, 0.013, 0.016])


def test_dac_setup_bits():
    lines = run_model.dac_setup([0, 0, 0, 0, 0, 0, 15, 9]).splitlines()
    assert len(lines) == 32
    assert lines[24:] == ["alter vd24 dc = $hi", "alter vd25 dc = $hi", "alter vd26 dc = $hi",
                          "alter vd27 dc = $hi", "alter vd28 dc = $hi", "alter vd29 dc = 0",
                          "alter vd30 dc = 0", "alter vd31 dc = $hi"]


# ------------------------------------------------------------------------------
# Spread and worst
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-16.5, -16.9, -16.2, -16.6], [-16.2, -16.6, -16.9, -16.5]])
def test_spread_either_order(values):
    assert mm.spread(values) == pytest.approx(0.7)


@pytest.mark.parametrize("values, index", [([0.2, 1.3, 0.4], 1), ([1.3, 0.4, 0.2], 0), ([0.2, 0.4, 1.3], 2)])
def test_worst_either_order(values, index):
    assert mm.worst(values) == (1.3, index)


def test_spread_rejects():
    with pytest.raises(MeasureError):
        mm.spread([1.0])
    with pytest.raises(MeasureError):
        mm.spread([1.0, float("nan")])
    with pytest.raises(MeasureError):
        mm.worst([])


def test_gains_at_trimmed_codes():
    table = known_table()
    codes = [8, 9, 8, 7, 10, 8, 8, 15]
    gains = mm.gains_at(table, codes)
    assert gains[1] == pytest.approx(-20 + 0.25 * 9 - 0.1)
    assert gains[7] == pytest.approx(-20 + 0.25 * 15 - 0.7)
    with pytest.raises(MeasureError):
        mm.gains_at(table, codes[:7])
    with pytest.raises(MeasureError):
        mm.gains_at(table, codes[:7] + [16])


# ------------------------------------------------------------------------------
# Model bench output
# ------------------------------------------------------------------------------

def test_bench_output():
    bench = mm.parse_bench((CASES / "model_bench.log").read_text())
    assert bench["codes"] == [6, 6, 7, 8, 8, 8, 9, 9]
    assert bench["delays"][0] == 39.2073
    assert bench["gains"][7] == -16.6933
    assert bench["spread_db"] == 0.1729
    assert bench["spread_untrimmed_db"] == 0.6343
    assert bench["strobes"] == 160
    assert (bench["done"], bench["fault"]) == (1, 0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("spread_db = 0.1729\n", ""), "printed no spread_db"),
    (lambda text: text + "spread_db = 0.1729\n", "spread_db twice"),
    (lambda text: text.replace("ref_mv = 22.7461", "ref_mv = x"), "not a number"),
    (lambda text: text.replace("tap 4 code 8", "tap 3 code 8"), "tap 3 twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tap 5")),
     "taps \\[0, 1, 2, 3, 4, 6, 7\\]"),
    (lambda text: "", "printed no target_db"),
])
def test_bench_output_rejects(edit, message):
    text = (CASES / "model_bench.log").read_text()
    with pytest.raises(MeasureError, match=message):
        mm.parse_bench(edit(text))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_log_from_a_real_run():
    assert mm.parse_noise_log((CASES / "model_noise.log").read_text()) == pytest.approx(789.909)


def test_comparator_log_from_a_real_run():
    values = mm.parse_comparator_log((CASES / "model_comparator_noise.log").read_text())
    assert values["tint_s"] == pytest.approx(6.97863e-10)
    # 3.84007 nV/sqrt(Hz) over 1 / (2 * 697.863 ps) = 716.5 MHz
    assert values["noise_uv"] == pytest.approx(102.787, abs=0.01)


COMPARATOR_LOG = "comparator tint_s 5e-10\ncomparator density 4e-09\ncomparator_noise finished\n"


def test_comparator_rms_scales_with_time_and_density():
    assert mm.parse_comparator_log(COMPARATOR_LOG)["noise_uv"] == pytest.approx(126.491, abs=1e-3)
    longer = COMPARATOR_LOG.replace("5e-10", "2e-09")
    assert mm.parse_comparator_log(longer)["noise_uv"] == pytest.approx(63.246, abs=1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("comparator density 4e-09\n", ""), "density missing"),
    (lambda text: text.replace("4e-09", ""), "garbled"),
    (lambda text: text.replace("4e-09", "4e-09 V"), "garbled"),
    (lambda text: text.replace("4e-09", "four"), "not a number"),
    (lambda text: text.replace("4e-09", "nan"), "not finite"),
    (lambda text: text.replace("5e-10", "inf"), "not finite"),
    (lambda text: text.replace("5e-10", "-5e-10"), "not above zero"),
    (lambda text: text.replace("4e-09", "0"), "not above zero"),
    (lambda text: text + "comparator tint_s 6e-10\n", "twice"),
    (lambda text: text.replace("tint_s", "tint"), "garbled"),
    (lambda text: "", "tint_s, density missing"),
])
def test_comparator_log_rejects(edit, message):
    with pytest.raises(MeasureError, match=message):
        mm.parse_comparator_log(edit(COMPARATOR_LOG))


@pytest.mark.parametrize("text, message", [
    ("noise finished\n", "detref_mv missing"),
    ("noise detref_mv\nnoise finished\n", "garbled"),
    ("noise detref_mv -790\nnoise finished\n", "not above zero"),
    ("noise detref_mv nan\nnoise finished\n", "not finite"),
])
def test_noise_log_rejects(text, message):
    with pytest.raises(MeasureError, match=message):
        mm.parse_noise_log(text)


SWEEP = np.logspace(3, 10, 141)


def test_band_rms_of_a_white_density():
    density = np.full(SWEEP.size, 10e-9)
    # edges between sweep points
    assert mm.band_rms(SWEEP, density, 1.3e5, 7.7e6) == pytest.approx(10e-3 * math.sqrt(7.7e6 - 1.3e5), rel=1e-3)
    assert mm.band_rms(SWEEP, density, 1e3, 1e10) == pytest.approx(10e-3 * math.sqrt(1e10 - 1e3), rel=1e-3)


def test_band_rms_of_a_flicker_density():
    density = 1e-6 / np.sqrt(SWEEP)
    assert mm.band_rms(SWEEP, density, 2e4, 2e6) == pytest.approx(1.0 * math.sqrt(math.log(100)), rel=1e-3)


def test_band_rms_follows_the_band():
    density = np.where(SWEEP < 1e6, 100e-9, 1e-9)
    low = mm.band_rms(SWEEP, density, 1e4, 5e5)
    high = mm.band_rms(SWEEP, density, 2e6, 1e8)
    assert low == pytest.approx(100e-3 * math.sqrt(5e5 - 1e4), rel=1e-3)
    assert high == pytest.approx(1e-3 * math.sqrt(1e8 - 2e6), rel=1e-3)


def test_band_rms_agrees_with_ngspice():
    freq, (density,) = mm.measure.read_wrdata(CASES / "model_noise.dat", vectors=1)
    # onoise_total of the same noise.sp run over its whole sweep, 1 kHz to 10 GHz
    assert mm.band_rms(freq, density, 1e3, 1e10) == pytest.approx(241.8786, rel=2e-3)


@pytest.mark.parametrize("edit, low, high, message", [
    (lambda density: density, 500.0, 1e6, "outside the sweep"),
    (lambda density: density, 1e4, 2e10, "outside the sweep"),
    (lambda density: density, 1e6, 1e4, "outside the sweep"),
    (lambda density: density, float("nan"), 1e6, "outside the sweep"),
    (lambda density: -density, 1e4, 1e6, "at or below zero"),
    (lambda density: np.where(SWEEP > 1e5, np.nan, density), 1e4, 1e6, "not finite"),
    (lambda density: density[:-1], 1e4, 1e6, "one density each"),
])
def test_band_rms_rejects(edit, low, high, message):
    with pytest.raises(MeasureError, match=message):
        mm.band_rms(SWEEP, edit(np.full(SWEEP.size, 1e-8)), low, high)


def test_band_rms_needs_rising_frequencies():
    with pytest.raises(MeasureError, match="do not rise"):
        mm.band_rms(SWEEP[::-1], np.full(SWEEP.size, 1e-8), 1e4, 1e6)


@pytest.mark.parametrize("parts", [(300.0, 400.0), (400.0, 300.0)])
def test_noise_total_either_order(parts):
    assert mm.noise_total(*parts) == pytest.approx(500.0)


@pytest.mark.parametrize("parts", [(-230.0, 100.0), (230.0, -100.0), (0.0, 100.0), (float("nan"), 100.0),
                                   (230.0, float("inf"))])
def test_noise_total_rejects(parts):
    with pytest.raises(MeasureError, match="not a finite value"):
        mm.noise_total(*parts)


@pytest.mark.parametrize("noise_uv", [-250.0, float("nan"), float("inf")])
def test_params_reject_a_bad_noise(tmp_path, noise_uv):
    table = known_table()
    with pytest.raises(MeasureError, match="noise of"):
        mm.write_params(tmp_path / "params.txt", noise_uv, 30.0, np.full(mm.TAPS, 17.0), table,
                        np.full((mm.TAPS, mm.CODES), 20.0), [(0.0, 0.0), (10.0, 20.0)])


def test_pair_replica_from_the_cell():
    lines = mm.pair_replica((ROOT / "cells" / "strongarm.spice").read_text()).splitlines()
    devices = {line.split()[0]: line.split()[1:5] for line in lines}
    assert devices == {"xpair_in1": ["pair_n", "det_ac", "pair_ts", "0"],
                       "xpair_in2": ["pair_p", "detref", "pair_ts", "0"],
                       "xpair_rf1": ["pair_n", "det_ac", "pair_tr", "0"],
                       "xpair_rf2": ["pair_p", "detref", "pair_tr", "0"],
                       "xpair_ts": ["pair_ts", "vdd", "0", "0"],
                       "xpair_tr": ["pair_tr", "vdd", "0", "0"]}
    assert "w=32 l=0.3 nf=8" in lines[0]


def strongarm_text():
    return (ROOT / "cells" / "strongarm.spice").read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt strongarm", ".subckt other"), "0 subcircuits strongarm"),
    (lambda text: text + text, "2 subcircuits strongarm"),
    (lambda text: text.replace(".ends strongarm", ""), "no .ends"),
    (lambda text: text.replace("outn vdd vss", "vdd vss"), "8 ports"),
    (lambda text: text.replace("xin2  xp  inn", "xin2  xn  inn"), "one node"),
    (lambda text: text.replace("xrf1  xn  refn", "xrf1  outp refn"), "one node per side"),
    (lambda text: text.replace("xts   ts  clk", "xts   ts  vdd"), "no clocked tail"),
    (lambda text: text.replace("xtr   tr  clk  vss", "xtr   tr  clk  outn"), "no clocked tail"),
])
def test_pair_replica_rejects(edit, message):
    with pytest.raises(MeasureError, match=message):
        mm.pair_replica(edit(strongarm_text()))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    assert run_model.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_rejects_a_bad_seed(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "two")
    assert run_model.main() == 1
    assert "not a whole number" in capsys.readouterr().err


def test_command_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        # no models and no cells, so ngspice cannot build the core
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert run_model.main() == 1
    output = capsys.readouterr()
    # the calibration runs first, and no block deck runs after it fails
    assert "chain_cal" in output.err
    assert not (tmp_path / "core_gain.sp").exists()
    assert "spread_db" not in output.out


def test_trim_strobes_allow_one_retry_from_any_tap():
    run_model.check_strobes({"strobes": 180, "unmodelled_strobes": 0})
    run_model.check_strobes({"strobes": 200, "unmodelled_strobes": 0})    # tap 7 ran out
    run_model.check_strobes({"strobes": 340, "unmodelled_strobes": 0})    # tap 0 ran out
    for strobes, unmodelled in ((190, 0), (360, 0), (160, 0), (180, 1), (340, 1)):
        with pytest.raises(MeasureError, match="model bench strobed"):
            run_model.check_strobes({"strobes": strobes, "unmodelled_strobes": unmodelled})
