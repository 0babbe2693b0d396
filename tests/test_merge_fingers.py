# ------------------------------------------------------------------------------
# test_merge_fingers.py    known answers for the finger merge
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers as mf  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers_array.spice"
SCRIPT = ROOT / "tools" / "merge_fingers.py"


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            found[tokens[0]] = (tokens[1:5], params)
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_three_fingers_become_one_with_their_total_junctions():
    merged = instances(mf.merge(CASE.read_text()))
    nodes, params = merged["X1"]
    assert nodes == ["a", "g", "s", "vss"]
    assert params["m"] == "3" and params["mult"] == "3"
    # X2 is drawn with its ends the other way round, so its as joins a's side
    assert float(params["ad"]) * 3 == pytest.approx(1.0 + 1.5 + 1.0)
    assert float(params["as"]) * 3 == pytest.approx(2.0 + 3.0 + 2.0)
    assert float(params["pd"]) * 3 == pytest.approx(8.0 + 9.0 + 8.0)
    assert float(params["ps"]) * 3 == pytest.approx(12.0 + 14.0 + 12.0)
    assert params["w"] == "4" and params["l"] == "0.15"
    assert "X2" not in merged and "X3" not in merged


def test_other_nets_sizes_and_models_stay_apart():
    merged = instances(mf.merge(CASE.read_text()))
    for name in ("X4", "X5", "X6", "X7"):
        assert name in merged
        assert "m" not in merged[name][1]
    assert merged["X6"][1]["w"] == "2"


def test_shorted_dummy_is_dropped_and_the_rest_is_copied():
    text = mf.merge(CASE.read_text())
    assert "X0 " not in text
    assert "X8 a vss sky130_fd_pr__cap_mim_m3_1 l=5.85 w=5.85" in text
    assert "X9 vdd b vss sky130_fd_pr__res_high_po_0p35 l=3.15" in text
    assert "C0 a vss 1.5f" in text
    assert text.splitlines()[1].startswith(".subckt pair")


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_three_terminal_transistor_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(".subckt x a b\nX1 a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")


def test_unparsed_parameter_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(".subckt x a b\nX1 a b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 bad\n.ends\n")


def test_multiplied_transistor_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(".subckt x a b\nX1 a b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends\n")


def test_missing_and_empty_files_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out").exists()
