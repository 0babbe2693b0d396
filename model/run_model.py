#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py    block simulations, model trim and delay comparison
# ------------------------------------------------------------------------------
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import chain_bench  # noqa: E402
import deck_runner  # noqa: E402
import line_echo  # noqa: E402
import model_measure as mm  # noqa: E402
import offset_post  # noqa: E402
from model_measure import MeasureError, measure  # noqa: E402

ROOT = mm.ROOT
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TONE_MV            = 170.0    # bench tone, peak EMF at 4 GHz, as in the trim bench
RESET_CODE         = 8
END_CODES          = (0, 31)
NOISE_SEED_BASE    = 1000
GAIN_CHECK_DB      = 0.002
TRIM_STROBES       = (1 + 8) * 4 * 5    # scale search, then eight taps
SEARCH_STROBES     = 4 * 5              # one tap search, repeated for taps 7 down to a retry's tap

# detector run: tone steps around the mean gain at the reset code. Each level
# starts on a rising clk edge of detector.sp, as a code change does, and is read
# 0.5 ns before the first strobe that the controller takes after a DAC code
# change, four quiet cycles and half a cycle later.
DETECTOR_STEPS_DB  = (-2.0, 0.0, 2.0)
LEVEL_STARTS_NS    = (8.0, 108.0, 208.0)
SAMPLES_NS         = (99.0, 199.0, 299.0)
STOP_NS            = 300.0
CARRIER_HZ         = 4e9
AMPLITUDE_WINDOW_S = 10e-9

ICARUS_TIMEOUT_S   = 300

# tone run: tap 7 at the code that trim_ctrl holds during the scale search, and
# the output's 4 GHz amplitude over the last 8 ns of 16
TONE_STOP_NS       = 16.0
TONE_WINDOW_S      = 8e-9

# Noise slower than a whole trim moves every decision of it alike, as an
# offset does, so the detector's noise band starts there. The trim is nine
# searches of four bits of five strobe cycles of 20 ns, each bit after eight
# quiet cycles where the scale or the tap has just changed (every scale bit and
# the first bit of each tap) and after four where only a DAC code has.
TRIM_SECONDS       = (4 * (8 + 5) + 8 * ((8 + 5) + 3 * (4 + 5))) * 20e-9
NOISE_LOW_HZ       = 1 / TRIM_SECONDS


