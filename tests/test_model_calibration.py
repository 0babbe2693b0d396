# ------------------------------------------------------------------------------
# test_model_calibration.py    corner codes taken by the model bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import chain_bench  # noqa: E402
import deck_runner  # noqa: E402
import model_measure as mm  # noqa: E402
import run_model  # noqa: E402
from model_measure import MeasureError  # noqa: E402
from test_chain_bench import levels  # noqa: E402

SLOW = {"zq": 24, "lq": 23, "lqf": 26, "lqr": 26}


# ------------------------------------------------------------------------------
# Calibration gate
# ------------------------------------------------------------------------------

def test_calibration_codes_pass_through(monkeypatch):
    monkeypatch.setattr(chain_bench, "calibrate", lambda env: (dict(SLOW), 0))
    assert run_model.calibration({}) == SLOW


@pytest.mark.parametrize("codes, fault, message", [
    (SLOW, 1, "raised fault"),
    (dict(SLOW, zq=0), 0, "ended zq at an end code"),
    (dict(SLOW, lq=31), 0, "ended lq at an end code"),
    (dict(SLOW, lqr=31), 0, "ended lqr at an end code"),
])
def test_calibration_fault_or_end_code_fails(monkeypatch, codes, fault, message):
    monkeypatch.setattr(chain_bench, "calibrate", lambda env: (dict(codes), fault))
    with pytest.raises(MeasureError, match=message):
        run_model.calibration({})


def test_a_failed_calibration_stops_the_run_before_any_block(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setattr(chain_bench, "calibrate", lambda env: (dict(SLOW, zq=31), 1))
    assert run_model.main() == 1
    output = capsys.readouterr()
    assert "raised fault (zq 31, lq 23, lqf 26, lqr 26)" in output.err
    assert "spread_db" not in output.out
    assert sorted(path.name for path in tmp_path.iterdir()) == ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


# ------------------------------------------------------------------------------
# Codes in the block decks
# ------------------------------------------------------------------------------

def test_core_controls_take_every_code():
    text = chain_bench.controls_at((ROOT / "benches" / "controls.spice").read_text(), SLOW)
    assert levels(text, "zq") == ["0", "0", "0", "hi", "hi"]
    assert levels(text, "lq") == ["hi", "hi", "hi", "0", "hi"]
    assert levels(text, "lqf") == ["0", "hi", "0", "hi", "hi"]
    assert levels(text, "lqr") == ["0", "hi", "0", "hi", "hi"]


def test_offset_deck_moves_zq_alone():
    bench = (ROOT / "benches" / "offset.sp").read_text()
    text = chain_bench.controls_at(mm.offset_deck(bench), {"zq": 24}, groups=("zq",))
    assert levels(text, "zq") == ["0", "0", "0", "hi", "hi"]
    assert levels(mm.offset_deck(bench), "zq") == ["0", "hi", "hi", "hi", "0"]
    assert deck_runner.render(text, {"HEADER": "h", "NETLIST": "n", "DIR": "d"}).count("\nvzq") == 5


def test_block_decks_hold_no_typed_codes():
    for name in ("core_gain", "core_chain", "line_load", "tap_delay", "detector"):
        text = (ROOT / "model" / f"{name}.sp").read_text()
        assert "benches/controls.spice" not in text, name
        for group in chain_bench.CAL_GROUPS:
            assert not any(line.split()[:1] == [f"v{group}0"] for line in text.splitlines()), (name, group)
