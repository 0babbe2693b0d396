#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain_bench.py    chain bench at the codes found at its corner
# ------------------------------------------------------------------------------
"""Run the calibration path at the corner, then the chain at the codes it found."""
import re
import sys
from pathlib import Path

import chain_post
import deck_runner
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TAPS = 8
FAILED_STEP_PS = 99.0
CAL_GROUPS = ("zq", "lq", "lqf", "lqr")
ZQ_CODES = 32
SETTLED_SLACK = 1

CAL_LINE = re.compile(r"^cal_codes\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
CODE_LINE = re.compile(r"^trimmed_code\s+(\d)\s+(\S+)\s*$", re.MULTILINE)
UNIT_LINE = re.compile(r"^dac_unit\s+(\d)\s+(\S+)\s*$", re.MULTILINE)
BASE_LINE = re.compile(r"^xdac(\d)\s.*\btap_dac\s+base=(\d+)\s*$", re.MULTILINE)
TARGET_LINE = re.compile(r"^tap7_code8_db = (\S+)\s*$", re.MULTILINE)
DIVIDER_LINE = re.compile(r"^zq_divider\b(.*)$", re.MULTILINE)
SOURCE_LINE = re.compile(r"^(v(zq|lq|lqf|lqr)([0-4]))\s+(\S+)\s+(hi|0)\s+0\s*$")


def note(message):
    print(f"chain_bench: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def _code(field, what, high):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{what} {field!r} is not a number") from None
    code = round(value)
    if abs(value - code) > 0.1 or not 0 <= code <= high:
        raise MeasureError(f"{what} {field!r} is not a code of 0 to {high}")
    return code


def parse_cal(text):
    """zq, lq, lqf, lqr and fault from the calibration run's one cal_codes line."""
    found = CAL_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"calibration log holds {len(found)} cal_codes lines, expected one")
    zq, lq, lqf, lqr, fault = found[0]
    codes = {"zq": _code(zq, "zq", 31), "lq": _code(lq, "lq", 31),
             "lqf": _code(lqf, "lqf", 31), "lqr": _code(lqr, "lqr", 31)}
    return codes, _code(fault, "fault", 1)


def parse_settled(text):
    """calp - caln at each zq code, in volts, from the settled deck's zq_divider lines."""
    differences = {}
    for fields in DIVIDER_LINE.findall(text):
        parts = fields.split()
        if len(parts) != 3:
            raise MeasureError(f"zq_divider line {fields!r} does not hold a code, its read-back and a difference")
        code = _code(parts[0], "zq divider code", ZQ_CODES - 1)
        if _code(parts[1], f"read-back of zq code {code}", ZQ_CODES - 1) != code:
            raise MeasureError(f"zq code {code} reads back as {parts[1]}, so its operating point is stale")
        if code in differences:
            raise MeasureError(f"settled log gives zq code {code} twice")
        try:
            difference = float(parts[2])
        except ValueError:
            raise MeasureError(f"difference {parts[2]!r} at zq code {code} is not a number") from None
        if not abs(difference) < 1.0:
            raise MeasureError(f"difference {parts[2]} V at zq code {code} is not physical")
        differences[code] = difference
    if sorted(differences) != list(range(ZQ_CODES)):
        missing = sorted(set(range(ZQ_CODES)) - set(differences))
        raise MeasureError(f"settled log has no difference at zq codes {missing}")
    return [differences[code] for code in range(ZQ_CODES)]


def settled_code(differences):
    """Code of a search that reads the settled divider, keeping each bit while calp is above caln.

    While the divider falls monotonically this is the last code at which the
    difference is positive.
    """
    if len(differences) != ZQ_CODES:
        raise MeasureError(f"{len(differences)} settled differences, expected {ZQ_CODES}")
    code = 0
    weight = ZQ_CODES // 2
    while weight:
        if differences[code + weight] > 0:
            code += weight
        weight //= 2
    return code


def dac_bases(text):
    """Base units of each tap's DAC, from the array's netlist."""
    bases = {}
    for tap, base in BASE_LINE.findall(text):
        if int(tap) in bases:
            raise MeasureError(f"the array gives tap {tap}'s DAC twice")
        bases[int(tap)] = int(base)
    if sorted(bases) != list(range(TAPS)):
        raise MeasureError(f"the array gives DAC bases for taps {sorted(bases)}, expected 0 to {TAPS - 1}")
    return [bases[k] for k in range(TAPS)]