def note(message):
    print(f"run_model: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Simulators
# ------------------------------------------------------------------------------

def check_strobes(bench):
    """A whole trim strobes the eight tap searches and the scale search, each
    in a single-tap state. A retry searches taps 7 down to the tap that ran
    out once more, one to eight searches."""
    allowed = tuple(TRIM_STROBES + SEARCH_STROBES * searches for searches in range(9))
    if bench["unmodelled_strobes"] != 0 or bench["strobes"] not in allowed:
        raise MeasureError(f"model bench strobed {bench['strobes']:g} times, {bench['unmodelled_strobes']:g} "
                           f"outside a single-tap state; expected {' or '.join(map(str, allowed))} and none")


def run_ngspice(env, name, fields, template=None):
    """Run model/NAME.sp, or the template given, writing into the run folder."""
    return deck_runner.run_deck(env, name, dict(fields, DIR=env["SIGNOFF_DIR"]), MODEL, template)


def run_icarus(env, params, noise_seed):
    folder = env["SIGNOFF_DIR"]
    binary = folder / "tb_model.vvp"
    sources = [ROOT / "rtl" / "trim_ctrl.sv", MODEL / "tap_model.sv", MODEL / "tb_model.sv"]
    compile_log = folder / "tb_model.compile.log"
    with compile_log.open("w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_model"]
                                + [str(source) for source in sources],
                                stdout=handle, stderr=subprocess.STDOUT, timeout=ICARUS_TIMEOUT_S)
    if result.returncode != 0:
        raise MeasureError(f"model bench does not compile, see {compile_log}")
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}",
                                 f"+noise_seed={noise_seed}"],
                                capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"model bench ran past {ICARUS_TIMEOUT_S} s") from None
    (folder / "tb_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"model bench exit status {result.returncode}: {result.stdout + result.stderr}")
    return mm.parse_bench(result.stdout, mm.TRIM_VALUES)


# ------------------------------------------------------------------------------
# Deck fields
# ------------------------------------------------------------------------------

def dac_setup(codes):
    """alter lines that put each tap's DAC at its code."""
    lines = []
    for k, code in enumerate(codes):
        for bit in range(4):
            level = "$hi" if (code >> bit) & 1 else "0"
            lines.append(f"alter vd{4 * k + bit} dc = {level}")
    return "\n".join(lines)


def code_sources(codes):
    """Static sources for 5-bit codes by name, as benches/controls.spice holds them."""
    lines = []
    for name, code in codes.items():
        if not 0 <= code < 32:
            raise MeasureError(f"{name} code {code} is not a 5-bit code")
        for bit in range(5):
            level = "hi" if (code >> bit) & 1 else "0"
            lines.append(f"v{name}{bit}  {name}{bit}  {level}  0")
    return "\n".join(lines)


def scale_points():
    """One operating point per scale code with the reference applied."""
    lines = []
    for code in range(mm.SCALE_CODES):
        lines += [f"alter vsc{bit} dc = {'$hi' if (code >> bit) & 1 else '0'}" for bit in range(4)]
        lines += ["op",
                  "let difference = 1000 * (v(detref) - v(det))",
                  f"echo reference {code} $&difference",
                  "destroy all"]
    return "\n".join(lines)


def scale_tap_code(source):
    """SCALE_TAP_CODE of trim_ctrl, the code tap 7 holds during the scale search."""
    match = re.search(r"localparam\s+logic\s*\[3:0\]\s*SCALE_TAP_CODE\s*=\s*4'd(\d+)\s*;", source)
    if not match:
        raise MeasureError("trim_ctrl holds no SCALE_TAP_CODE")
    return int(match.group(1))


def drive_sources(levels_v):
    """Series sine sources at the output stage inputs, one step per level.

    Each step starts on a whole carrier period, so it adds in phase with the
    tone already running. levels_v are differential peaks.
    """
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        previous = 0.0
        for j, (start, level) in enumerate(zip(LEVEL_STARTS_NS, levels_v)):
            periods = start * 1e-9 * CARRIER_HZ
            if abs(periods - round(periods)) > 1e-6:
                raise MeasureError(f"tone step at {start} ns is not on a carrier period")
            node = f"r{side}" if j == 0 else f"s{side}{j}"
            below = "vdd" if j == len(levels_v) - 1 else f"s{side}{j + 1}"
            step = sign * (level - previous) / 2
            lines.append(f"vs{side}{j}   {node} {below} dc 0 sin(0 {step:.6e} {CARRIER_HZ:g} {start:g}n 0 0)")
            previous = level
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def calibration(env):
    """The corner's own zq, lq, lqf and lqr from the transistor calibration path.

    A search that raises fault or ends at an end code describes a part that the
    controller flags, so the model gets no codes from it and the run fails.
    """
    cal, fault = chain_bench.calibrate(env)
    found = ", ".join(f"{name} {code}" for name, code in cal.items())
    if fault:
        raise MeasureError(f"the transistor calibration raised fault ({found})")
    ends = [name for name, code in cal.items() if code in END_CODES]
    if ends:
        raise MeasureError(f"the transistor calibration ended {ends[0]} at an end code ({found})")
    return cal


def input_noise(env, cal):
    """Detector and comparator noise at the trim comparator input, in uV rms.

    The detector's band ends at the comparator's noise bandwidth, 1 / (2 Tint),
    from the same corner.
    """
    folder = env["SIGNOFF_DIR"]
    log = run_ngspice(env, "noise", {"CODES": code_sources({"zq": cal["zq"]})})
    detref_mv = mm.parse_noise_log(log)
    replica = mm.pair_replica(env["SIGNOFF_NETLIST"].read_text(errors="replace"))
    log = deck_runner.run_deck(env, "comparator_noise", {"COMMON": f"{detref_mv / 1000:.6f}",
                                                         "REPLICA": replica}, MODEL)
    comparator = mm.parse_comparator_log(log)
    freq, (density,) = measure.read_wrdata(folder / "noise.dat", vectors=1, min_points=20)
    detector_uv = mm.band_rms(freq, density, NOISE_LOW_HZ, 1 / (2 * comparator["tint_s"]))
    return {"detector_uv": detector_uv, "comparator_uv": comparator["noise_uv"],
            "total_uv": mm.noise_total(detector_uv, comparator["noise_uv"]),
            "tint_ps": comparator["tint_s"] * 1e12, "detref_mv": detref_mv}


def model_run(env):
    folder = env["SIGNOFF_DIR"]

    # calibration codes of this corner and sample
    cal = calibration(env)
    controls = folder / "model_controls.spice"
    controls.write_text(chain_bench.controls_at((BENCHES / "controls.spice").read_text(), cal))

    # comparator reference at each scale code
    reference_log = deck_runner.run_deck(env, "reference", {"POINTS": scale_points(),
                                                            "CODES": code_sources({"zq": cal["zq"]})}, MODEL)
    try:
        shifts = mm.parse_reference_log(reference_log)
    except MeasureError as error:
        raise MeasureError(f"reference deck at zq {cal['zq']}: {error}") from None
    reference = (f"model/reference.sp run by model/run_model.py at {env['corner']}, seed {env['seed']}, "
                 f"zq {cal['zq']}", shifts)
    (folder / "reference.txt").write_text("\n".join(mm.reference_lines(*reference)) + "\n")

    # noise at the trim comparator input
    noise = input_noise(env, cal)
    note(f"noise at the comparator input: detector {noise['detector_uv']:.1f} uV, comparator "
         f"{noise['comparator_uv']:.1f} uV (Tint {noise['tint_ps']:.0f} ps at {noise['detref_mv']:.1f} mV), "
         f"total {noise['total_uv']:.1f} uV rms")

    # gain table and line nodes
    gain_log = run_ngspice(env, "core_gain", {"CONTROLS": controls})
    gain = mm.parse_gain_log(gain_log)
    freq, vectors = measure.read_wrdata(folder / "line_nodes.dat", vectors=2 * mm.LINE_NODES + 1,
                                        complex_values=True, min_points=3)
    line = mm.line_delays(freq, vectors)

    # line constants and far ends
    run_ngspice(env, "line_load", {"CODES": code_sources({name: cal[name] for name in ("zq", "lqf", "lqr")})})
    load_freq, load_vectors = line_echo.read_load(folder / "line_load.dat")
    echo = line_echo.echo_model(freq, vectors, load_freq, load_vectors)
    # the balun's delay to node 0 holds that node's echo, which the line part carries
    common_ps = line["common_ps"] - echo["node0_echo_ps"]

    # own delay of each tap
    run_ngspice(env, "tap_delay", {"CODES": code_sources({"zq": cal["zq"]})})
    tap_delay = mm.tap_delay_table([folder / f"tap_delay_{code}.dat" for code in range(mm.CODES)])

    # Gain under the bench tone. The taps and the output stage compress under
    # it, so the controller model decides on the small-signal table moved by
    # tap 7's compression at the scale search's code.
    hold = scale_tap_code((ROOT / "rtl" / "trim_ctrl.sv").read_text())
    tone_log = run_ngspice(env, "tone_gain", {"CONTROLS": controls, "TONE": f"{TONE_MV / 1000:g}",
                                              "CODE": hold, "TAP_SETUP": dac_setup([RESET_CODE] * 7 + [hold]),
                                              "STOP": f"{TONE_STOP_NS:g}n"})
    tap, tone_code, small_db = mm.parse_small_signal(tone_log)
    if (tap, tone_code) != (7, hold) or abs(small_db - gain[7, hold]) > GAIN_CHECK_DB:
        raise MeasureError(f"tone run gives {small_db:g} dB for tap {tap} code {tone_code}, "
                           f"the gain table {gain[7, hold]:g} dB")
    t, (vod,) = measure.read_wrdata(folder / "tone_gain.dat", vectors=1, min_points=100)
    compression_db = mm.tone_gain_db(t, vod, TONE_MV, TONE_WINDOW_S) - small_db
    tone_gain = gain + compression_db

    # detector around the mean gain at the reset code, where the searches work
    mean_db = float(np.mean(tone_gain[:, RESET_CODE]))
    mean_mv = TONE_MV * 10 ** ((mean_db - 3) / 20)
    levels = [mean_mv * 1e-3 * 10 ** (step / 20) / line["output_gain"] for step in DETECTOR_STEPS_DB]
    run_ngspice(env, "detector", {"DRIVE": drive_sources(levels), "STOP": f"{STOP_NS:g}n",
                                  "CODES": code_sources({"zq": cal["zq"]})})
    t, (level, vod) = measure.read_wrdata(folder / "detector.dat", vectors=2, min_points=100)
    detector = mm.detector_points(t, level, vod, [sample * 1e-9 for sample in SAMPLES_NS],
                                  AMPLITUDE_WINDOW_S)

    # detector and comparator offset of this sample, from the offset bench itself
    offset_template = mm.offset_deck((BENCHES / "offset.sp").read_text())
    run_ngspice(env, "offset", {}, template=chain_bench.controls_at(offset_template, cal, groups=("zq",)))
    try:
        offsets = offset_post.offsets(folder / "offset.dat")
    except MeasureError as error:
        raise MeasureError(f"offset bench at zq {cal['zq']}: {error}") from None

    # model trim
    params = folder / "model_params.txt"
    mm.write_params(params, noise["total_uv"], common_ps, echo["line_ps"], tone_gain, tap_delay, detector,
                    calibration=(cal["zq"], cal["lq"]), offset_mv=offsets["offset_mv"], reference=reference)
    bench = run_icarus(env, params, NOISE_SEED_BASE + env["seed"])
    codes = bench["codes"]
    for name, code in cal.items():
        if bench[name] != code:
            raise MeasureError(f"controller loaded {name} = {bench[name]:g}; the block decks hold {code}")
    check_strobes(bench)
    trimmed = mm.spread(mm.gains_at(gain, codes))
    if bench["done"] != 1 or bench["fault"] != 0:
        note(f"controller ended with done {bench['done']:g} and fault {bench['fault']:g}")
        trimmed = 99.0
    untrimmed = mm.spread(gain[:, RESET_CODE])
    for name, value in (("spread_db", trimmed), ("spread_untrimmed_db", untrimmed),
                        ("ref_mv", shifts[int(bench["scale"])])):
        if abs(bench[name] - value) > 1e-3:
            raise MeasureError(f"model bench gives {name} = {bench[name]:g}, the block results {value:g}")

    # chain at the trimmed codes
    check_codes = [RESET_CODE] * 7 + [codes[7]]
    chain_log = run_ngspice(env, "core_chain", {"CONTROLS": controls,
                                                "CHECK_SETUP": dac_setup(check_codes),
                                                "CHECK_CODE": codes[7],
                                                "TRIM_SETUP": dac_setup(codes)})
    tap, code, check_db = mm.parse_check(chain_log)
    if (tap, code) != (7, codes[7]) or abs(check_db - gain[7, codes[7]]) > GAIN_CHECK_DB:
        raise MeasureError(f"chain run gives {check_db:g} dB for tap {tap} code {code}, "
                           f"the gain table {gain[7, codes[7]]:g} dB")
    chain = []
    for k in range(mm.TAPS):
        path = folder / f"chain_{k}.dat"
        chain_freq, (h,) = measure.read_wrdata(path, vectors=1, complex_values=True, min_points=3)
        chain.append(mm.delay_at(chain_freq, h) * 1e12)
    errors = mm.step_errors(bench["delays"], chain)

    return {"spread_db": trimmed, "spread_untrimmed_db": untrimmed, "step_error_ps": errors,
            "target_db": bench["target_db"], "ref_mv": bench["ref_mv"], "scale": int(bench["scale"]),
            "reference_mv": shifts, "codes": codes, "line": line, "echo": echo,
            "model_delays": bench["delays"], "chain_delays": chain, "detector": detector, "offsets": offsets,
            "calibration": cal, "noise": noise, "compression_db": compression_db}


def main():
    start = time.time()
    try:
        env = deck_runner.environment()
        result = model_run(env)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        note(error)
        return 1

    line = result["line"]
    echo = result["echo"]
    worst, index = mm.worst(result["step_error_ps"])
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    note(f"corner {env['corner']}, seed {env['seed']}: worst step error {worst:.3f} ps on step {index}, "
         f"{time.time() - start:.0f} s in all, {processor:.0f} s of processor time")
    for k in range(mm.TAPS):
        print(f"tap {k}: code {result['codes'][k]}, model delay {result['model_delays'][k]:.3f} ps, "
              f"chain delay {result['chain_delays'][k]:.3f} ps")
    print("detector points (mV): " + ", ".join(f"{vod:.3f} -> {det:.3f}" for vod, det in result["detector"]))

    print(f"spread_db = {result['spread_db']:.4f}")
    print(f"spread_untrimmed_db = {result['spread_untrimmed_db']:.4f}")
    for error in result["step_error_ps"]:
        print(f"step_error_ps = {error:.4f}")
    print(f"target_db = {result['target_db']:.4f}")
    print(f"tone_compression_db = {result['compression_db']:.4f}")
    print(f"ref_mv = {result['ref_mv']:.4f}")
    print(f"scale = {result['scale']}")
    for shift in result["reference_mv"]:
        print(f"reference_mv = {shift:.4f}")
    for name, value in result["offsets"].items():
        print(f"{name} = {value:.4f}")
    for name in ("detector_uv", "comparator_uv", "total_uv"):
        print(f"noise_{name} = {result['noise'][name]:.2f}")
    for code in result["codes"]:
        print(f"code = {code}")
    for name, code in result["calibration"].items():
        print(f"cal_{name} = {code}")
    print(f"section_ps = {line['section_ps']:.4f}")
    for name in ("forward", "return"):
        reflection = echo[f"reflection_{name}"]
        print(f"far_reflection_{name} = {abs(reflection):.5f}")
        print(f"far_reflection_{name}_deg = {np.degrees(np.angle(reflection)):.2f}")
        print(f"z0_{name}_ohm = {echo[f'z0_{name}'].real:.3f}")
    for step in mm.steps(result["model_delays"]):
        print(f"model_step_ps = {step:.4f}")
    for step in mm.steps(result["chain_delays"]):
        print(f"chain_step_ps = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
