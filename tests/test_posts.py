# ------------------------------------------------------------------------------
# test_posts.py    known answers and bad inputs for the post scripts
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
FREQ = np.linspace(3.0e9, 5.0e9, 201)
CENTER = 3.95e9
HALF = 0.85e9
PORTS = ("inp", "inn", "outp", "outn")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def write_complex(path, freq, h):
    path.write_text("".join(f" {f:.8e} {z.real:.8e} {z.imag:.8e} \n" for f, z in zip(freq, h)))


def write_real(path, t, *vectors):
    rows = []
    for index, time in enumerate(t):
        rows.append("".join(f" {time:.8e} {vector[index]:.8e}" for vector in vectors) + " \n")
    path.write_text("".join(rows))


def run(script, folder, argument=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    command = [sys.executable, str(TOOLS / script)]
    if argument:
        command.append(str(folder))
    else:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


MESSAGES = {"missing": "is missing", "empty": "no data", "garbled": "not a number", "truncated": "does not cover",
            "nan": "not finite", "columns": "columns", "absurd": "not physical", "weak": "under", "cut": "cut",
            "coarse": "time step", "short": "at least", "no_switch": "is missing", "bad_switch": "one number",
            "late_switch": "too soon", "unswitched": "never switched"}


def assert_fails(result, damage):
    assert result.returncode != 0
    assert result.stdout == ""
    assert MESSAGES[damage] in result.stderr


def garble(path, line=5, text="4.1e9 0.3 O.2"):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# chain_post
# ------------------------------------------------------------------------------

DELAYS = [150e-12 + 17e-12 * tap for tap in range(8)]
DELAYS[5] += 1.5e-12
GAINS = [0.18 + 0.01 * tap for tap in range(8)]
OFF_GAIN = 1e-3


def delay_line(gain, delay, freq=FREQ):
    return gain * np.exp(-2j * math.pi * freq * delay)


def write_input(path, freq, load, source=1.0):
    # rf_in behind the board's 50 ohm, with both vectors as wrdata writes them
    v_in = source * load / (load + 50.0)
    v_source = np.full(len(freq), source, dtype=complex)
    path.write_text("".join(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {f:.8e} {b.real:.8e} {b.imag:.8e} \n"
                            for f, a, b in zip(freq, v_in, v_source)))


def series_rc(resistance, capacitance, freq=FREQ):
    return resistance + 1 / (2j * math.pi * freq * capacitance)


def series_rl(resistance, inductance, freq=FREQ):
    return resistance + 2j * math.pi * freq * inductance


def s11_db(load):
    return 20 * math.log10(abs((load - 50) / (load + 50)))


@pytest.fixture
def chain(tmp_path):
    for tap in range(8):
        write_complex(tmp_path / f"chain_{tap}.dat", FREQ, delay_line(GAINS[tap], DELAYS[tap]))
        write_input(tmp_path / f"input_{tap}.dat", FREQ, np.full(len(FREQ), 100.0 + 0j))
    write_complex(tmp_path / "chain_off.dat", FREQ, delay_line(OFF_GAIN, 90e-12))
    write_input(tmp_path / "input_off.dat", FREQ, np.full(len(FREQ), 100.0 + 0j))
    return tmp_path


def test_chain_pure_delays(chain):
    values = figures(run("chain_post.py", chain))
    steps = [(DELAYS[tap + 1] - DELAYS[tap]) * 1e12 for tap in range(7)]
    assert values["step_ps"] == pytest.approx(steps, abs=1e-3)
    assert values["step_ps"][4] == pytest.approx(18.5, abs=1e-3)
    assert values["step_ps"][5] == pytest.approx(15.5, abs=1e-3)
    assert values["delay_ps"] == pytest.approx([d * 1e12 for d in DELAYS], abs=1e-3)
    assert max(values["ripple_ps"]) < 1e-3
    assert values["gain_db"] == pytest.approx([20 * math.log10(g) + 3 for g in GAINS], abs=1e-4)
    assert values["isolation_db"] == pytest.approx([20 * math.log10(g / OFF_GAIN) for g in GAINS], abs=1e-4)
    assert [len(values[name]) for name in ("step_ps", "ripple_ps", "isolation_db", "gain_db", "delay_ps")] \
        == [7, 8, 8, 8, 8]

    table = (chain / "chain_table.csv").read_text().splitlines()
    assert table[0] == "tap,delay_ps,gain_db,ripple_ps,isolation_db"
    assert len(table) == 9
    row = table[3].split(",")
    assert row[0] == "2"
    assert float(row[1]) == pytest.approx(DELAYS[2] * 1e12, abs=1e-3)


def test_chain_through_environment(chain):
    assert figures(run("chain_post.py", chain, argument=False))["step_ps"][0] == pytest.approx(17, abs=1e-3)


def ripple_phase(freq, delay, a, b):
    # phase of tau = delay + a x^2 + b x, x = f - CENTER
    x = freq - CENTER
    return -2 * math.pi * (delay * freq + a * x ** 3 / 3 + b * x ** 2 / 2)


def test_chain_worst_edges(chain):
    # tap 1: deviation and isolation worst at the low edge, tap 6: at the high edge
    a = 2e-12 / HALF ** 2
    cases = {1: (-1e-12 / HALF, +4.0), 6: (+3e-12 / HALF, -2.0)}
    for tap, (b, slope_db) in cases.items():
        gain_db = 20 * math.log10(GAINS[tap]) + slope_db * (FREQ - 4e9) / HALF
        # a deep dip outside the band must not count as isolation
        gain_db = np.where((FREQ < 3.05e9) | (FREQ > 4.9e9), gain_db - 30, gain_db)
        h = 10 ** (gain_db / 20) * np.exp(1j * ripple_phase(FREQ, DELAYS[tap], a, b))
        write_complex(chain / f"chain_{tap}.dat", FREQ, h)
    values = figures(run("chain_post.py", chain))

    for tap, (b, slope_db) in cases.items():
        assert values["ripple_ps"][tap] == pytest.approx((2 / 3 * a * HALF ** 2 + abs(b) * HALF) * 1e12, abs=0.01)
        low_edge = slope_db * (3.1e9 - 4e9) / HALF
        high_edge = slope_db * (4.8e9 - 4e9) / HALF
        expected = 20 * math.log10(GAINS[tap] / OFF_GAIN) + min(low_edge, high_edge)
        assert values["isolation_db"][tap] == pytest.approx(expected, abs=0.01)
    assert values["ripple_ps"][1] == pytest.approx(2.333, abs=0.01)
    assert values["ripple_ps"][6] == pytest.approx(4.333, abs=0.01)
    assert values["isolation_db"][1] < values["isolation_db"][6]
    assert values["ripple_ps"][0] < 1e-3


def test_chain_off_varies(chain):
    off_db = -60 + 6.0 * (FREQ - 4e9) / HALF
    write_complex(chain / "chain_off.dat", FREQ, 10 ** (off_db / 20) * np.exp(-2j * math.pi * FREQ * 90e-12))
    values = figures(run("chain_post.py", chain))
    expected = [20 * math.log10(g) + 60 - 6.0 * 0.8 / 0.85 for g in GAINS]
    assert values["isolation_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "truncated", "nan", "columns", "absurd"])
def test_chain_bad_input(chain, damage):
    target = chain / "chain_3.dat"
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        (chain / "chain_off.dat").write_text("")
    elif damage == "garbled":
        garble(target)
    elif damage == "truncated":
        short = FREQ[FREQ <= 4.5e9]
        write_complex(target, short, delay_line(0.2, 200e-12, short))
    elif damage == "nan":
        garble(target, 40, " 3.4e9 nan 0.1")
    elif damage == "columns":
        garble(target, 40, " 3.4e9 0.1 0.1 0.2")
    elif damage == "absurd":
        write_complex(target, FREQ, delay_line(50.0, 200e-12))
    result = run("chain_post.py", chain)
    assert_fails(result, damage)
    assert not (chain / "chain_table.csv").exists()


def test_input_match_known_loads(chain):
    # 100 ohm reflects a third, -9.54 dB
    values = figures(run("chain_post.py", chain))
    assert values["s11_db"] == [pytest.approx(-9.542, abs=1e-3)]

    # 25 ohm reflects a third with the other sign, 40 ohm a ninth
    write_input(chain / "input_4.dat", FREQ, np.full(len(FREQ), 25.0 + 0j), source=0.7)
    for setting in list(range(8)) + ["off"]:
        if setting != 4:
            write_input(chain / f"input_{setting}.dat", FREQ, np.full(len(FREQ), 40.0 + 0j))
    assert figures(run("chain_post.py", chain))["s11_db"] == [pytest.approx(-9.542, abs=1e-3)]

    # a matched input reads at the floor
    for setting in list(range(8)) + ["off"]:
        write_input(chain / f"input_{setting}.dat", FREQ, np.full(len(FREQ), 50.0 + 0j))
    assert figures(run("chain_post.py", chain))["s11_db"] == [pytest.approx(-200.0)]


@pytest.mark.parametrize("order", [(2, 7), (7, 2)])
def test_input_match_worst_setting_and_edge(chain, order):
    # a series RC is worst at the band's low edge, a series RL at its high edge
    first, second = order
    for setting in list(range(8)) + ["off"]:
        write_input(chain / f"input_{setting}.dat", FREQ, np.full(len(FREQ), 52.0 + 0j))
    capacitive = series_rc(50.0, 1e-12)
    inductive = series_rl(50.0, 1.5e-9)
    # a strong reflection outside the band must not count
    capacitive = np.where(FREQ < 3.05e9, 5.0 + 0j, capacitive)
    inductive = np.where(FREQ > 4.9e9, 500.0 + 0j, inductive)
    write_input(chain / f"input_{first}.dat", FREQ, capacitive)
    write_input(chain / f"input_{second}.dat", FREQ, inductive)
    low_edge = s11_db(series_rc(50.0, 1e-12, np.array([3.1e9]))[0])
    high_edge = s11_db(series_rl(50.0, 1.5e-9, np.array([4.8e9]))[0])
    assert low_edge == pytest.approx(-6.80, abs=0.01) and high_edge == pytest.approx(-7.70, abs=0.01)
    assert figures(run("chain_post.py", chain))["s11_db"] == [pytest.approx(low_edge, abs=0.02)]

    write_input(chain / f"input_{first}.dat", FREQ, series_rc(50.0, 8e-12))
    assert figures(run("chain_post.py", chain))["s11_db"] == [pytest.approx(high_edge, abs=0.02)]


@pytest.mark.parametrize("damage", ["missing", "garbled", "truncated", "columns", "zero"])
def test_input_match_bad_input(chain, damage):
    target = chain / "input_off.dat"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        garble(target, 12, " 3.1e9 0.6 O.1 3.1e9 1 0")
    elif damage == "truncated":
        short = FREQ[FREQ >= 3.5e9]
        write_input(target, short, np.full(len(short), 50.0 + 0j))
    elif damage == "columns":
        write_complex(target, FREQ, np.full(len(FREQ), 0.5 + 0j))
    elif damage == "zero":
        write_input(target, FREQ, np.full(len(FREQ), 50.0 + 0j), source=0.0)
    result = run("chain_post.py", chain)
    assert result.returncode != 0
    assert result.stdout == ""
    assert {"missing": "is missing", "garbled": "not a number", "truncated": "does not cover",
            "columns": "columns", "zero": "source voltage is zero"}[damage] in result.stderr
    assert not (chain / "chain_table.csv").exists()


def test_chain_no_folder():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(TOOLS / "chain_post.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no data folder" in result.stderr


# ------------------------------------------------------------------------------
# pulse_post
# ------------------------------------------------------------------------------

ARRIVALS = [1.5e-9 + 17e-12 * tap for tap in range(8)]
ARRIVALS[2] -= 2e-12


def pulse(t, centre, amplitude=0.05):
    sigma = 1e-9 / 2.3548
    return amplitude * np.exp(-0.5 * ((t - centre) / sigma) ** 2) * np.cos(2 * math.pi * 4e9 * (t - centre))


def pulse_times(seed, stop=4e-9):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(stop / 0.5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


@pytest.fixture
def pulses(tmp_path):
    for tap in range(8):
        t = pulse_times(tap)
        write_real(tmp_path / f"pulse_{tap}.dat", t, pulse(t, ARRIVALS[tap]) + 0.003)
    return tmp_path


def test_pulse_arrivals(pulses):
    values = figures(run("pulse_post.py", pulses))
    assert values["arrival_ps"] == pytest.approx([a * 1e12 for a in ARRIVALS], abs=0.05)
    assert values["step_ps"] == pytest.approx([(ARRIVALS[k + 1] - ARRIVALS[k]) * 1e12 for k in range(7)], abs=0.05)
    assert values["step_ps"][1] == pytest.approx(15, abs=0.05)
    assert values["step_ps"][2] == pytest.approx(19, abs=0.05)


def test_pulse_through_environment(pulses):
    assert len(figures(run("pulse_post.py", pulses, argument=False))["arrival_ps"]) == 8


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "columns", "weak", "cut", "coarse", "nan",
                                    "short"])
def test_pulse_bad_input(pulses, damage):
    target = pulses / "pulse_4.dat"
    t = pulse_times(4)
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("\n")
    elif damage == "garbled":
        garble(target, 100, " 1.0e-10 2.0e-3,")
    elif damage == "columns":
        garble(target, 100, " 1.0e-10 2.0e-3 3.0e-4")
    elif damage == "weak":
        write_real(target, t, pulse(t, ARRIVALS[4], amplitude=5e-5))
    elif damage == "cut":
        write_real(target, t, pulse(t, 3.6e-9))
    elif damage == "coarse":
        coarse = np.arange(0, 4e-9, 20e-12)
        write_real(target, coarse, pulse(coarse, ARRIVALS[4]))
    elif damage == "nan":
        garble(target, 100, " 1.0e-10 -nan")
    elif damage == "short":
        write_real(target, t[:50], pulse(t[:50], ARRIVALS[4]))
    assert_fails(run("pulse_post.py", pulses), damage)


# ------------------------------------------------------------------------------
# ports_post
# ------------------------------------------------------------------------------

CODES = (1, 8, 14)


def port_values(tap, index, code):
    # Even taps change most at code 1 and have their lowest resistance at code
    # 14, odd taps the other way round, so the worst code comes in both orders.
    worst_change, worst_shunt = (1, 14) if tap % 2 == 0 else (14, 1)
    on = (20 + tap + 2 * index + 0.1 * code) * 1e-15
    change = (0.3 + 0.4 * tap + 0.1 * index) * 1e-15
    change *= 1.0 if code == 8 else 1.25 if code == worst_change else 0.9
    off = on - change if tap % 2 == 0 else on + change
    resistance = (10 + tap + 0.5 * index) * 1e3
    resistance *= 1.0 if code == 8 else 0.8 if code == worst_shunt else 1.1
    return on, off, change, resistance


def admittance(capacitance, resistance, slope, freq=FREQ):
    # conductance moves by slope across the half band; far outside the band it is much larger
    conductance = (1 + slope * (freq - CENTER) / HALF) / resistance
    conductance = np.where(freq < 3.05e9, 10 * conductance, conductance)
    return conductance + 2j * math.pi * freq * capacitance


@pytest.fixture
def ports(tmp_path):
    for code in CODES:
        for tap in range(8):
            for index, port in enumerate(PORTS):
                on, off, _, resistance = port_values(tap, index, code)
                write_complex(tmp_path / f"port_{tap}_{port}_on_{code}.dat", FREQ, admittance(on, resistance, +0.1))
                write_complex(tmp_path / f"port_{tap}_{port}_off_{code}.dat", FREQ,
                              admittance(off, resistance, -0.2))
    return tmp_path


def test_ports_known(ports):
    values = figures(run("ports_post.py", ports))
    assert len(values["dc_ff"]) == 32
    assert len(values["rshunt_kohm"]) == 64
    assert len(values["cport_ff"]) == 64
    for tap in range(8):
        for index in range(4):
            row = 4 * tap + index
            change = max(port_values(tap, index, code)[2] for code in CODES)
            resistance = min(port_values(tap, index, code)[3] for code in CODES)
            on, off, _, _ = port_values(tap, index, 8)
            assert values["dc_ff"][row] == pytest.approx(change * 1e15, abs=1e-4)
            # the on state is worst at the high edge, the off state at the low edge
            assert values["rshunt_kohm"][2 * row] == pytest.approx(resistance / 1.1 / 1e3, rel=1e-5)
            assert values["rshunt_kohm"][2 * row + 1] == pytest.approx(resistance / 1.2 / 1e3, rel=1e-5)
            assert values["cport_ff"][2 * row] == pytest.approx(on * 1e15, abs=1e-4)
            assert values["cport_ff"][2 * row + 1] == pytest.approx(off * 1e15, abs=1e-4)
    # tap 0 inp: change 0.375 fF at code 1, tap 1 inp: 0.875 fF at code 14
    assert values["dc_ff"][0] == pytest.approx(0.375, abs=1e-4)
    assert values["dc_ff"][4] == pytest.approx(0.875, abs=1e-4)
    # tap 0 inp on: 8 kohm at code 14 over 1.1, tap 1 inp on: 8.8 kohm at code 1 over 1.1
    assert values["rshunt_kohm"][0] == pytest.approx(8.0 / 1.1, rel=1e-5)
    assert values["rshunt_kohm"][8] == pytest.approx(8.8 / 1.1, rel=1e-5)


def negative(conductance_ohms, freq=FREQ):
    conductance = np.where((freq > 3.9e9) & (freq < 4.2e9), -1 / conductance_ohms, 1 / 8000.0)
    return conductance + 2j * math.pi * freq * 10e-15


def test_ports_negative_conductance(ports):
    write_complex(ports / "port_3_outn_off_14.dat", FREQ, negative(2000.0))
    write_complex(ports / "port_3_outn_off_1.dat", FREQ, negative(5000.0))
    write_complex(ports / "port_5_inp_on_1.dat", FREQ, negative(2500.0))
    write_complex(ports / "port_5_inp_on_14.dat", FREQ, negative(6000.0))
    result = run("ports_post.py", ports)
    values = figures(result)
    assert values["rshunt_kohm"][2 * (4 * 3 + 3) + 1] == pytest.approx(-2.0, rel=1e-6)
    assert values["rshunt_kohm"][2 * (4 * 5 + 0)] == pytest.approx(-2.5, rel=1e-6)
    assert "negative" in result.stderr


def test_ports_negative_beats_low(ports):
    # a negative conductance at one code outweighs a low resistance at another
    write_complex(ports / "port_2_inn_on_8.dat", FREQ, negative(900e3))
    values = figures(run("ports_post.py", ports))
    assert values["rshunt_kohm"][2 * (4 * 2 + 1)] == pytest.approx(-900.0, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "columns", "truncated"])
def test_ports_bad_input(ports, damage):
    target = ports / "port_6_inn_on_14.dat"
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "garbled":
        garble(target, 12, " 3.1e9 1e-4 2e-4j")
    elif damage == "columns":
        garble(target, 12, " 3.1e9 1e-4")
    elif damage == "truncated":
        short = FREQ[FREQ >= 3.3e9]
        write_complex(target, short, admittance(20e-15, 1e4, 0.0, short))
    assert_fails(run("ports_post.py", ports), damage)


def test_ports_one_code_missing(ports):
    # the files of a whole code absent, as from a deck that ran mid code alone
    for path in ports.glob("port_*_1.dat"):
        path.unlink()
    assert_fails(run("ports_post.py", ports), "missing")


# ------------------------------------------------------------------------------
# settle_post
# ------------------------------------------------------------------------------

SWITCH = 20e-9
STEP = 2e-12


def settle_record(folder, delay, stop=60e-9, switch=SWITCH):
    t = np.arange(0, stop + STEP / 2, STEP)
    tone = 0.1 * np.sin(2 * math.pi * 4e9 * t)
    output = 0.3 * np.sin(2 * math.pi * 4e9 * (t - delay(t))) + 0.01
    write_real(folder / "settle.dat", t, tone, output)
    (folder / "settle_switch.txt").write_text(f"{switch:.6e}\n")


def test_settle_late_step(tmp_path):
    # the delay jumps by 17 ps 6 ns after the switch
    settle_record(tmp_path, lambda t: np.where(t < SWITCH + 6e-9, 180e-12, 197e-12))
    values = figures(run("settle_post.py", tmp_path))
    assert values["time_ns"] == pytest.approx([6.0], abs=0.26)


def test_settle_exponential(tmp_path):
    tau = 2e-9
    settle_record(tmp_path, lambda t: np.where(t < SWITCH, 180e-12,
                                               197e-12 - 17e-12 * np.exp(-(t - SWITCH) / tau)))
    values = figures(run("settle_post.py", tmp_path, argument=False))
    assert values["time_ns"] == pytest.approx([tau * math.log(17) * 1e9], abs=0.26)


def test_settle_across_period(tmp_path):
    # a final delay near a whole period must not wrap
    settle_record(tmp_path, lambda t: np.where(t < SWITCH + 3e-9, 240e-12, 257e-12))
    assert figures(run("settle_post.py", tmp_path))["time_ns"] == pytest.approx([3.0], abs=0.26)


def test_settle_never(tmp_path):
    settle_record(tmp_path, lambda t: np.where(t < SWITCH, 180e-12, 180e-12 + 0.5e-12 * (t - SWITCH) / 1e-9))
    result = run("settle_post.py", tmp_path)
    assert figures(result)["time_ns"] == pytest.approx([40.0], abs=1e-6)
    assert "never settles" in result.stderr


def test_settle_unswitched_case():
    # ngspice record of a tone through one fixed path, tests/cases/settle_unswitched
    assert_fails(run("settle_post.py", ROOT / "tests" / "cases" / "settle_unswitched"), "unswitched")


@pytest.mark.parametrize("jump", [3e-12, -3e-12])
def test_settle_small_change(tmp_path, jump):
    settle_record(tmp_path, lambda t: np.where(t < SWITCH + 1e-9, 180e-12, 180e-12 + jump))
    assert_fails(run("settle_post.py", tmp_path), "unswitched")


def test_settle_step_down(tmp_path):
    # a tap change toward a shorter delay counts as well
    settle_record(tmp_path, lambda t: np.where(t < SWITCH + 4e-9, 197e-12, 180e-12))
    assert figures(run("settle_post.py", tmp_path))["time_ns"] == pytest.approx([4.0], abs=0.26)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "no_switch", "bad_switch", "late_switch",
                                    "columns"])
def test_settle_bad_input(tmp_path, damage):
    settle_record(tmp_path, lambda t: np.full_like(t, 180e-12))
    target = tmp_path / "settle.dat"
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "garbled":
        garble(target, 300, " 6.0e-10 1e-2 6.0e-10 x")
    elif damage == "no_switch":
        (tmp_path / "settle_switch.txt").unlink()
    elif damage == "bad_switch":
        (tmp_path / "settle_switch.txt").write_text("twenty\n")
    elif damage == "late_switch":
        (tmp_path / "settle_switch.txt").write_text("57e-9\n")
    elif damage == "columns":
        garble(target, 300, " 6.0e-10 1e-2 6.0e-10")
    assert_fails(run("settle_post.py", tmp_path), damage)
