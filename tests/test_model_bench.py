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


def write(folder, gain, noise_uv=0.0, detector=DETECTOR, offset_mv=0.0, calibration=mm.TYPICAL_CALIBRATION):
    k, code = np.meshgrid(np.arange(mm.TAPS), np.arange(mm.CODES), indexing="ij")
    delays = 14.0 - 0.2 * code - 0.1 * k
    path = folder / "params.txt"
    mm.write_params(path, noise_uv, 30.0, LINE_PS, gain, delays, detector, calibration=calibration,
                    offset_mv=offset_mv)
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


def expected_trim(gain, offset_mv=0.0):
    """Scale and codes that the searches reach without noise.

    The nominal reference is the detector at the mean code-8 gain. The scale
    search ends at the largest scale whose reference tap 7 at code 10 plus the
    offset still exceeds, and each tap search at the largest code whose level
    plus the offset is at or below that reference; either ends at 0 when no
    trial qualifies.
    """
    target = np.mean(gain[:, 8])
    nominal = detector_level(target)
    tap_7 = detector_level(gain[7, 10]) + offset_mv
    scale = max((s for s in range(1, 16) if tap_7 > nominal * (4 + s) / 10), default=0)
    reference = nominal * (4 + scale) / 10
    codes = [max((c for c in range(1, mm.CODES) if detector_level(gain[k, c]) + offset_mv <= reference),
                 default=0) for k in range(mm.TAPS)]
    return scale, codes, target


def printed_scale(output):
    found = re.findall(r"^scale = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def test_trim_finds_the_codes(binary, tmp_path):
    gain = linear_table()
    status, output = run(binary, write(tmp_path, gain))
    assert status == 0, output
    bench = mm.parse_bench(output)
    scale, codes, target = expected_trim(gain)
    assert (scale, codes) == (7, [9, 8, 10, 9, 11, 8, 10, 9])
    assert printed_scale(output) == scale
    assert bench["codes"] == codes
    assert bench["target_db"] == pytest.approx(target, abs=1e-4)
    assert bench["spread_db"] == pytest.approx(mm.spread(mm.gains_at(gain, codes)), abs=1e-4)
    assert bench["spread_db"] == pytest.approx(0.15, abs=1e-4)
    assert bench["spread_untrimmed_db"] == pytest.approx(0.7, abs=1e-4)
    assert (bench["done"], bench["fault"]) == (1, 0)
    assert (bench["zq"], bench["lq"], bench["lqf"], bench["lqr"]) == (14, 18, 14, 14)
    assert (bench["strobes"], bench["unmodelled_strobes"]) == (180, 0)
    # common + line + own delay: tap 4 at code 11, tap 5 at code 8
    assert bench["delays"][4] == pytest.approx(30.0 + 68.6 + 14.0 - 2.2 - 0.4, abs=1e-4)
    assert bench["delays"][5] == pytest.approx(30.0 + 85.0 + 14.0 - 1.6 - 0.5, abs=1e-4)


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


def test_reference_is_the_detector_at_the_target(binary, tmp_path):
    gain = linear_table()
    status, output = run(binary, write(tmp_path, gain))
    assert status == 0, output
    # -18 dB: 100 mV * 10^(-21/20) = 8.9125 mV, between the 8 and 10 mV points
    expected = 14.0 + (100 * 10 ** (-21 / 20) - 8.0) * (21.0 - 14.0) / 2.0
    assert mm.parse_bench(output)["ref_mv"] == pytest.approx(expected, abs=1e-3)


def test_scale_follows_tap_7(binary, tmp_path):
    # tap 7 0.8 dB above the rest raises the reference one step, and every tap follows it
    offsets = list(OFFSETS_DB)
    offsets[7] += 0.8
    gain = linear_table(offsets)
    status, output = run(binary, write(tmp_path, gain))
    assert status == 0, output
    bench = mm.parse_bench(output)
    scale, codes, _ = expected_trim(gain)
    assert (scale, codes) == (8, [12, 10, 12, 11, 13, 11, 12, 8])
    assert printed_scale(output) == scale
    assert bench["codes"] == codes
    assert (bench["done"], bench["fault"]) == (1, 0)
    assert (bench["strobes"], bench["unmodelled_strobes"]) == (180, 0)


def test_offset_moves_the_trim(binary, tmp_path):
    # 4 mV is about four steps of the detector at the trim level; the scale
    # search takes up most of it, and some taps end a code lower
    gain = linear_table()
    status, output = run(binary, write(tmp_path, gain, offset_mv=4.0))
    assert status == 0, output
    bench = mm.parse_bench(output)
    scale, codes, _ = expected_trim(gain, offset_mv=4.0)
    assert (scale, codes) == (9, [9, 8, 10, 8, 10, 8, 9, 9])
    assert expected_trim(gain)[:2] != (scale, codes)
    assert expected_trim(gain, offset_mv=-4.0)[:2] != (scale, codes)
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


@pytest.mark.parametrize("shift_db, scale", [(6.0, 15), (-20.0, 0)])
def test_scale_at_an_end_raises_fault(binary, tmp_path, shift_db, scale):
    offsets = list(OFFSETS_DB)
    offsets[7] += shift_db
    gain = linear_table(offsets)
    status, output = run(binary, write(tmp_path, gain))
    assert status == 0, output
    bench = mm.parse_bench(output)
    assert expected_trim(gain)[0] == scale
    assert printed_scale(output) == scale
    assert (bench["done"], bench["fault"]) == (1, 1)
    assert bench["spread_db"] == 99.0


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
    (lambda text: text.replace("tap_model_params 4", "tap_model_params 3"), "format 3"),
    (lambda text: text.replace("offset_mv 0.000000\n", ""), "'common_ps' where 'offset_mv' belongs"),
    (lambda text: text.replace("offset_mv 0.000000", "offset_mv -"), "no number for offset_mv"),
    (lambda text: text.replace("\n0.000000 0.000000\n", "\n0.500000 0.000000\n"), "not the no-tone point"),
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
