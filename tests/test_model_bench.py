# ------------------------------------------------------------------------------
# test_model_bench.py    known answers for the model bench in Icarus
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_measure as mm  # noqa: E402
from model_measure import MeasureError  # noqa: E402

SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "model" / "tap_model.sv", ROOT / "model" / "tb_model.sv"]
OFFSETS_DB = [0.0, 0.3, -0.2, 0.1, -0.4, 0.25, -0.1, 0.05]
SLOPE_DB = 0.25
DETECTOR = [(0.0, 0.0), (13.6, 14.0), (17.0, 21.0), (21.25, 32.0)]
TONE_MV = 170.0
# 17 ps a tap, with a 0.6 ps echo on tap 4
LINE_PS = [17.0 * k for k in range(8)]
LINE_PS[4] += 0.6
# A compressed scale law, as the reference pair's 1/gm in series gives, with
# 17.2 mV at code 6. No (4 + code) / 10 law would give these steps.
SHIFTS_MV = [17.2 * 1.8 * (4 + code) / (12 + code) for code in range(mm.SCALE_CODES)]
REFERENCE = ("from a unit test", SHIFTS_MV)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model bench cannot run")
    path = tmp_path_factory.mktemp("model") / "tb_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), "-s", "tb_model"] + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"the model bench does not compile:\n{result.stdout}{result.stderr}")
    return path


def linear_table(offsets=OFFSETS_DB):
    code = np.arange(mm.CODES)
    return np.array([-20.0 + SLOPE_DB * code + offset for offset in offsets])


def write(folder, gain, noise_uv=0.0, detector=DETECTOR, offset_mv=0.0, calibration=mm.TYPICAL_CALIBRATION,
          reference=REFERENCE):
    k, code = np.meshgrid(np.arange(mm.TAPS), np.arange(mm.CODES), indexing="ij")
    delays = 14.0 - 0.2 * code - 0.1 * k
    path = folder / "params.txt"
    mm.write_params(path, noise_uv, 30.0, LINE_PS, gain, delays, detector, calibration=calibration,
                    offset_mv=offset_mv, reference=reference)
    return path


def run(binary, params, seed=7):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+noise_seed={seed}"],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def detector_level(gain_db):
    """Detector output for the bench tone, the end segments extended as in tap_model."""
    vod = TONE_MV * 10 ** ((gain_db - 3) / 20)
    i = 0
    while i < len(DETECTOR) - 2 and vod > DETECTOR[i + 1][0]:
        i += 1
    (x0, y0), (x1, y1) = DETECTOR[i], DETECTOR[i + 1]
    return y0 + (vod - x0) * (y1 - y0) / (x1 - x0)


def expected_trim(gain, offset_mv=0.0, shifts=SHIFTS_MV):
    """Scale and codes that the searches reach without noise.

    The scale search ends at the largest scale whose reference shift tap 7 at
    code 10 plus the offset still exceeds, and each tap search at the largest
    code whose level plus the offset is at or below that shift; either ends at
    0 when no trial qualifies.
    """
    tap_7 = detector_level(gain[7, 10]) + offset_mv
    scale = max((s for s in range(1, 16) if tap_7 > shifts[s]), default=0)
    codes = [max((c for c in range(1, mm.CODES) if detector_level(gain[k, c]) + offset_mv <= shifts[scale]),
                 default=0) for k in range(mm.TAPS)]
    return scale, codes


def target_of(level_mv):
    """Gain at which the bench tone gives the detector level, the inverse of detector_level."""
    i = 0
    while i < len(DETECTOR) - 2 and level_mv > DETECTOR[i + 1][1]:
        i += 1
    (x0, y0), (x1, y1) = DETECTOR[i], DETECTOR[i + 1]
    vod = x0 + (level_mv - y0) * (x1 - x0) / (y1 - y0)
    return 20 * np.log10(vod / TONE_MV) + 3


