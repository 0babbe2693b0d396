#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tap_margins.py    tap block bench at each corner's calibration codes
# ------------------------------------------------------------------------------
"""Run the chain bench for each corner's codes, then the tap bench at them, and tabulate."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import crossed_corners
import deck_runner
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tsuru_tap.toml"
DECK = ROOT / "benches" / "blocks" / "tap.sp"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
HEADER_LINE = ".include build/dev/header_tt.spice"
PARAM_LINE = re.compile(r"^\.param\s+zq=\d+\s+lq=\d+\s+lqf=\d+\s+lqr=\d+\s*$")
GROUPS = ("zq", "lq", "lqf", "lqr")
TAPS = 8
RUN_LIMIT_S = 30 * 60

# floor of each figure, in its own unit; the DAC's base device is judged as a
# DAC unit
SPAN_DB = 3.0
STEP_DB = 0.4
MARGINS_MV = {"dac": 50.0, "tail": 50.0, "pair": 100.0, "cascode_on": 100.0, "cascode_off": 100.0}
MARGIN_NAMES = {"dac": "DAC units", "tail": "DAC base", "pair": "pair",
                "cascode_on": "on cascodes", "cascode_off": "dump cascodes"}


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def parse_figures(text):
    """{name: value} from the "name = number" lines of a log; a name may appear once."""
    try:
        lists = crossed_corners.parse_figures(text)
    except crossed_corners.RunError as error:
        raise RunError(str(error)) from None
    twice = sorted(name for name, values in lists.items() if len(values) > 1)
    if twice:
        raise RunError(f"{twice[0]} appears {len(lists[twice[0]])} times")
    return {name: values[0] for name, values in lists.items()}


def calibration_codes(text):
    """zq, lq, lqf and lqr from a chain bench log, each a whole code of 0 to 31."""
    codes = {}
    for group in GROUPS:
        found = re.findall(rf"^cal_{group} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise RunError(f"the chain log holds {len(found)} cal_{group} lines, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise RunError(f"cal_{group} {found[0]!r} is not a number") from None
        code = round(value)
        if abs(value - code) > 0.01 or not 0 <= code <= 31:
            raise RunError(f"cal_{group} {found[0]!r} is not a code of 0 to 31")
        codes[group] = code
    return codes


def corner_deck(text, header, codes):
    """The tap deck pointed at a corner's header and codes."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.strip() == HEADER_LINE]
    params = [index for index, line in enumerate(lines) if PARAM_LINE.match(line.strip())]
    if len(headers) != 1:
        raise RunError(f"{len(headers)} lines read {HEADER_LINE!r}, expected one")
    if len(params) != 1:
        raise RunError(f"{len(params)} lines set the calibration codes, expected one")
    lines[headers[0]] = f".include {header}"
    lines[params[0]] = ".param " + " ".join(f"{group}={codes[group]}" for group in GROUPS)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures per tap
# ------------------------------------------------------------------------------

def tap_table(figures, codes):
    """Per tap: span, largest step and margins; the bench must have run at the codes given."""
    for group in GROUPS:
        read = figures.get(f"cal_{group}")
        if read is None or abs(read - codes[group]) > 0.01:
            raise RunError(f"the bench ran at {group} {read}, expected {codes[group]}")
    table = []
    for tap in range(TAPS):
        names = {"span": f"tap{tap}_span_db", "step": f"tap{tap}_step_db",
                 **{kind: f"tap{tap}_{kind}_margin_mv" for kind in MARGINS_MV}}
        missing = [name for name in names.values() if name not in figures]
        gains = [figures.get(f"tap{tap}_code{code}_db") for code in range(16)]
        if None in gains:
            missing.append(f"tap{tap}_code{gains.index(None)}_db")
        if missing:
            raise RunError(f"the bench printed no {', '.join(missing)}")
        row = {key: figures[name] for key, name in names.items()}
        row["gains"] = gains
        table.append(row)
    return table


def misses(table):
    """Lines naming each figure of a tap that misses its floor or ceiling, and by how much."""
    found = []
    for tap, row in enumerate(table):
        if row["span"] < SPAN_DB:
            found.append(f"tap {tap} span {row['span']:.2f} dB, {SPAN_DB - row['span']:.2f} dB short of {SPAN_DB:g}")
        if row["step"] > STEP_DB:
            found.append(f"tap {tap} step {row['step']:.3f} dB, {row['step'] - STEP_DB:.3f} dB over {STEP_DB:g}")
        for kind, floor in MARGINS_MV.items():
            if row[kind] < floor:
                found.append(f"tap {tap} {MARGIN_NAMES[kind]} {row[kind]:.1f} mV, "
                             f"{floor - row[kind]:.1f} mV short of {floor:g}")
    return found


