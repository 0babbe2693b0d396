#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# node_cap.py    line node capacitance of the extracted tap array
# ------------------------------------------------------------------------------
"""Measure every line node of the extracted array against its section value.

    python3 tools/node_cap.py --out build/node_cap [--corner tt]
        [--netlist build/extracted/tap_array.spice] [--cells cells/tap_array.spice]

Magic adds metal4-to-metal3 overlap under each MIM's top plate, which the
kit's MIM model already holds, so the node capacitance is taken on a copy of
the netlist with that overlap taken out again. The run on Magic's netlist as
it stands is printed beside it.
"""
import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

from measure import MeasureError  # noqa: E402
from model_measure import check_log, render  # noqa: E402

TAPS = 8
SECTION_FF = 85.0
ENDS = (0, TAPS - 1)
ON = (True,)
OFF = (False,)
NGSPICE_TIMEOUT_S = 900

# Magic's overlap between a MIM's top-plate metal4 and its metal3 bottom plate,
# fitted to single plates of 2 to 15.6 um drawn by the kit's generator and
# extracted alone (within 5 aF for square plates)
PLATE_AREA_FF = 0.08403
PLATE_EDGE_FF = 0.05708
PLATE_OFFSET_FF = -0.0573

# kit's MIM: 2 fF/um2 over a plate 0.15 um wider each way than drawn
MIM_AREA_FF = 2.0
MIM_GROWTH_UM = 0.15
GRID_UM = 0.005

# the kit's MIM moves by +-15%; the share is the secant over that range
MIM_SCALES = (0.85, 1.15)