def printed_scale(output):
    found = re.findall(r"^scale = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def test_trim_finds_the_codes(binary, tmp_path):
    gain = linear_table()
    status, output = run(binary, write(tmp_path, gain))
    assert status == 0, output
    bench = mm.parse_bench(output, mm.TRIM_VALUES)
    scale, codes = expected_trim(gain)
    assert (scale, codes) == (9, [10, 8, 10, 9, 11, 9, 10, 9])
    assert bench["scale"] == scale
    assert bench["codes"] == codes
    assert bench["spread_db"] == pytest.approx(mm.spread(mm.gains_at(gain, codes)), abs=1e-4)
    assert bench["spread_db"] == pytest.approx(0.2, abs=1e-4)
    assert bench["spread_untrimmed_db"] == pytest.approx(0.7, abs=1e-4)
    assert (bench["done"], bench["fault"]) == (1, 0)
    assert (bench["zq"], bench["lq"], bench["lqf"], bench["lqr"]) == (14, 18, 14, 14)
    assert (bench["strobes"], bench["unmodelled_strobes"]) == (180, 0)
    # common + line + own delay: tap 4 at code 11, tap 5 at code 9
    assert bench["delays"][4] == pytest.approx(30.0 + 68.6 + 14.0 - 2.2 - 0.4, abs=1e-4)
    assert bench["delays"][5] == pytest.approx(30.0 + 85.0 + 14.0 - 1.8 - 0.5, abs=1e-4)


@pytest.mark.parametrize("calibration, far", [((24, 23), (26, 26)), ((13, 19), (13, 13))])
def test_controller_loads_the_corner_codes(binary, tmp_path, calibration, far):
    # far-end codes from the controller's table, as the transistor calibration
    # run loaded them at slow_cold (zq 24, lq 23) and tt (zq 13, lq 19)
    status, output = run(binary, write(tmp_path, linear_table(), calibration=calibration))
    assert status == 0, output
    bench = mm.parse_bench(output)
    assert (bench["zq"], bench["lq"]) == calibration
    assert (bench["lqf"], bench["lqr"]) == far
    assert (bench["done"], bench["fault"]) == (1, 0)


@pytest.mark.parametrize("offset_mv", [0.0, 1.2])
def test_reference_is_the_table_at_the_scale(binary, tmp_path, offset_mv):
    gain = linear_table()
    status, output = run(binary, write(tmp_path, gain, offset_mv=offset_mv))
    assert status == 0, output
    bench = mm.parse_bench(output, mm.TRIM_VALUES)
    scale = expected_trim(gain, offset_mv)[0]
    assert bench["scale"] == scale
    assert bench["ref_mv"] == pytest.approx(SHIFTS_MV[scale], abs=1e-3)
    # at code 9, 19.166 mV lies between the 14 and 21 mV points: 15.79 mV
    # peak, -17.468 dB; the offset lowers the level that meets it
    assert bench["target_db"] == pytest.approx(target_of(SHIFTS_MV[scale] - offset_mv), abs=1e-3)
    if offset_mv == 0:
        assert bench["target_db"] == pytest.approx(-17.4676, abs=1e-3)
    assert "reference: from a unit test" in output


def test_trim_reads_the_table(binary, tmp_path):
    # the (4 + code) / 10 law through the same code-6 value stops two codes lower
    gain = linear_table()
    law = [detector_level(-18.0) * (4 + code) / 10 for code in range(mm.SCALE_CODES)]
    assert law[6] == pytest.approx(SHIFTS_MV[6], abs=0.01)
    scales = []
    for shifts in (SHIFTS_MV, law):
        folder = tmp_path / f"table_{len(scales)}"
        folder.mkdir()
        status, output = run(binary, write(folder, gain, reference=("from a unit test", shifts)))
        assert status == 0, output
        bench = mm.parse_bench(output, mm.TRIM_VALUES)
        assert (bench["scale"], bench["codes"]) == tuple(expected_trim(gain, shifts=shifts))
        scales.append(bench["scale"])
    assert scales == [9, 7]


def trim_with_tap_7_moved(binary, folder, shift_db):
    """Gain table with tap 7 shifted, and the bench's output and figures on it."""
    offsets = list(OFFSETS_DB)
    offsets[7] += shift_db
    gain = linear_table(offsets)
    status, output = run(binary, write(folder, gain))
    assert status == 0, output
    return gain, output, mm.parse_bench(output)


def test_scale_follows_tap_7(binary, tmp_path):
    # tap 7 0.3 dB above the rest raises the reference two steps, and every tap follows it
    gain, output, bench = trim_with_tap_7_moved(binary, tmp_path, 0.3)
    scale, codes = expected_trim(gain)
    assert (scale, codes) == (11, [11, 9, 11, 10, 12, 10, 11, 9])
    assert printed_scale(output) == scale
    assert bench["codes"] == codes
    assert (bench["done"], bench["fault"]) == (1, 0)
    assert (bench["strobes"], bench["unmodelled_strobes"]) == (180, 0)


def test_offset_moves_the_trim(binary, tmp_path):
    # 1.2 mV is about a step of the detector at the trim level; the scale
    # search takes up most of it, and some taps end a code lower
    gain = linear_table()
    status, output = run(binary, write(tmp_path, gain, offset_mv=1.2))
    assert status == 0, output
    bench = mm.parse_bench(output)
    scale, codes = expected_trim(gain, offset_mv=1.2)
    assert (scale, codes) == (11, [9, 8, 10, 9, 11, 8, 10, 9])
    assert expected_trim(gain) != (scale, codes)
    assert expected_trim(gain, offset_mv=-1.2) != (scale, codes)
    assert printed_scale(output) == scale
    assert bench["codes"] == codes
    assert (bench["done"], bench["fault"]) == (1, 0)


def test_detector_curve_from_its_no_tone_point(binary, tmp_path):
    # a sample's detector offset lifts every point; offset_mv carries it instead
    gain = linear_table()
    lifted = [(vod, det + 5.0) for vod, det in DETECTOR]
    status, output = run(binary, write(tmp_path, gain, detector=lifted))
    assert status == 0, output
    assert mm.parse_bench(output)["codes"] == expected_trim(gain)[1]


@pytest.mark.parametrize("shift_db, scale", [(3.0, 15), (-20.0, 0)])
def test_tap_7_beyond_an_end_of_the_scale_raises_fault(binary, tmp_path, shift_db, scale):
    gain, output, bench = trim_with_tap_7_moved(binary, tmp_path, shift_db)
    assert expected_trim(gain)[0] == scale
    assert printed_scale(output) == scale
    assert bench["codes"][7] == (0 if scale == 15 else 15)
    assert (bench["done"], bench["fault"]) == (1, 1)
    assert bench["spread_db"] == 99.0


def test_scale_at_its_end_trims_where_tap_7_reaches(binary, tmp_path):
    # tap 7 2 dB up: above every reference at code 10, yet code 4 meets the top one
    gain, output, bench = trim_with_tap_7_moved(binary, tmp_path, 2.0)
    scale, codes = expected_trim(gain)
    assert scale == 15 and codes[7] == 4
    assert (printed_scale(output), bench["codes"]) == (scale, codes)
    assert (bench["done"], bench["fault"]) == (1, 0)
    assert bench["spread_db"] == pytest.approx(mm.spread(mm.gains_at(gain, codes)), abs=1e-4)


def test_unreachable_target_raises_fault(binary, tmp_path):
    offsets = list(OFFSETS_DB)
    offsets[3] = -4.5
    gain = linear_table(offsets)
    status, output = run(binary, write(tmp_path, gain))
    assert status == 0, output
    bench = mm.parse_bench(output)
    assert bench["codes"][3] == 15
    assert (bench["done"], bench["fault"]) == (1, 1)
    assert bench["spread_db"] == 99.0


def test_noise_is_seeded(binary, tmp_path):
    # 3 mV rms against 1.75 mV per 0.25 dB step moves some decisions
    params = write(tmp_path, linear_table(), noise_uv=3000.0)
    first = run(binary, params, seed=11)
    again = run(binary, params, seed=11)
    assert first == again
    codes = {tuple(mm.parse_bench(run(binary, params, seed=seed)[1])["codes"]) for seed in range(11, 17)}
    assert len(codes) > 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("line_delay 0.000000", "line_delay zero"), "no number for line_delay"),
    (lambda text: text.replace(" 119.000000\n", "\n"), "no number for line_delay"),
    (lambda text: text.replace("line_delay", "section_ps"), "'section_ps' where 'line_delay' belongs"),
    (lambda text: text.replace("gain 5 ", "gian 5 "), "'gian' where 'gain' belongs"),
    (lambda text: text.replace("tap_delay 2 ", "tap_delay 3 "), "tap_delay row for tap 3"),
    (lambda text: text.replace("17.000000 21.000000", "17.000000 12.000000"), "does not rise"),
    (lambda text: text.replace("\nend\n", "\n"), "'end' belongs"),
    (lambda text: text.split("tap_delay 4")[0], "tap_delay"),
    (lambda text: text.replace("tap_model_params 5", "tap_model_params 4"), "format 4"),
    (lambda text: text.replace("offset_mv 0.000000\n", ""), "'common_ps' where 'offset_mv' belongs"),
    (lambda text: text.replace("offset_mv 0.000000", "offset_mv -"), "no number for offset_mv"),
    (lambda text: text.replace("\n0.000000 0.000000\n", "\n0.500000 0.000000\n"), "not the no-tone point"),
    (lambda text: re.sub(r"reference .*\nshift_mv .*\n", "", text), "'end' where 'reference' belongs"),
    (lambda text: text.replace("reference from a unit test", "reference "), "names no run"),
    (lambda text: re.sub(r" \S+\nend\n", "\nend\n", text), "no number for shift_mv"),
    (lambda text: text.replace("shift_mv 10.320000", "shift_mv ten"), "no number for shift_mv"),
    (lambda text: text.replace("shift_mv 10.320000", "shift_mv -10.320000"), "not above zero"),
    (lambda text: text.replace(" 18.576000 ", " 17.000000 "), "does not rise at scale code 8"),
])
def test_garbled_parameters_fail(binary, tmp_path, edit, message):
    params = write(tmp_path, linear_table())
    params.write_text(edit(params.read_text()))
    status, output = run(binary, params)
    assert status != 0
    assert message in output
    with pytest.raises(MeasureError):
        mm.parse_bench(output)