def worst(table, key, lowest=True):
    """(tap, value) of the tap with the lowest (or highest) figure."""
    pick = min if lowest else max
    tap = pick(range(len(table)), key=lambda index: table[index][key])
    return tap, table[tap][key]


def summary(results):
    """Markdown tables of spans, steps and margins over the corners run."""
    corners = list(results)
    head = "| Tap | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)
    lines = ["Span from code 1 to 14 and largest step between them, dB.", "", head, rule]
    for tap in range(TAPS):
        cells = [f"{results[c]['table'][tap]['span']:.2f} / {results[c]['table'][tap]['step']:.2f}" for c in corners]
        lines.append(f"| {tap} | " + " | ".join(cells) + " |")
    lines += ["", "Smallest Vds - Vdsat of the DAC units and of the DAC base device, mV.", "", head, rule]
    for tap in range(TAPS):
        cells = [f"{results[c]['table'][tap]['dac']:.1f} / {results[c]['table'][tap]['tail']:.1f}" for c in corners]
        lines.append(f"| {tap} | " + " | ".join(cells) + " |")
    lines += ["", "Smallest Vds - Vdsat over the eight taps, mV, with the tap that sets it.", "",
              "| Devices | Floor | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for kind, floor in MARGINS_MV.items():
        cells = []
        for corner in corners:
            tap, value = worst(results[corner]["table"], kind)
            cells.append(f"{value:.1f} (tap {tap})")
        lines.append(f"| {MARGIN_NAMES[kind]} | {floor:g} | " + " | ".join(cells) + " |")
    lines += ["", "Calibration codes from the chain bench at each corner.", "",
              "| Corner | zq | lq | lqf | lqr |", "|---|---|---|---|---|"]
    for corner in corners:
        codes = results[corner]["codes"]
        lines.append(f"| {corner} | " + " | ".join(str(codes[group]) for group in GROUPS) + " |")
    lines += ["", "Misses:", ""]
    found = [f"- {corner}: {line}" for corner in corners for line in misses(results[corner]["table"])]
    lines += found or ["- none"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_chain(corner, folder):
    """The chain bench at the corner through signoff sim; its codes."""
    out = folder / f"chain_{corner}"
    if out.exists():
        shutil.rmtree(out)
    log = folder / f"chain_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["signoff", "sim", CONFIG, "chain", "--corner", corner, "--out", str(out)],
                                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
    # a missed row exits with 1 and still leaves the codes in the log
    if result.returncode not in (0, 1):
        raise RunError(f"signoff sim chain at {corner} exited with {result.returncode}, see {log}")
    command_log = out / "spec" / "chain" / corner / "command.log"
    if not command_log.is_file():
        raise RunError(f"{command_log} is missing")
    return calibration_codes(command_log.read_text(errors="replace"))


def run_tap(corner, codes, folder):
    header = ROOT / "build" / "dev" / f"header_{corner}.spice"
    if not header.is_file():
        raise RunError(f"{header} is missing; make headers writes it")
    deck = folder / f"tap_{corner}.sp"
    deck.write_text(corner_deck(DECK.read_text(), header, codes))
    log = folder / f"tap_{corner}.log"
    notes = folder / f"tap_{corner}.err"

    # ngspice writes its notes to stderr unbuffered, so one file would split
    # printed lines
    with log.open("w") as stream, notes.open("w") as note_stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=stream,
                                stderr=note_stream, timeout=RUN_LIMIT_S)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} at {corner}, see {log}")
    try:
        deck_runner.check_log(text, notes.read_text(errors="replace"), "tap")
    except MeasureError as error:
        raise RunError(f"at {corner}, see {log}: {error}") from None
    return parse_figures(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        for corner in arguments.corner or CORNERS:
            codes = run_chain(corner, folder)
            figures = run_tap(corner, codes, folder)
            results[corner] = {"codes": codes, "table": tap_table(figures, codes)}
            print(f"---- {corner}: zq {codes['zq']}, lq {codes['lq']}, lqf {codes['lqf']}, lqr {codes['lqr']}")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
    except (RunError, subprocess.TimeoutExpired) as error:
        print(f"tap_margins: {error}", file=sys.stderr)
        return 1
    text = summary(results)
    (folder / "summary.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