MIM_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.MULTILINE)
NODE_LINE = re.compile(r"^node\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
TAP_LINE = re.compile(r"^xtap(\d+)\s.*\btap\b(.*)$", re.MULTILINE)


def target(tap):
    return SECTION_FF / 2 if tap in ENDS else SECTION_FF


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def plate_overlap_ff(w, l):
    return PLATE_AREA_FF * w * l + PLATE_EDGE_FF * (w + l) + PLATE_OFFSET_FF


def _size(fields, key, what):
    match = re.search(rf"\b{key}=(\S+)", fields)
    if not match:
        raise MeasureError(f"{what} has no {key}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{what}: {key}={match.group(1)!r} is not a number") from None
    if not value > 0:
        raise MeasureError(f"{what}: {key}={value} is not a size")
    return value


def mim_plates(text):
    """Each MIM of the netlist as (name, top net, bottom net, w, l)."""
    plates = []
    for name, top, bottom, fields in MIM_LINE.findall(text):
        plates.append((name, top, bottom, _size(fields, "w", name), _size(fields, "l", name)))
    if not plates:
        raise MeasureError("the netlist holds no MIM")
    return plates


def deembedded(text, scale=1.0):
    """The netlist with each MIM's plate overlap cancelled, and its MIMs scaled.

    A negative capacitor across each MIM takes out the overlap that Magic adds,
    and scale multiplies every MIM's own capacitance.
    """
    if text.count(".ends") != 1:
        raise MeasureError("the netlist must hold exactly one subcircuit")
    lines = []
    for index, (name, top, bottom, w, l) in enumerate(mim_plates(text)):
        lines.append(f"cplate{index} {top} {bottom} {-plate_overlap_ff(w, l):.5f}f")
    if scale != 1.0:
        def grown(match):
            fields = match.group(4)
            for key in ("w", "l"):
                value = _size(fields, key, match.group(1))
                side = math.sqrt(scale) * (value + MIM_GROWTH_UM) - MIM_GROWTH_UM
                fields = re.sub(rf"\b{key}=\S+", f"{key}={side:.5f}", fields)
            return f"{match.group(1)} {match.group(2)} {match.group(3)} sky130_fd_pr__cap_mim_m3_1{fields}"
        text = MIM_LINE.sub(grown, text)
    return text.replace(".ends", "\n".join(lines) + "\n.ends")


def mim_ff(value):
    """The kit's capacitance of the square MIM that the layout draws for value fF."""
    # rounded half up, as the layout script snaps
    side = math.floor((math.sqrt(value / 2) - MIM_GROWTH_UM) / GRID_UM + 0.5) * GRID_UM
    return MIM_AREA_FF * (side + MIM_GROWTH_UM) ** 2


def node_mims(text):
    """cf and cr in fF of every tap instance of the tap_array netlist."""
    values = {}
    for tap, fields in TAP_LINE.findall(text):
        tap = int(tap)
        if tap in values:
            raise MeasureError(f"tap {tap} is given twice")
        pair = {}
        for key in ("cf", "cr"):
            match = re.search(rf"\b{key}=(\S+)", fields)
            if not match:
                raise MeasureError(f"tap {tap} has no {key}")
            try:
                pair[key] = float(match.group(1))
            except ValueError:
                raise MeasureError(f"tap {tap}: {key}={match.group(1)!r} is not a number") from None
            if not pair[key] > 0:
                raise MeasureError(f"tap {tap}: {key}={pair[key]} is not a capacitance")
        values[tap] = (pair["cf"], pair["cr"])
    if sorted(values) != list(range(TAPS)):
        raise MeasureError(f"taps {sorted(values)} found, expected 0 to {TAPS - 1}")
    return values


# ------------------------------------------------------------------------------
# Log and figures
# ------------------------------------------------------------------------------

def parse_log(text):
    """{(tap, line, on): (p side, n side)} in fF from the deck's node lines."""
    if not re.search(r"^node_cap finished\s*$", text, re.MULTILINE):
        raise MeasureError("the node_cap run did not finish")
    table = {}
    for tap, line, state, p_side, n_side in NODE_LINE.findall(text):
        try:
            key = (int(tap), line, bool(int(state)))
            values = (float(p_side), float(n_side))
        except ValueError:
            raise MeasureError(f"node line '{tap} {line} {state} {p_side} {n_side}' is garbled") from None
        if line not in ("f", "r") or int(state) not in (0, 1) or not 0 <= key[0] < TAPS:
            raise MeasureError(f"node line names tap {tap}, line {line}, state {state}")
        if not all(math.isfinite(value) and 0 < value < 1000 for value in values):
            raise MeasureError(f"node {tap} {line}: {values} fF is not physical")
        if key in table:
            raise MeasureError(f"node {tap} {line} state {state} is given twice")
        table[key] = values
    missing = [key for key in ((tap, line, on) for tap in range(TAPS) for line in "fr" for on in (True, False))
               if key not in table]
    if missing:
        raise MeasureError(f"no result for node {missing[0][0]} {missing[0][1]} state {int(missing[0][2])}")
    return table


def node_values(table, tap, line, states=(True, False)):
    """The values of one node: both sides, in the given tap states."""
    return [value for on in states for value in table[(tap, line, on)]]


def worst_deviation(values, goal):
    """The value furthest from goal, as its signed deviation."""
    return max((value - goal for value in values), key=abs)


def mean(values):
    return sum(values) / len(values)


def share(table, mims, line):
    """Node MIM over node capacitance with the tap off, over the interior slices."""
    index = 0 if line == "f" else 1
    return mean([mim_ff(mims[tap][index]) / mean(node_values(table, tap, line, OFF))
                 for tap in range(TAPS) if tap not in ENDS])


def sensitivity(low, high, scales, line):
    """d ln C / d ln C_MIM of the interior nodes with the tap off, from two
    runs at MIM scales."""
    values = []
    for tap in range(TAPS):
        if tap in ENDS:
            continue
        c_low = mean(node_values(low, tap, line, OFF))
        c_high = mean(node_values(high, tap, line, OFF))
        values.append((c_high - c_low) / (scales[1] - scales[0]) / ((c_high + c_low) / 2))
    return mean(values)


def figures(table, magic, mims, low, high, scales=MIM_SCALES):
    rows = []
    for tap in range(TAPS):
        for line, name in (("f", "fwd"), ("r", "ret")):
            for states, state in ((OFF, "off"), (ON, "on")):
                values = node_values(table, tap, line, states)
                rows.append((f"{name}_{state}_ff_tap{tap}", mean(values)))
                rows.append((f"{name}_{state}_dev_ff_tap{tap}", worst_deviation(values, target(tap))))
    for source, suffix in ((table, ""), (magic, "_magic")):
        for states, state in ((OFF, "off"), (ON, "on")):
            deviations = [worst_deviation(node_values(source, tap, line, states), target(tap))
                          for tap in range(TAPS) for line in "fr"]
            rows.append((f"worst_{state}_dev_ff{suffix}", worst_deviation(deviations, 0.0)))
    rows.append(("share_fwd_permille", 1000 * share(table, mims, "f")))
    rows.append(("share_ret_permille", 1000 * share(table, mims, "r")))
    rows.append(("sensitivity_fwd_permille", 1000 * sensitivity(low, high, scales, "f")))
    rows.append(("sensitivity_ret_permille", 1000 * sensitivity(low, high, scales, "r")))
    return rows


def table_text(table, magic, mims):
    head = ("| Slice | cf | cr | Target | fp on | fp off | fn on | fn off | rp on | rp off | rn on | rn off "
            "| Magic fwd | Magic ret |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for tap in range(TAPS):
        cells = [str(tap), f"{mims[tap][0]:g}", f"{mims[tap][1]:g}", f"{target(tap):g}"]
        for line in "fr":
            for side in (0, 1):
                for on in (True, False):
                    cells.append(f"{table[(tap, line, on)][side]:.2f}")
        cells.append(f"{mean(node_values(magic, tap, 'f')):.2f}")
        cells.append(f"{mean(node_values(magic, tap, 'r')):.2f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(folder, name, header, netlist):
    deck = folder / f"{name}.sp"
    template = (ROOT / "benches" / "node_cap.sp").read_text()
    deck.write_text(render(template, {"HEADER": header, "NETLIST": netlist}))
    log = folder / f"{name}.log"
    start = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit status {result.returncode}, see {log}")
    try:
        check_log(result.stdout, result.stderr, "node_cap")
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    print(f"node_cap: {name} took {time.time() - start:.0f} s", file=sys.stderr, flush=True)
    return parse_log(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "tap_array.spice")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells" / "tap_array.spice")
    args = parser.parse_args(argv)
    try:
        header = ROOT / "build" / "dev" / f"header_{args.corner}.spice"
        for path in (header, args.netlist, args.cells):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        mims = node_mims(args.cells.read_text())
        args.out.mkdir(parents=True, exist_ok=True)
        text = args.netlist.read_text()
        netlists = {"magic": args.netlist.resolve()}
        for name, scale in (("plates", 1.0), ("plates_low", MIM_SCALES[0]), ("plates_high", MIM_SCALES[1])):
            netlists[name] = args.out.resolve() / f"tap_array_{name}.spice"
            netlists[name].write_text(deembedded(text, scale))
        results = {name: run_deck(args.out, f"node_cap_{name}", header.resolve(), path)
                   for name, path in netlists.items()}
    except MeasureError as error:
        print(f"node_cap: {error}", file=sys.stderr)
        return 1

    (args.out / "node_cap_table.md").write_text(table_text(results["plates"], results["magic"], mims))
    print(table_text(results["plates"], results["magic"], mims))
    for name, value in figures(results["plates"], results["magic"], mims,
                               results["plates_low"], results["plates_high"]):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