def test_missing_parameters_fail(binary, tmp_path):
    status, output = run(binary, tmp_path / "absent.txt")
    assert status != 0
    assert "cannot open" in output
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={write(tmp_path, linear_table())}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "noise_seed" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Reference table
# ------------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def reference_log(zero, shifts, skip=()):
    lines = [f"reference zero {zero}"]
    lines += [f"reference {code} {zero + shift}" for code, shift in enumerate(shifts) if code not in skip]
    return "\n".join(lines + ["reference finished"]) + "\n"


def test_reference_log_parses():
    # the reference deck at tt on the schematic, zq 13
    shifts = mm.parse_reference_log((CASES / "model_reference.log").read_text())
    assert shifts[0] == pytest.approx(29.0917, abs=1e-4)
    assert shifts[6] == pytest.approx(61.1348, abs=1e-4)
    assert shifts[15] == pytest.approx(89.5308, abs=1e-4)


def test_reference_log_takes_the_zero_off():
    shifts = mm.parse_reference_log(reference_log(2.5, SHIFTS_MV))
    assert shifts == pytest.approx(SHIFTS_MV, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    (reference_log(0.0, SHIFTS_MV, skip=(7,)), "points 7 are missing"),
    (reference_log(0.0, SHIFTS_MV).replace("reference zero 0.0\n", ""), "points zero are missing"),
    ("", "points zero, 0, 1"),
    (reference_log(0.0, SHIFTS_MV) + "reference 3 14.0\n", "point 3 appears twice"),
    (reference_log(0.0, SHIFTS_MV) + "reference 16 30.0\n", "out of range"),
    (reference_log(0.0, SHIFTS_MV).replace("reference 4 ", "reference 4 x"), "not a number"),
    (reference_log(0.0, SHIFTS_MV).replace("reference 4 ", "reference 4 nan "), "garbled"),
    (reference_log(0.0, SHIFTS_MV).replace(f"reference 5 {SHIFTS_MV[5]}", "reference 5 inf"), "not finite"),
    (reference_log(0.0, [-shift for shift in SHIFTS_MV]), "not above zero"),
    (reference_log(0.0, SHIFTS_MV[::-1]), "does not rise from scale code 0"),
])
def test_reference_log_rejects(text, message):
    with pytest.raises(MeasureError, match=message):
        mm.parse_reference_log(text)


def test_file_without_reference_fails(binary, tmp_path):
    params = write(tmp_path, linear_table(), reference=None)
    status, output = run(binary, params)
    assert status != 0
    assert "'end' where 'reference' belongs" in output
