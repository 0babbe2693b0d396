#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_decisions.py    every trim decision against its settled detector level
# ------------------------------------------------------------------------------
# The trim bench's own deck runs at one corner with the time step held under
# 10 ps throughout, and writes det, detref, the clocks, the comparator and the
# codes. Each window of trim_clk is one decision: the scale search's, tap 7's
# search's, or one reading of the bench's code probe. For each one this prints
# det - detref at the five strobes, the comparator's five readings and their
# majority. A second deck per decision holds that decision's codes on the core
# with the tone until the detector has settled, and reads det - detref as the
# strobes read it, with the comparator's latched reading after each strobe. A
# decision is wrong when its majority differs from the comparator's majority on
# the settled detector: the sign of the settled level as the comparator sees
# it, its own offset in the core included. The settled level is printed beside.
#
#   make trim-decisions CORNER=slow_hot
#
# runs the bench through signoff sim, from a configuration written beside the
# run, so that the models and netlists are those of the sign-off benches.
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck_runner                          # noqa: E402
from chain_bench import controls_at         # noqa: E402
from crossed_corners import toml_table      # noqa: E402
from measure import MeasureError, read_wrdata, rising_crossings   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONFIG = "signoff/tsuru_tap.toml"
LIMITS = ROOT / "signoff" / "tsuru_tap.limits.toml"

# Maximum time step of both runs. A maximum of exactly 10 ps (and of 5 ps)
# stopped the trim run at slow_hot with "timestep too small" where a step met
# a clock breakpoint during the zq search; 9.5 ps runs through.
STEP_PS = 9.5
STROBES = 5                  # strobes in a trim_clk window
SETTLED_STOP_NS = 410        # held run; the last falling clk edges are read
SETTLED_READS = STROBES
SETTLED_DRIFT_MV = 0.05      # the held reads must agree this well
# Where the comparator's readings on the held codes differ from strobe to
# strobe, the settled level lies inside its decision band, and each reading's
# kickback moves the next read by a few tenths of a millivolt.
MIXED_SPREAD_MV = 0.5
RUN_LIMIT_S = 4 * 3600

# columns of the trim run's wrdata file, in order
TRACES = (["xtop.xcore.det", "xtop.xcore.detref", "clk", "xtop.trim_clk", "xtop.cmp_trim",
           "xtop.phase0", "xtop.phase1", "xtop.phase2", "xtop.tap0", "xtop.tap1", "xtop.tap2"]
          + [f"xtop.sc{bit}" for bit in range(4)] + [f"xtop.d{bit}" for bit in range(28, 32)])

PH_TRIM = 4
PH_SCALE = 6


