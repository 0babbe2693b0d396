# ------------------------------------------------------------------------------
# test_chain_bench.py    log parsing and code set-up of the chain bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import chain_bench as cb  # noqa: E402
import deck_runner  # noqa: E402
from measure import MeasureError  # noqa: E402

CHAIN_LOG = """tap7_code8_db = -15.834
trimmed_code 0 3
trimmed_code 1 4
trimmed_code 2 5
trimmed_code 3 6
trimmed_code 4 7
trimmed_code 5 8
trimmed_code 6 9
trimmed_code 7 8
dac_unit 0 5.0e-05
dac_unit 1 5.1e-05
dac_unit 2 5.2e-05
dac_unit 3 5.3e-05
dac_unit 4 5.4e-05
dac_unit 5 5.5e-05
dac_unit 6 5.6e-05
dac_unit 7 4.0e-05
chain finished
"""


# ------------------------------------------------------------------------------
# Calibration log
# ------------------------------------------------------------------------------

def test_cal_codes_are_read_in_order():
    codes, fault = cb.parse_cal("noise\ncal_codes 14 3 22 9 0\nchain_cal finished\n")
    assert codes == {"zq": 14, "lq": 3, "lqf": 22, "lqr": 9}
    assert fault == 0
    assert cb.parse_cal("cal_codes 31 0 1 2 1\n")[1] == 1


def test_cal_codes_take_bridge_levels_near_a_code():
    codes, _ = cb.parse_cal("cal_codes 13.98 17.02 14 14 0.01\n")
    assert (codes["zq"], codes["lq"]) == (14, 17)


@pytest.mark.parametrize("text", [
    "chain_cal finished\n",                                   # measures failed: no line
    "cal_codes 14 3 22 9\n",                                  # a field short
    "cal_codes 14 3 22 9 0\ncal_codes 14 3 22 9 0\n",          # twice
    "cal_codes 14 x 22 9 0\n",                                # not a number
    "cal_codes 14.5 3 22 9 0\n",                              # between codes
    "cal_codes 32 3 22 9 0\n",                                # beyond the array
    "cal_codes 14 3 22 9 2\n",                                # fault not a bit
])
def test_bad_cal_logs_fail(text):
    with pytest.raises(MeasureError):
        cb.parse_cal(text)


# ------------------------------------------------------------------------------
# Settled zq divider
# ------------------------------------------------------------------------------

SETTLED_LOG = (ROOT / "tests" / "cases" / "zq_settled_slow_cold.log").read_text()


def divider_log(differences):
    return "".join(f"zq_divider {code} {code}.0000001 {value:g}\n" for code, value in enumerate(differences))


def test_settled_log_of_slow_cold_changes_sign_after_code_19():
    differences = cb.parse_settled(SETTLED_LOG)
    assert differences[16] == pytest.approx(0.0268801)
    assert differences[24] == pytest.approx(-0.0294402)
    assert cb.settled_code(differences) == 19


@pytest.mark.parametrize("crossing", [0, 1, 5, 16, 22, 30])
def test_settled_code_is_the_last_code_above(crossing):
    # 7 mV a code, zero just above the crossing
    differences = [0.007 * (crossing + 0.5 - code) for code in range(32)]
    assert cb.settled_code(cb.parse_settled(divider_log(differences))) == crossing


def test_settled_code_follows_the_sign_and_the_ends():
    falling = [0.007 * (9.5 - code) for code in range(32)]
    assert cb.settled_code(falling) == 9
    # the same divider with its sign swapped keeps every bit
    assert cb.settled_code([-value for value in falling]) == 31
    assert cb.settled_code([0.01] * 32) == 31
    assert cb.settled_code([-0.01] * 32) == 0
    assert cb.settled_code([0.0] * 32) == 0


