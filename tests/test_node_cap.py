# ------------------------------------------------------------------------------
# test_node_cap.py    known answers for the node capacitance measurement
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import node_cap as nc  # noqa: E402
from measure import MeasureError  # noqa: E402

STUB = ROOT / "tests" / "cases" / "node_cap_stub.spice"

NETLIST = """* two plates
.subckt tap_array fp1 rp1 vss
X0 fp1 vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 rp1 xtap1_gp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 fp1 vss 5f
.ends
"""

CELLS = "\n".join(f"xtap{k}  fp{k} fn{k} rp{k} rn{k} tail{k} en{k} vgp vcas vdd vss tap cf={cf} cr={cr}"
                  for k, cf, cr in [(0, 9.25, 17.2)] + [(k, 39.5, 59.6) for k in range(1, 7)] + [(7, 9.25, 17.2)])


def log_text(value=85.0, skip=None, extra=""):
    lines = []
    for tap in range(8):
        for line in "fr":
            for state in (1, 0):
                if (tap, line, state) != skip:
                    lines.append(f"node {tap} {line} {state} {value} {value + 0.5}")
    return "\n".join(lines) + "\n" + extra + "node_cap finished\n"


# ------------------------------------------------------------------------------
# Plates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side, extracted", [(2.0, 0.50713), (4.85, 2.47296), (15.6, 22.1731)])
def test_plate_overlap_matches_single_extractions(side, extracted):
    assert nc.plate_overlap_ff(side, side) == pytest.approx(extracted, abs=0.01)


def test_each_plate_gets_its_negative_overlap():
    text = nc.deembedded(NETLIST)
    assert f"cplate0 fp1 vss -{nc.plate_overlap_ff(4.85, 4.85):.5f}f" in text
    assert f"cplate1 rp1 xtap1_gp -{nc.plate_overlap_ff(10, 10):.5f}f" in text
    assert text.index("cplate1") < text.index(".ends")
    assert "Cw0 fp1 vss 5f" in text


def test_scaled_plates_hold_the_scaled_capacitance():
    text = nc.deembedded(NETLIST, scale=1.15)
    side = float(text.split("X0 fp1 vss sky130_fd_pr__cap_mim_m3_1 l=")[1].split()[0])
    assert (side + 0.15) ** 2 == pytest.approx(1.15 * 5.0 ** 2, rel=1e-4)


def test_netlist_without_plates_fails():
    with pytest.raises(MeasureError, match="no MIM"):
        nc.deembedded(NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "other"))


def test_plate_without_width_fails():
    with pytest.raises(MeasureError, match="no w"):
        nc.deembedded(NETLIST.replace(" w=10", ""))


def test_two_subcircuits_fail():
    with pytest.raises(MeasureError, match="exactly one"):
        nc.deembedded(NETLIST + NETLIST)


def test_drawn_mim_of_the_kit():
    assert nc.mim_ff(50) == pytest.approx(50.0, abs=1e-9)
    assert nc.mim_ff(9.25) == pytest.approx(2 * 2.15 ** 2, abs=1e-9)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_node_mims_per_tap():
    mims = nc.node_mims(CELLS)
    assert mims[0] == (9.25, 17.2)
    assert mims[4] == (39.5, 59.6)


def test_missing_tap_fails():
    with pytest.raises(MeasureError, match="expected 0 to 7"):
        nc.node_mims(CELLS.replace("xtap5", "ytap5"))


def test_tap_without_cr_fails():
    with pytest.raises(MeasureError, match="no cr"):
        nc.node_mims(CELLS.replace("cr=59.6", "", 1))


# ------------------------------------------------------------------------------
# Log and figures
# ------------------------------------------------------------------------------

def test_log_gives_every_node():
    table = nc.parse_log(log_text())
    assert len(table) == 32
    assert table[(3, "r", False)] == (85.0, 85.5)


def test_unfinished_log_fails():
    with pytest.raises(MeasureError, match="did not finish"):
        nc.parse_log(log_text().replace("node_cap finished\n", ""))


def test_missing_node_fails():
    with pytest.raises(MeasureError, match="node 5 r state 0"):
        nc.parse_log(log_text(skip=(5, "r", 0)))


