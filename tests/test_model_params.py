# ------------------------------------------------------------------------------
# test_model_params.py    stored model parameters of the logic bench
# ------------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "dv" / "model_params.py"
sys.path.insert(0, str(ROOT / "model"))

import model_measure as mm  # noqa: E402

DETECTOR = [(0.0, -1.5), (8.0, 14.0), (10.0, 21.0), (12.5, 32.0)]
SHIFTS_MV = [20.0 + 4.0 * code for code in range(mm.SCALE_CODES)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(a) for a in arguments],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def params(tmp_path):
    k, code = np.meshgrid(np.arange(mm.TAPS), np.arange(mm.CODES), indexing="ij")
    gain = -20.0 + 0.25 * code + 0.1 * k
    delays = 14.0 - 0.2 * code - 0.1 * k
    path = tmp_path / "model_params.txt"
    mm.write_params(path, 200.0, 30.5, [17.0 * tap + 0.25 for tap in range(mm.TAPS)], gain, delays, DETECTOR,
                    reference=("reference.sp of a unit test", SHIFTS_MV))
    return path


def test_round_trip(params, tmp_path):
    table = tmp_path / "table.json"
    result = run("--store", params, table, "a unit test")
    assert result.returncode == 0, result.stderr
    stored = json.loads(table.read_text())
    assert stored["generated"] == "dv/model_params.py --store from a unit test"
    assert stored["gain"][3][5] == pytest.approx(-20.0 + 1.25 + 0.3)
    assert stored["tap_delay"][7][15] == pytest.approx(14.0 - 3.0 - 0.7)
    assert stored["line_ps"][2] == pytest.approx(34.25)
    assert stored["detector"][0] == [0.0, -1.5]
    assert stored["reference"]["run"] == "reference.sp of a unit test"
    assert stored["reference"]["shift_mv"][15] == pytest.approx(80.0)

    again = tmp_path / "again.txt"
    result = run(table, again)
    assert result.returncode == 0, result.stderr
    assert again.read_text() == params.read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("gain 4 ", "gain 5 ", 1), "out of order"),
    (lambda text: text.replace("common_ps 30.5", "common_ps thirty"), "a number for common_ps"),
    (lambda text: text.replace("\nend\n", "\n"), "'end' belongs"),
    (lambda text: text.split("tap_delay 2")[0], "tap_delay"),
    (lambda text: text.replace("detector 4", "detector 4.5"), "whole number"),
    (lambda text: text.replace(" 48.000000 ", " 40.000000 "), "does not rise from scale code 6"),
    (lambda text: text.replace(" 80.000000\n", "\n"), "a number for shift_mv"),
])
def test_garbled_file_fails(params, tmp_path, edit, message):
    params.write_text(edit(params.read_text()))
    table = tmp_path / "table.json"
    result = run("--store", params, table, "a unit test")
    assert result.returncode != 0
    assert message in result.stderr
    assert not table.exists()


def test_missing_inputs_fail(tmp_path):
    result = run("--store", tmp_path / "absent.txt", tmp_path / "table.json", "a unit test")
    assert result.returncode != 0
    assert "is missing" in result.stderr
    result = run(tmp_path / "absent.json", tmp_path / "out.txt")
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_incomplete_table_fails(params, tmp_path):
    table = tmp_path / "table.json"
    assert run("--store", params, table, "a unit test").returncode == 0
    values = json.loads(table.read_text())
    del values["detector"]
    table.write_text(json.dumps(values))
    result = run(table, tmp_path / "out.txt")
    assert result.returncode != 0
    assert "lacks detector" in result.stderr
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("edit, message", [
    (lambda reference: None, "reference is not a run and its shift_mv"),
    (lambda reference: {"shift_mv": reference["shift_mv"]}, "reference is not a run and its shift_mv"),
    (lambda reference: dict(reference, shift_mv=reference["shift_mv"][:15]), "15 reference shifts"),
])
def test_reference_is_required(params, tmp_path, edit, message):
    table = tmp_path / "table.json"
    assert run("--store", params, table, "a unit test").returncode == 0
    values = json.loads(table.read_text())
    values["reference"] = edit(values["reference"])
    table.write_text(json.dumps(values))
    result = run(table, tmp_path / "out.txt")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.txt").exists()


def test_file_without_reference_fails(params, tmp_path):
    text = params.read_text()
    params.write_text(text[:text.index("reference ")] + "end\n")
    result = run("--store", params, tmp_path / "table.json", "a unit test")
    assert result.returncode != 0
    assert "holds no reference table" in result.stderr
    assert not (tmp_path / "table.json").exists()