def test_settled_code_follows_the_search_on_a_step_in_the_divider():
    # above everywhere except at code 16, as the search sees it: the MSB is
    # dropped and the lower bits all kept
    differences = [0.01] * 32
    differences[16] = -0.001
    assert cb.settled_code(differences) == 15


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("zq_divider 20 20 -0.0022983\n", ""),              # a code missing
    lambda text: text + "zq_divider 7 7 0.0945191\n",                            # a code twice
    lambda text: text.replace("zq_divider 20 20 -0.0022983", "zq_divider 20 19 -0.0022983"),  # stale point
    lambda text: text.replace("zq_divider 20 20 -0.0022983", "zq_divider 20 20"),            # a field short
    lambda text: text.replace("-0.0022983", "-0.00x2983"),                        # not a number
    lambda text: text.replace("-0.0022983", "nan"),                              # not finite
    lambda text: text.replace("-0.0022983", "-1.6"),                             # not physical
    lambda text: text.replace("zq_divider 20 20", "zq_divider 32 32"),            # beyond the array
    lambda text: text.replace("zq_divider 20 20", "zq_divider 20.5 20.5"),        # between codes
    lambda text: "zq_settled finished\n",                                         # no points at all
])
def test_bad_settled_logs_fail(edit):
    with pytest.raises(MeasureError):
        cb.parse_settled(edit(SETTLED_LOG))


def test_settled_code_needs_every_code():
    with pytest.raises(MeasureError):
        cb.settled_code([0.01] * 31)


# ------------------------------------------------------------------------------
# Chain log
# ------------------------------------------------------------------------------

BASES = [14, 15, 16, 17, 19, 20, 22, 25]


def test_chain_log_gives_codes_and_currents_per_tap():
    target, codes, tails = cb.parse_chain(CHAIN_LOG, BASES)
    assert target == pytest.approx(-15.834)
    assert codes == [3, 4, 5, 6, 7, 8, 9, 8]
    # base plus code, times the tap's own unit
    assert tails[0] == pytest.approx(17 * 50e-6)
    assert tails[7] == pytest.approx(33 * 40e-6)


def test_dac_bases_come_from_the_array():
    text = "".join(f"xdac{k}  vdd vss nb tail{k} d0 d1 d2 d3 tap_dac base={b}\n" for k, b in enumerate(BASES))
    assert cb.dac_bases(text) == BASES
    assert cb.dac_bases((ROOT / "cells" / "tap_array.spice").read_text())[7] > cb.dac_bases(
        (ROOT / "cells" / "tap_array.spice").read_text())[0]
    with pytest.raises(MeasureError):
        cb.dac_bases(text.replace("xdac3", "xdacx"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("trimmed_code 5 8\n", ""),
    lambda text: text.replace("trimmed_code 5 8\n", "trimmed_code 5 8\ntrimmed_code 5 9\n"),
    lambda text: text.replace("trimmed_code 2 5", "trimmed_code 2 16"),
    lambda text: text.replace("dac_unit 3 5.3e-05", "dac_unit 3 -5.3e-05"),
    lambda text: text.replace("dac_unit 3 5.3e-05", "dac_unit 3 abc"),
    lambda text: text.replace("dac_unit 3 5.3e-05\n", ""),
    lambda text: text.replace("tap7_code8_db = -15.834\n", ""),
    lambda text: text.replace("-15.834", "nan-ish"),
])
def test_bad_chain_logs_fail(edit):
    with pytest.raises(MeasureError):
        cb.parse_chain(edit(CHAIN_LOG), BASES)


# ------------------------------------------------------------------------------
# Controls
# ------------------------------------------------------------------------------

def controls_text():
    lines = ["vhi   hi    0 {vdd}"]
    for group in ("zq", "lq", "lqf", "lqr"):
        for bit in range(5):
            level = "hi" if bit == 4 else "0 "
            lines.append(f"v{group}{bit:<5}{group}{bit:<5}{level} 0")
    lines.append("ven0  en0   0 0")
    return "\n".join(lines) + "\n"