def note(message):
    print(f"trim_decisions: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def replace_once(text, old, new):
    count = text.count(old)
    if count != 1:
        raise MeasureError(f"trim deck holds {count} copies of {old!r}, expected 1")
    return text.replace(old, new)


def trim_deck(text, header, netlist, root, step_ps=STEP_PS):
    """The trim bench's deck with its step held to step_ps under the tone and its traces written."""
    text = replace_once(text, ".include cells/tap_array.spice\n",
                        f".include {header}\n.include {netlist}\n")
    for cell in ("tsuru_tap_core", "tsuru_tap"):
        text = replace_once(text, f".include cells/{cell}.spice\n", f".include {root}/cells/{cell}.spice\n")
    # The pacer's corners do not hold the step (the trim run steps about 31 ps
    # under the tone), so the analysis's maximum step does, from the start.
    analyses = re.findall(r"^tran 20p (\S+) 0 0\.1n$", text, re.MULTILINE)
    if len(analyses) != 1:
        raise MeasureError(f"trim deck holds {len(analyses)} 'tran 20p STOP 0 0.1n' lines, expected 1")
    text = replace_once(text, f"tran 20p {analyses[0]} 0 0.1n", f"tran {step_ps}p {analyses[0]} 0 {step_ps}p")
    text = replace_once(text, "shell ln -sfn $ROOT/build/cosim cosim", f"shell ln -sfn {root}/build/cosim cosim")
    # only what the deck and this script read is kept
    kept = (["done", "fault", "probe_done", "out_p", "out_n"]
            + [f"found{bit}" for bit in range(4)] + [f"threshold{bit}" for bit in range(5)]
            + [f"xtop.{group}{bit}" for group in ("zq", "lq", "lqf", "lqr") for bit in range(5)]
            + [name for name in TRACES if name not in ("clk",)] + ["clk"])
    saves = ".save " + " ".join(f"v({name})" for name in dict.fromkeys(kept)) + "\n"
    text = replace_once(text, ".options xtrtol=7 klu\n", ".options xtrtol=7 klu\n" + saves)
    tail = f"""
* ------------------------------------------------------------------------------
* Decision record (tools/trim_decisions.py)
* ------------------------------------------------------------------------------
let lqf = 0
let lqr = 0
foreach i 0 1 2 3 4
  meas tran v_bit find v(xtop.lqf$i) at=$&read_at
  let lqf = lqf + (v_bit gt half)*2^$i
  meas tran v_bit find v(xtop.lqr$i) at=$&read_at
  let lqr = lqr + (v_bit gt half)*2^$i
end
echo far_end_codes lqf $&lqf lqr $&lqr
set wr_singlescale
set wr_vecnames
wrdata trim_traces.dat {' '.join(f'v({name})' for name in TRACES)}
echo trim_run finished
.endc
"""
    return replace_once(text, "\n.endc\n", tail)


def settled_fields(controls, step_ps=STEP_PS, stop_ns=SETTLED_STOP_NS):
    """Field values of benches/trim_settled.sp.

    The falling clk edges lie at 15 ns + k 20 ns; the last ones whose
    comparator output is read 8 ns later, before the stop, are read.
    """
    reads = [15 + 20 * k for k in range(int((stop_ns - 25) // 20) + 1)][-SETTLED_READS:]
    return {"STEP_PS": step_ps, "STOP_NS": stop_ns, "CONTROLS": controls,
            "READS": " ".join(str(read) for read in reads)}


def _held_lines(scale, code):
    """Levels of the control nets that hold tap 7 on at its code, every other DAC at 8, and the scale."""
    levels = {"en7": 1, "det_en": 1, "trim_clk": 1}
    for tap in range(7):
        for bit in range(4):
            levels[f"d{4 * tap + bit}"] = 1 if bit == 3 else 0
    for bit in range(4):
        levels[f"d{28 + bit}"] = (code >> bit) & 1
        levels[f"sc{bit}"] = (scale >> bit) & 1
    return levels


SOURCE = re.compile(r"^(v\S+)(\s+)(\S+)(\s+)(hi|0)(\s+0\s*)$")


def hold_sources(text, levels, drop=("vclk",)):
    """controls.spice with each named net tied to hi or 0 and the dropped sources left out."""
    lines = []
    moved = set()
    for line in text.splitlines():
        match = SOURCE.match(line)
        if match and match.group(1) in drop:
            continue
        if match and match.group(3) in levels:
            line = f"{match.group(1)}{match.group(2)}{match.group(3)}{match.group(4)}" \
                   f"{'hi' if levels[match.group(3)] else '0 '}{match.group(6)}"
            moved.add(match.group(3))
        lines.append(line)
    missing = sorted(set(levels) - moved)
    if missing:
        raise MeasureError(f"controls have no source for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Trim run records
# ------------------------------------------------------------------------------

def parse_codes(text):
    """zq, lq, lqf and lqr that the trim run's log prints."""
    cal = re.search(r"^calibration codes zq (\d+) lq (\d+)\b", text, re.MULTILINE)
    far = re.search(r"^far_end_codes lqf (\d+) lqr (\d+)\s*$", text, re.MULTILINE)
    if not cal or not far:
        raise MeasureError("the trim run's log gives no calibration or far-end codes")
    return {"zq": int(cal.group(1)), "lq": int(cal.group(2)), "lqf": int(far.group(1)), "lqr": int(far.group(2))}


def edges(t, v, level, rising):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    return rising_crossings(t, v, level) if rising else rising_crossings(t, -v, -level)


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop] by the trapezoid rule."""
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"average from {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vv, tt) / (stop - start))


def code_at(t, bits, when, level):
    return sum((1 << index) for index, trace in enumerate(bits) if np.interp(when, t, trace) > level)


def windows(t, traces, vdd, tone_period=250e-12, read_delay=8e-9):
    """Every trim_clk window: its kind, codes, strobe levels in mV and comparator readings."""
    level = vdd / 2
    det, ref, clk, trim_clk, cmp = (traces[name] for name in TRACES[:5])
    phase_bits = [traces[f"xtop.phase{bit}"] for bit in range(3)]
    tap_bits = [traces[f"xtop.tap{bit}"] for bit in range(3)]
    scale_bits = [traces[f"xtop.sc{bit}"] for bit in range(4)]
    dac_bits = [traces[f"xtop.d{bit}"] for bit in range(28, 32)]
    opens = edges(t, trim_clk, level, True)
    closes = edges(t, trim_clk, level, False)
    falls = edges(t, clk, level, False)
    result = []
    for start in opens:
        later = closes[closes > start]
        if not len(later):
            raise MeasureError(f"trim_clk window from {start * 1e9:.1f} ns does not close")
        stop = later[0]
        strobes = falls[(falls > start) & (falls < stop)]
        if len(strobes) != STROBES:
            raise MeasureError(f"trim_clk window from {start * 1e9:.1f} ns holds {len(strobes)} strobes, "
                               f"expected {STROBES}")
        middle = (start + stop) / 2
        phase = code_at(t, phase_bits, middle, level)
        tap = code_at(t, tap_bits, middle, level)
        if phase == PH_SCALE:
            kind = "scale"
        elif phase == PH_TRIM and tap == 7:
            kind = "tap 7"
        else:
            kind = "probe"
        levels = [1e3 * (mean_over(t, det, fall - tone_period, fall) - mean_over(t, ref, fall - tone_period, fall))
                  for fall in strobes]
        # the comparator fires 1 to 2.5 ns after the falling edge and holds
        readings = [int(np.interp(fall + read_delay, t, cmp) > level) for fall in strobes]
        result.append({"kind": kind, "start": float(start), "scale": code_at(t, scale_bits, middle, level),
                       "code": code_at(t, dac_bits, middle, level), "levels": levels, "readings": readings})
    if not result:
        raise MeasureError("the trim run has no trim_clk window")
    return result


def longest_step(t, phase2, level):
    """The longest time step once the scale phase, and with it the tone, has started."""
    starts = edges(t, phase2, level, True)
    if not len(starts):
        raise MeasureError("the trim run never reaches the scale phase")
    later = t[t >= starts[0]]
    if len(later) < 2:
        raise MeasureError("the trim run holds no time step under the tone")
    return float(np.max(np.diff(later)))


def read_trim(folder, vdd):
    """The decisions of the trim run and its longest step under the tone."""
    scale, columns = read_wrdata(folder / "trim_traces.dat", vectors=len(TRACES), min_points=1000)
    t = np.asarray(scale)
    traces = dict(zip(TRACES, (np.asarray(column) for column in columns)))
    return windows(t, traces, vdd), longest_step(t, traces["xtop.phase2"], vdd / 2)


# ------------------------------------------------------------------------------
# Settled levels and verdicts
# ------------------------------------------------------------------------------

HELD = re.compile(r"^held (\d+) (\S+) (\S+)\s*$", re.MULTILINE)


def parse_held(text, drift=SETTLED_DRIFT_MV, mixed_spread=MIXED_SPREAD_MV):
    """Settled level, the comparator's majority and whether its readings agree, from a held run's log.

    Each read gives det - detref in mV over the tone period before a falling
    clk edge and the comparator's latched output after it. With unanimous
    readings the levels must agree within drift, or the run had not settled;
    with mixed readings within mixed_spread.
    """
    values = []
    readings = []
    for match in HELD.finditer(text):
        try:
            values.append(float(match.group(2)))
            reading = float(match.group(3))
        except ValueError:
            raise MeasureError(f"held read {match.group(0)!r} is not a number") from None
        readings.append(reading)
    if len(values) != SETTLED_READS or not all(math.isfinite(value) for value in values + readings):
        raise MeasureError(f"held run gives {len(values)} finite reads, expected {SETTLED_READS}")
    if not all(reading in (0.0, 1.0) for reading in readings):
        raise MeasureError(f"held comparator readings {readings} are not 0 or 1")
    unanimous = len(set(readings)) == 1
    limit = drift if unanimous else mixed_spread
    if max(values) - min(values) > limit:
        raise MeasureError(f"held reads {', '.join(f'{value:.3f}' for value in values)} mV move "
                           f"by more than {limit} mV")
    return sum(values) / len(values), int(sum(readings)) >= 3, unanimous


def judge(decision, settled_above, unanimous=True):
    """The decision's majority against the comparator's majority on the settled detector.

    Returns the majority and the verdict: right, wrong, or threshold where the
    comparator's own readings on the settled detector were mixed and the
    decision went the other way.
    """
    above = sum(decision["readings"]) >= 3
    if above == settled_above:
        return above, "right"
    return above, "wrong" if unanimous else "threshold"


def table(decisions):
    lines = ["| # | Decision | Scale | Tap 7 code | Strobes (mV) | Readings | Majority | Settled (mV) | "
             "Settled reading | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for index, decision in enumerate(decisions):
        above, verdict = judge(decision, decision["settled_above"], decision["unanimous"])
        lines.append(f"| {index} | {decision['kind']} | {decision['scale']} | {decision['code']} | "
                     f"{', '.join(f'{level:+.2f}' for level in decision['levels'])} | "
                     f"{''.join(str(reading) for reading in decision['readings'])} | "
                     f"{'above' if above else 'below'} | {decision['settled']:+.2f} | "
                     f"{'above' if decision['settled_above'] else 'below'}"
                     f"{'' if decision['unanimous'] else ' (mixed)'} | {verdict} |")
    return "\n".join(lines) + "\n"


def run_trim(env, step_ps):
    folder = env["SIGNOFF_DIR"]
    deck = folder / "trim_run.sp"
    deck.write_text(trim_deck((BENCHES / "trim.sp").read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                              ROOT, step_ps))
    # the top cell reads the controller from ./cosim, so the run starts in its folder
    (folder / ".spiceinit").write_text((ROOT / ".spiceinit").read_text())
    log = folder / "trim_run.log"
    start = time.time()
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                timeout=RUN_LIMIT_S)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"trim run: ngspice exit status {result.returncode}, see {log}")
    deck_runner.check_log(text, "", "trim_run")
    note(f"trim run took {time.time() - start:.0f} s")
    return text


def run_settled(env, codes, key, step_ps):
    scale, code = key
    name = f"trim_settled_s{scale}_c{code}"
    controls = env["SIGNOFF_DIR"] / f"{name}_controls.spice"
    base = controls_at((BENCHES / "controls.spice").read_text(), codes)
    controls.write_text(hold_sources(base, _held_lines(scale, code)))
    fields = settled_fields(controls, step_ps)
    template = (BENCHES / "trim_settled.sp").read_text()
    env_copy = dict(env, times={})
    text = deck_runner.run_deck(env_copy, name, fields, BENCHES, template=template.replace(
        "trim_settled finished", f"{name} finished"))
    return key, parse_held(text)


def bench(jobs, step_ps):
    """The bench itself, run by signoff sim as a command."""
    env = deck_runner.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"SIGNOFF_VDD {os.environ.get('SIGNOFF_VDD')!r} is not a supply")
    text = run_trim(env, step_ps)
    for name in ("scale_code", "code_error", "gain_db", "det_minus_ref_mv"):
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"the trim run printed no {name}")
        print(f"trim_{name} = {match.group(1)}", flush=True)
    codes = parse_codes(text)
    decisions, step = read_trim(env["SIGNOFF_DIR"], vdd)
    print(f"max_step_ps = {step * 1e12:.4g}", flush=True)
    if step > step_ps * 1.01e-12:
        raise MeasureError(f"the trim run stepped {step * 1e12:.2f} ps under the tone, more than {step_ps} ps")
    keys = list(dict.fromkeys((decision["scale"], decision["code"]) for decision in decisions))
    note(f"{len(decisions)} decisions at {len(keys)} code pairs; holding each pair")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        settled = dict(pool.map(lambda key: run_settled(env, codes, key, step_ps), keys))
    verdicts = []
    for decision in decisions:
        decision["settled"], decision["settled_above"], decision["unanimous"] = \
            settled[(decision["scale"], decision["code"])]
        verdicts.append(judge(decision, decision["settled_above"], decision["unanimous"])[1])
    report = table(decisions)
    (env["SIGNOFF_DIR"] / "decisions.md").write_text(report)
    print(report, flush=True)
    for kind in ("scale", "tap 7", "probe"):
        count = sum(1 for decision in decisions if decision["kind"] == kind)
        print(f"{kind.replace(' ', '')}_decisions = {count}")
    print(f"threshold_decisions = {verdicts.count('threshold')}")
    print(f"wrong_decisions = {verdicts.count('wrong')}")
    return 0


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

def scratch_config(jobs, step_ps):
    """A configuration of the locked corners, the design's cells and this bench alone."""
    locked = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads(LIMITS.read_text())
    chain = next((entry for entry in locked["bench"] if entry["name"] == "chain"), None)
    if chain is None:
        raise MeasureError(f"{CONFIG} has no chain bench, whose cells this bench takes")
    rule = "# " + "-" * 78
    parts = [f"{rule}\n# trim_decisions.toml    written by tools/trim_decisions.py\n{rule}\n",
             f'kind = "{limits["kind"]}"\nkit  = "{limits["kit"]}"\n', toml_table("[models]", locked["models"])]
    for corner in limits["corner"]:
        parts.append(toml_table("[[corner]]", corner))
    parts.append(toml_table("[library]", locked["library"]))
    for cell in locked.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    parts.append(toml_table("[[bench]]", {
        "name": "trim_decisions",
        "command": f"python3 tools/trim_decisions.py --bench --jobs {jobs} --step-ps {step_ps}",
        "cell": chain["cell"], "minutes": RUN_LIMIT_S // 60}))
    parts.append(toml_table("[[spec]]", {
        "name": "settled_decisions", "figure": "trim_decisions.wrong_decisions", "max": 0,
        "about": "trim decisions whose majority differs from the comparator's reading of the settled detector"}))
    return "\n".join(parts)


def drive(corner, out, jobs, step_ps):
    out = (ROOT / out).resolve()
    if not out.is_relative_to(ROOT):
        raise MeasureError(f"{out} lies outside the project")
    out.mkdir(parents=True, exist_ok=True)
    config = out / "trim_decisions.toml"
    config.write_text(scratch_config(jobs, step_ps))
    runs = out / "runs"
    if runs.exists():
        raise MeasureError(f"{runs} exists; give another --out")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "trim_decisions", "--corner", corner,
               "--out", str(runs.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT)
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim decisions against the settled detector.")
    parser.add_argument("--bench", action="store_true", help="run as signoff's command bench")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--out", default="build/trim_decisions")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step-ps", type=float, default=STEP_PS)
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench:
            return bench(arguments.jobs, arguments.step_ps)
        return drive(arguments.corner, arguments.out, arguments.jobs, arguments.step_ps)
    except MeasureError as error:
        note(str(error))
        return 1


if __name__ == "__main__":
    sys.exit(main())