def parse_chain(text, bases):
    """Tap 7's code-8 gain, and each tap's trimmed code and tail current.

    The tail current is the DAC's base plus its code, in units of the current
    that one code adds at that tap.
    """
    target = TARGET_LINE.findall(text)
    if len(target) != 1:
        raise MeasureError(f"chain log holds {len(target)} tap7_code8_db lines, expected one")
    try:
        target_db = float(target[0])
    except ValueError:
        raise MeasureError(f"tap7_code8_db {target[0]!r} is not a number") from None
    codes = {}
    for tap, value in CODE_LINE.findall(text):
        if int(tap) in codes:
            raise MeasureError(f"chain log gives tap {tap}'s code twice")
        codes[int(tap)] = _code(value, f"tap {tap} code", 15)
    units = {}
    for tap, value in UNIT_LINE.findall(text):
        if int(tap) in units:
            raise MeasureError(f"chain log gives tap {tap}'s DAC unit twice")
        try:
            units[int(tap)] = float(value)
        except ValueError:
            raise MeasureError(f"tap {tap} DAC unit {value!r} is not a number") from None
    for name, table in (("trimmed code", codes), ("DAC unit", units)):
        if sorted(table) != list(range(TAPS)):
            raise MeasureError(f"chain log gives a {name} for taps {sorted(table)}, expected 0 to {TAPS - 1}")
    if not all(5e-6 < units[k] < 5e-4 for k in range(TAPS)):
        raise MeasureError(f"DAC units {[units[k] for k in range(TAPS)]} A are not physical")
    tails = [(bases[k] + codes[k]) * units[k] for k in range(TAPS)]
    return target_db, [codes[k] for k in range(TAPS)], tails


def controls_at(text, codes, groups=CAL_GROUPS):
    """The static controls with every calibration source of the groups given moved to the found codes."""
    lines = []
    moved = set()
    for line in text.splitlines():
        match = SOURCE_LINE.match(line)
        if match and match.group(2) in groups:
            name, group, bit = match.group(1), match.group(2), int(match.group(3))
            level = "hi" if (codes[group] >> bit) & 1 else "0"
            line = f"{name:<7}{match.group(4):<7}{level:<3}0"
            moved.add(name)
        lines.append(line)
    expected = {f"v{group}{bit}" for group in groups for bit in range(5)}
    if moved != expected:
        raise MeasureError(f"controls hold calibration sources {sorted(moved)}, expected {sorted(expected)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def calibrate(env):
    """zq, lq, lqf and lqr of the transistor calibration path at the corner, and its fault bit."""
    return parse_cal(deck_runner.run_deck(env, "chain_cal", {}, BENCHES))


def settle_zq(env):
    """zq code of a search on the settled divider at the corner."""
    return settled_code(parse_settled(deck_runner.run_deck(env, "zq_settled", {}, BENCHES)))


def main():
    try:
        env = deck_runner.environment()
        folder = env["SIGNOFF_DIR"]

        cal, fault = calibrate(env)
        settled = settle_zq(env)
        for name, code in cal.items():
            print(f"cal_{name} = {code}")
            if name == "zq":
                print(f"cal_zq_settled = {settled}")
        failed = []
        if fault:
            failed.append(f"the controller raised fault after the calibration searches "
                          f"(zq {cal['zq']}, lq {cal['lq']})")
        if abs(cal["zq"] - settled) > SETTLED_SLACK:
            failed.append(f"the zq search ended at code {cal['zq']}, "
                          f"{abs(cal['zq'] - settled)} codes from its settled divider at {settled}")

        controls = folder / "chain_controls.spice"
        controls.write_text(controls_at((BENCHES / "controls.spice").read_text(), cal))
        bases = dac_bases((ROOT / "cells" / "tap_array.spice").read_text())
        text = deck_runner.run_deck(env, "chain", {"CONTROLS": controls, "DIR": folder}, BENCHES)
        target_db, codes, tails = parse_chain(text, bases)
        print(f"tap7_code8_db = {target_db:.6g}")
        for tap in range(TAPS):
            print(f"code_tap{tap} = {codes[tap]}")
            print(f"tail_ma_tap{tap} = {tails[tap] * 1e3:.6g}")
        ends = [tap for tap in range(TAPS) if codes[tap] in (0, 15)]
        if ends:
            failed.append(f"the search of tap {ends[0]} ended at code {codes[ends[0]]}")

        # A calibration fault, a zq search that missed its settled divider or a
        # search at an end code describes a part that the controller would flag
        # or mistrim, so its steps read 99. Ripple and isolation stay as
        # measured.
        for name, value in chain_post.compute(folder):
            if failed and name == "step_ps":
                value = FAILED_STEP_PS
            print(f"{name} = {value:.6g}")
        for reason in failed:
            note(reason)
    except MeasureError as error:
        note(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