def levels(text, group):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith(f"v{group}") and fields[0][len(group) + 1:].isdigit():
            found[int(fields[0][len(group) + 1:])] = fields[2]
    return [found[bit] for bit in range(5)]


def test_controls_move_to_the_found_codes_lsb_first():
    text = cb.controls_at(controls_text(), {"zq": 14, "lq": 17, "lqf": 1, "lqr": 30})
    assert levels(text, "zq") == ["0", "hi", "hi", "hi", "0"]
    assert levels(text, "lq") == ["hi", "0", "0", "0", "hi"]
    assert levels(text, "lqf") == ["hi", "0", "0", "0", "0"]
    assert levels(text, "lqr") == ["0", "hi", "hi", "hi", "hi"]
    assert "ven0  en0   0 0" in text


def test_controls_without_every_source_fail():
    text = controls_text().replace("vlqr3", "vxxx3")
    with pytest.raises(MeasureError):
        cb.controls_at(text, {"zq": 14, "lq": 17, "lqf": 1, "lqr": 30})


def test_the_committed_controls_hold_every_source():
    text = (ROOT / "benches" / "controls.spice").read_text()
    moved = cb.controls_at(text, {"zq": 0, "lq": 31, "lqf": 5, "lqr": 10})
    assert levels(moved, "lq") == ["hi"] * 5
    assert levels(moved, "lqr") == ["0", "hi", "0", "hi", "0"]


def test_controls_move_only_the_groups_given():
    text = controls_text()
    moved = cb.controls_at(text, {"zq": 24}, groups=("zq",))
    assert levels(moved, "zq") == ["0", "0", "0", "hi", "hi"]
    assert levels(moved, "lq") == levels(text, "lq")
    with pytest.raises(MeasureError):
        cb.controls_at(text.replace("vzq2", "vxx2"), {"zq": 24}, groups=("zq",))


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

DIVIDER = """divider: known answer for the runner
.include @HEADER@
.include @NETLIST@
v1  a  0  {vdd}
r1  a  b  1k
r2  b  0  3k
.control
set num_threads=1
op
echo "mid $&v(b)"
wrdata @DIR@/divider.dat v(b)
echo "divider finished"
.endc
.end
"""


@pytest.fixture
def runner_env(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.6\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    return deck_runner.environment()


def test_runner_environment(runner_env, monkeypatch):
    assert (runner_env["seed"], runner_env["corner"], runner_env["times"]) == (3, "slow_cold", {})
    monkeypatch.setenv("SIGNOFF_SEED", "x")
    with pytest.raises(MeasureError, match="not a whole number"):
        deck_runner.environment()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.spice")
    with pytest.raises(MeasureError, match="does not exist"):
        deck_runner.environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER is not set"):
        deck_runner.environment()


def test_runner_fills_the_template_from_its_folder(runner_env, tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "divider.sp").write_text(DIVIDER)
    run = runner_env["SIGNOFF_DIR"]
    text = deck_runner.run_deck(runner_env, "divider", {"DIR": run}, templates)
    # 1.6 V over 1k and 3k
    mid = [float(line.split()[1]) for line in text.splitlines() if line.startswith("mid ")]
    assert mid == [pytest.approx(1.2, abs=1e-6)]
    assert (run / "divider.sp").read_text().startswith(f"divider: known answer for the runner\n.include {tmp_path}")
    assert (run / "divider.dat").is_file()
    assert not (templates / "divider.log").exists()
    wall, processor = runner_env["times"]["divider"]
    assert wall >= 0 and processor >= 0


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('echo "divider finished"\n', ""), "did not finish"),
    (lambda text: text.replace("r2  b  0  3k", "r2  b  0  3k  nosuchfield=1"), "divider"),
    (lambda text: text.replace("@DIR@", "@FOLDER@"), "no field @DIR@"),
])
def test_runner_failures(runner_env, tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        deck_runner.run_deck(runner_env, "divider", {"DIR": runner_env["SIGNOFF_DIR"]}, tmp_path,
                             template=edit(DIVIDER))