def test_repeated_node_fails():
    with pytest.raises(MeasureError, match="twice"):
        nc.parse_log(log_text(extra="node 2 f 1 85 85\n"))


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="garbled"):
        nc.parse_log(log_text(extra="node 2 x 1 8x5 85\n"))


def test_unphysical_value_fails():
    with pytest.raises(MeasureError, match="not physical"):
        nc.parse_log(log_text(value=-3.0))


@pytest.mark.parametrize("values", [[84.2, 85.9], [85.9, 84.2]])
def test_worst_deviation_in_either_order(values):
    assert nc.worst_deviation(values, 85.0) == pytest.approx(0.9)


def test_worst_deviation_keeps_its_sign():
    assert nc.worst_deviation([84.0, 85.5], 85.0) == pytest.approx(-1.0)


def test_share_and_sensitivity():
    mims = nc.node_mims(CELLS)
    fixed = {(tap, line, on): (40.0, 40.0) for tap in range(8) for line in "fr" for on in (True, False)}
    low = {key: (value[0] + 0.85 * 45, value[1] + 0.85 * 45) for key, value in fixed.items()}
    high = {key: (value[0] + 1.15 * 45, value[1] + 1.15 * 45) for key, value in fixed.items()}
    nominal = {key: (value[0] + 45, value[1] + 45) for key, value in fixed.items()}
    assert nc.sensitivity(low, high, (0.85, 1.15), "f") == pytest.approx(45 / 85, rel=1e-9)
    assert nc.share(nominal, mims, "f") == pytest.approx(nc.mim_ff(39.5) / 85, rel=1e-9)
    assert nc.share(nominal, mims, "r") == pytest.approx(nc.mim_ff(59.6) / 85, rel=1e-9)


def test_ends_hold_half_sections():
    assert nc.target(0) == nc.target(7) == 42.5
    assert nc.target(3) == 85.0


# ------------------------------------------------------------------------------
# Deck on a stand-in array
# ------------------------------------------------------------------------------

@pytest.fixture
def stub_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    return nc.run_deck(tmp_path, "node_cap_stub", header, STUB)


def test_sides_in_antiphase_count_their_coupling_twice(stub_run):
    # 80 fF alone, 82.5 fF with the other side grounded, 85 fF in antiphase
    for tap in range(8):
        for on in (True, False):
            assert stub_run[(tap, "f", on)] == pytest.approx((85.0, 85.0), abs=0.01)


def test_return_sides_and_tap_state(stub_run):
    assert stub_run[(2, "r", True)] == pytest.approx((80.0, 82.0), abs=0.01)
    assert stub_run[(3, "r", True)] == pytest.approx((81.5, 82.0), abs=0.01)
    assert stub_run[(3, "r", False)] == pytest.approx((80.0, 82.0), abs=0.01)


def test_array_without_a_port_fails(tmp_path):
    broken = tmp_path / "stub.spice"
    broken.write_text(STUB.read_text().replace(" rn7\n", "\n", 1))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(MeasureError):
        nc.run_deck(tmp_path, "node_cap_broken", header, broken)


def test_figures_name_the_worst_node_per_state():
    table = nc.parse_log(log_text())
    table[(7, "r", True)] = (44.1, 42.0)
    table[(7, "r", False)] = (42.5, 41.9)
    mims = nc.node_mims(CELLS)
    rows = dict(nc.figures(table, table, mims, table, table))
    assert rows["ret_on_dev_ff_tap7"] == pytest.approx(1.6)
    assert rows["ret_off_dev_ff_tap7"] == pytest.approx(-0.6)
    assert rows["ret_off_ff_tap7"] == pytest.approx(42.2)
    assert rows["worst_off_dev_ff"] == pytest.approx(43.0)


def test_share_uses_the_off_state():
    mims = nc.node_mims(CELLS)
    table = {(tap, line, on): ((95.0, 95.0) if on else (85.0, 85.0))
             for tap in range(8) for line in "fr" for on in (True, False)}
    assert nc.share(table, mims, "r") == pytest.approx(nc.mim_ff(59.6) / 85, rel=1e-9)
