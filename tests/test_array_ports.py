# ------------------------------------------------------------------------------
# test_array_ports.py    known answers for the array_ports deck's figure
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "array_ports.sp"
STUB = ROOT / "tests" / "cases" / "array_ports_stub.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def figure(folder, change_a, change_b, change_c, stub=STUB):
    """Run the deck on the stand-in array; return dc_ff or None, and the log."""
    title, rest = DECK.read_text().split("\n", 1)
    params = f".param vdd=1.8 change_a={change_a} change_b={change_b} change_c={change_c}\n"
    deck = folder / "array_ports.sp"
    deck.write_text(f"{title}\n{params}.include {stub}\n{rest}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    found = re.findall(r"^dc_ff\s*=\s*(\S+)", log, re.M)
    return (float(found[-1]) if found and run.returncode == 0 else None), log


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_worst_change_in_fF(tmp_path):
    value, log = figure(tmp_path, "2.5f", "1.5f", "1a")
    assert value == pytest.approx(2.5, abs=0.02), log


def test_worst_in_either_order(tmp_path):
    value, log = figure(tmp_path, "1.5f", "2.5f", "1a")
    assert value == pytest.approx(2.5, abs=0.02), log


def test_a_port_that_loses_capacitance_when_on(tmp_path):
    value, log = figure(tmp_path, "1f", "0.5f", "3f")
    assert value == pytest.approx(3.0, abs=0.02), log


def test_per_port_lines(tmp_path):
    value, log = figure(tmp_path, "2.5f", "1.5f", "1a")
    on, off = map(float, re.search(r"^tap 2 rp: (\S+) F on, (\S+) F off", log, re.M).groups())
    assert on - off == pytest.approx(2.5e-15, abs=2e-17)
    assert off == pytest.approx(30e-15, abs=2e-17)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_array_without_a_port_gives_no_figure(tmp_path):
    broken = tmp_path / "stub.spice"
    broken.write_text(STUB.read_text().replace(" rn7\n", "\n", 1))
    value, log = figure(tmp_path, "2.5f", "1.5f", "1a", stub=broken)
    assert value is None, log
