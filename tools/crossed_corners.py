#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossed_corners.py    benches at the crossed corners, with a summary
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import kit_header

ROOT = Path(__file__).resolve().parent.parent
LOCKED_CONFIG = "signoff/tsuru_tap.toml"
LIMITS = ROOT / "signoff" / "tsuru_tap.limits.toml"
HEADER_LINE = ".include build/dev/header_tt.spice"
RUN_LIMIT_S = 90 * 60

# ------------------------------------------------------------------------------
# Corners and benches
# ------------------------------------------------------------------------------

CROSSINGS = [
    {"name": "slow_cold_fast_rc",      "process": "ss", "vdd": 1.7, "temp": -20, "res": "low",  "cap": "low"},
    {"name": "fast_hot_low_supply",    "process": "ff", "vdd": 1.7, "temp": 85,  "res": "low",  "cap": "low"},
    {"name": "res_high_cap_low",       "process": "tt", "vdd": 1.8, "temp": 27,  "res": "high", "cap": "low"},
    {"name": "res_low_cap_high",       "process": "tt", "vdd": 1.8, "temp": 27,  "res": "low",  "cap": "high"},
    {"name": "typical_hot_low_supply", "process": "tt", "vdd": 1.7, "temp": 85},
]

NEAREST = {"slow_cold_fast_rc":      "slow_cold",
           "fast_hot_low_supply":    "fast_hot",
           "res_high_cap_low":       "tt",
           "res_low_cap_high":       "tt",
           "typical_hot_low_supply": "tt"}

BLOCK_BENCHES = {"strongarm": "benches/blocks/strongarm.sp",
                 "detector":  "benches/blocks/detector.sp",
                 "cal_ref":   "benches/blocks/cal_ref.sp"}
CORE_BENCHES = ("chain", "loop", "startup", "power")
EXTRA_BENCHES = ("trim", "model")

EXPECTED = {
    "strongarm": {"decision_1": 1, "decision_2": 1, "decision_3": 1, "decision_4": 1, "decision_5": 1,
                  "delay_ps": 1, "noise_uv": 1},
    "detector":  {"offset_mv": 1, "det_mv": 1, "step_mv": 1, "settle_ns": 1, "ripple_mv": 1,
                  "current_ma": 1, "ref6_mv": 1, "ref0_mv": 1, "ref15_mv": 1, "off_current_ma": 1},
    "cal_ref":   {"zq_code": 1, "lq_code": 1},
    "chain":     {"cal_zq": 1, "cal_lq": 1, "cal_lqf": 1, "cal_lqr": 1, "tap7_code8_db": 1,
                  **{f"code_tap{tap}": 1 for tap in range(8)}, **{f"tail_ma_tap{tap}": 1 for tap in range(8)},
                  "step_ps": 7, "ripple_ps": 8, "isolation_db": 8, "gain_db": 8, "delay_ps": 8},
    "loop":      {"margin_db": 1},
    "startup":   {"time_us": 2, "bgood_us": 2},
    "power":     {"total_mw": 1},
    "trim":      {"scale_code": 1, "code_error": 1, "gain_db": 1, "det_minus_ref_mv": 1},
    "model":     {"spread_db": 1, "spread_untrimmed_db": 1, "scale": 1, "code": 8},
}

# cycles 1 to 5 of the comparator bench drive in-ref at +1, -1, +10, -1 and +1 mV
DECISIONS = {"decision_1": 1, "decision_2": 0, "decision_3": 1, "decision_4": 0, "decision_5": 1}
CODE_ENDS = (0, 31)

# ngspice messages after which a run has no trustworthy figure
FATAL = ("simulation interrupted due to error", "simulation(s) aborted", "no simulations run",
         "timestep too small", "fatal error", "cannot open", "could not find")

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")

# command benches write command.log, deck benches run.log and post.log
LOG_NAMES = ("run.log", "post.log", "command.log")
COMMAND_EXIT = re.compile(r"the command of bench (\S+) exited with (-?\d+)")
TOOL_PREFIX = re.compile(r"^[a-z_]+: ")

# A command bench that stops on one of its findings, after printing the codes
# it found, has run and missed. Any other non-zero exit is a crash.
CODES = {"chain": ("cal_zq", "cal_lq", "cal_lqf", "cal_lqr")}
FINDINGS = {"chain": (re.compile(r"\braised fault\b"),
                      re.compile(r"\bsearch of tap (\d) ended at code (0|15)$"))}


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures and tables
# ------------------------------------------------------------------------------

def parse_figures(text):
    """Return {name: [values]} from the "name = number" lines of a bench log."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise RunError(f"line {number}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"line {number}: {name} = {field} is not finite")
        figures.setdefault(name, []).append(value)
    return figures


def fatal_message(text):
    lowered = text.lower()
    for phrase in FATAL:
        if phrase in lowered:
            return phrase
    return None


def missing_figures(bench, figures):
    missing = []
    for name, count in EXPECTED[bench].items():
        got = len(figures.get(name, []))
        if got != count:
            missing.append(f"{name} printed {got} times, expected {count}")
    return missing


def command_exit(text, bench):
    """Exit status of a command bench from the signoff sim log, 0 when it names none."""
    found = {int(status) for name, status in COMMAND_EXIT.findall(text) if name == bench}
    if len(found) > 1:
        raise RunError(f"the signoff log gives bench {bench} the exit statuses {sorted(found)}")
    return found.pop() if found else 0


def command_miss(bench, text, status):
    """Reason why a command bench stopped, or "" when its command exited with 0.

    Raises RunError when the exit is a crash rather than one of the bench's
    findings.
    """
    if status == 0:
        return ""
    messages = [line.strip() for line in text.splitlines() if line.strip() and not FIGURE.match(line)]
    reason = TOOL_PREFIX.sub("", messages[-1]) if messages else "no message"
    figures = parse_figures(text)
    missing = [name for name in CODES.get(bench, ()) if len(figures.get(name, [])) != 1]
    if bench not in CODES or missing:
        raise RunError(f"the command of bench {bench} exited with {status} before printing "
                       f"{', '.join(missing) or 'its codes'}: {reason}")
    finding = next((match for match in (pattern.search(reason) for pattern in FINDINGS[bench]) if match), None)
    if not finding:
        raise RunError(f"the command of bench {bench} exited with {status}: {reason}")
    if finding.lastindex == 2:
        tap, code = finding.groups()
        if figures.get(f"code_tap{tap}") != [float(code)]:
            raise RunError(f"{reason}, but the log gives code_tap{tap} = {figures.get(f'code_tap{tap}')}")
    return reason


def missed_rows(statuses, reason):
    """Rows left unmeasured by a command bench's finding, marked missed for it."""
    if not reason:
        return statuses
    return {name: f"missed: {reason}" if status == "not measured" else status
            for name, status in statuses.items()}


def read_status_table(path, names):
    """Return {row name: status} from a spec/table.md of signoff sim.

    names maps the Row column (the row's about text, or its name when it has
    none) to the row name.
    """
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise RunError(f"{path.name} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise RunError(f"{path.name}: no Row and Status columns")
    row_column = header.index("Row")
    status_column = header.index("Status")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RunError(f"{path.name}: {len(cells)} cells in {line!r}, expected {len(header)}")
        row = cells[row_column]
        if row not in names:
            raise RunError(f"{path.name}: unknown row {row!r}")
        statuses[names[row]] = cells[status_column]
    return statuses


def verdict(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    return "failed"


# ------------------------------------------------------------------------------
# Working conditions of the block benches
# ------------------------------------------------------------------------------

def single(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise RunError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def judge_block(bench, figures):
    """Return (condition, verdict, note) for a block bench's working condition."""
    if bench == "strongarm":
        condition = "decides cases 1 to 5 as 1 0 1 0 1"
        wrong = [name for name, want in DECISIONS.items() if single(figures, name) != want]
        if wrong:
            return condition, "missed", "wrong decision in " + ", ".join(wrong)
        return condition, "met", ""

    if bench == "detector":
        condition = "0 < ref0_mv < ref6_mv < ref15_mv"
        low, middle, high = (single(figures, name) for name in ("ref0_mv", "ref6_mv", "ref15_mv"))
        if low <= 0:
            return condition, "missed", f"reference shift at code 0 is {low:g} mV, not positive"
        if not low < middle < high:
            return condition, "missed", f"shifts {low:g}, {middle:g}, {high:g} mV out of order"
        return condition, "met", ""

    if bench == "cal_ref":
        condition = "zq_code and lq_code inside 1 to 30"
        ends = []
        for name in ("zq_code", "lq_code"):
            value = single(figures, name)
            if value != round(value) or not 0 <= value <= 31:
                raise RunError(f"{name} = {value:g} is not a 5-bit code")
            if value in CODE_ENDS:
                ends.append(f"{name} at end code {value:g}")
        if ends:
            return condition, "missed", ", ".join(ends)
        return condition, "met", ""

    raise RunError(f"no working condition for {bench}")


# ------------------------------------------------------------------------------
# Scratch configuration
# ------------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise RunError(f"cannot write {value!r} to TOML")


def toml_table(title, entries):
    width = max(len(key) for key in entries)
    lines = [title] + [f"{key:<{width}} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def crossed_rows(limits, benches):
    """Specification rows of the given benches, carried to the crossings.

    A row limited to some locked corners applies at the crossings that share
    their supply and temperature, because such rows are stated at a supply and
    temperature (power at 1.8 V and 27 C).
    """
    locked = {corner["name"]: corner for corner in limits["corner"]}
    rows = []
    for spec in limits["spec"]:
        if spec["figure"].split(".")[0] not in benches:
            continue
        row = {key: value for key, value in spec.items() if key not in ("about", "corners", "reason")}
        if "corners" in spec:
            conditions = {(locked[name]["vdd"], locked[name]["temp"]) for name in spec["corners"]}
            names = [crossing["name"] for crossing in CROSSINGS
                     if (crossing["vdd"], crossing["temp"]) in conditions]
            if not names:
                continue
            row["corners"] = names
            row["reason"] = spec["reason"]
        rows.append(row)
    return rows


def scratch_config(benches):
    """TOML text of the configuration that runs the core benches at the crossings."""
    locked = tomllib.loads((ROOT / LOCKED_CONFIG).read_text())
    limits = tomllib.loads(LIMITS.read_text())
    if limits.get("kind") != "models" or limits.get("kit") != "sky130":
        raise RunError(f"{LIMITS.name} is not of kind models on sky130")

    rule = "# " + "-" * 78
    parts = [f"{rule}\n# crossed.toml    written by tools/crossed_corners.py\n{rule}\n",
             'kind = "models"\nkit  = "sky130"\n', toml_table("[models]", locked["models"])]
    for crossing in CROSSINGS:
        parts.append(toml_table("[[corner]]", crossing))
    parts.append(toml_table("[library]", locked["library"]))
    for cell in locked.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    found = set()
    for bench in locked["bench"]:
        if bench["name"] in benches:
            parts.append(toml_table("[[bench]]", bench))
            found.add(bench["name"])
    if found != set(benches):
        raise RunError(f"{LOCKED_CONFIG} has no bench {', '.join(sorted(set(benches) - found))}")
    for row in crossed_rows(limits, benches):
        parts.append(toml_table("[[spec]]", row))
    return "\n".join(parts)


def row_names(specs):
    """Map each row's table label (about, else name) to its name."""
    return {spec.get("about", spec["name"]): spec["name"] for spec in specs}


def applicable_rows(specs, bench, corner):
    return [spec for spec in specs
            if spec["figure"].split(".")[0] == bench and corner in spec.get("corners", [corner])]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def block_deck(text, header):
    """Point a block deck at another header and at the project's cells."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.strip() == HEADER_LINE]
    if len(hits) != 1:
        raise RunError(f"{len(hits)} lines read {HEADER_LINE!r}, expected one")
    lines[hits[0]] = f".include {header}"
    for index, line in enumerate(lines):
        fields = line.split()
        if index != hits[0] and len(fields) == 2 and fields[0].lower() == ".include":
            if not Path(fields[1]).is_absolute():
                lines[index] = f".include {ROOT / fields[1]}"
    return "\n".join(lines) + "\n"


def write_header(folder, name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    corner = next((crossing for crossing in CROSSINGS if crossing["name"] == name), None)
    try:
        if corner:
            text = kit_header.build(kit_header.explicit(name, corner["process"], str(corner["vdd"]),
                                                        str(corner["temp"]), corner.get("res", "nom"),
                                                        corner.get("cap", "nom")), root)
        else:
            text = kit_header.header(name, root)
    except SystemExit as error:
        raise RunError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def run_block(bench, header, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(block_deck((ROOT / BLOCK_BENCHES[bench]).read_text(), header))
    shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
    log = folder / "run.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}")
    message = fatal_message(text)
    if message:
        raise RunError(f"ngspice: {message}")
    return parse_figures(text), {}, ""


def run_core(bench, corner, config, specs, folder):
    # signoff refuses an out folder that holds files of its own, so its log sits beside it
    if folder.exists():
        shutil.rmtree(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{bench}.signoff.log"
    with log.open("w") as stream:
        result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out",
                                 str(folder.relative_to(ROOT))],
                                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
    if result.returncode not in (0, 1):
        raise RunError(f"signoff sim exited with {result.returncode}")
    runs = folder / "spec" / bench / corner
    text = ""
    for name in LOG_NAMES:
        if (runs / name).is_file():
            text += (runs / name).read_text(errors="replace")
    if not text:
        raise RunError(f"{runs} holds no {', '.join(LOG_NAMES)}")
    figures = parse_figures(text)
    reason = command_miss(bench, text, command_exit(log.read_text(errors="replace"), bench))
    # signoff sim judges every row of the bench at the corner asked for, also rows
    # that the configuration limits to other corners
    statuses = read_status_table(folder / "spec" / "table.md", row_names(specs))
    statuses = missed_rows(statuses, reason)
    for name, status in statuses.items():
        if verdict(status) == "failed":
            raise RunError(f"row {name}: {status}")
    for row in applicable_rows(specs, bench, corner):
        if row["name"] not in statuses:
            raise RunError(f"row {row['name']} has no status in table.md")
    if result.returncode == 1 and not any(verdict(status) == "missed" for status in statuses.values()):
        raise RunError(f"signoff sim failed with no missed row; see {log.name}")
    return figures, statuses, reason


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def spread(values):
    if not values:
        return ""
    least, greatest = min(values), max(values)
    return f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def summarise(job, figures, statuses, specs):
    """Records of one run: one per judged figure or condition, then the printed ones."""
    bench, corner = job["bench"], job["corner"]
    records = []
    if bench in BLOCK_BENCHES:
        condition, result, note = judge_block(bench, figures)
        records.append({"figure": "condition", "values": "", "limit": condition, "status": result,
                        "note": note})
    judged = set()
    for row in applicable_rows(specs, bench, corner) if bench not in BLOCK_BENCHES else []:
        name = row["figure"].split(".", 1)[1]
        judged.add(name)
        records.append({"figure": name, "values": spread(figures.get(name, [])), "limit": limit_text(row),
                        "status": verdict(statuses[row["name"]]), "note": statuses[row["name"]]})
    limited = {spec["figure"].split(".", 1)[1]: spec for spec in specs
               if spec["figure"].split(".")[0] == bench and "corners" in spec}
    for name, values in figures.items():
        if name in judged:
            continue
        note = ""
        if name in limited:
            note = f"{limit_text(limited[name])} holds at {', '.join(limited[name]['corners'])} only"
        records.append({"figure": name, "values": spread(values), "limit": "", "status": "printed",
                        "note": note})
    return records


SUMMARY_FIELDS = ("bench", "corner", "kind", "figure", "values", "limit", "status", "seconds", "note")


def run_key(row):
    return row["bench"], row["corner"], row["kind"]


def read_summary(path):
    """Rows of an earlier summary.csv, none when there is no such file."""
    if not path.is_file():
        return []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != SUMMARY_FIELDS:
            raise RunError(f"{path.name} has the columns {reader.fieldnames}, expected {list(SUMMARY_FIELDS)}")
        return list(reader)


def merge_rows(earlier, fresh):
    """Earlier rows with those of every rerun replaced in place, new runs last."""
    replaced = {}
    for row in fresh:
        replaced.setdefault(run_key(row), []).append(row)
    rows = []
    for row in earlier:
        key = run_key(row)
        if key not in replaced:
            rows.append(row)
        elif replaced[key]:
            rows.extend(replaced[key])
            replaced[key] = []
    for group in replaced.values():
        rows.extend(group)
    return rows


def write_summary(out, results):
    """Write summary.csv and summary.md, keeping the rows of earlier runs that were not redone."""
    fields = SUMMARY_FIELDS
    fresh = []
    for result in results:
        base = {"bench": result["bench"], "corner": result["corner"], "kind": result["kind"],
                "seconds": f"{result['seconds']:.0f}"}
        if result["error"]:
            fresh.append(dict(base, figure="run", values="", limit="", status="failed", note=result["error"]))
            continue
        for record in result["records"]:
            fresh.append(dict(base, **record))
    rows = merge_rows(read_summary(out / "summary.csv"), fresh)
    with (out / "summary.csv").open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)

    lines = ["| Bench | Corner | Figure | Values | Limit or condition | Status | Run (s) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["status"] == "printed" and row["kind"] == "locked":
            continue
        text = row["values"] if row["status"] != "failed" else row["note"]
        if row["status"] == "missed" and row["note"] and (row["bench"] in BLOCK_BENCHES or not row["values"]):
            text = row["note"]
        lines.append(f"| {row['bench']} | {row['corner']} | {row['figure']} | {text} | {row['limit']} "
                     f"| {row['status']} | {row['seconds']} |")
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def plan(benches, corners, locked):
    jobs = []
    crossing_names = [crossing["name"] for crossing in CROSSINGS]
    for corner in corners:
        for bench in benches:
            jobs.append({"bench": bench, "corner": corner, "kind": "crossed"})
    if locked:
        for corner in dict.fromkeys(NEAREST[name] for name in corners if name in crossing_names):
            for bench in benches:
                if bench not in EXTRA_BENCHES:
                    jobs.append({"bench": bench, "corner": corner, "kind": "locked"})
    return jobs


def execute(job, out, config, crossed_specs, locked_specs):
    bench, corner = job["bench"], job["corner"]
    folder = out / "runs" / corner / bench
    start = time.monotonic()
    result = dict(job, error="", records=[], seconds=0.0)
    try:
        if bench in BLOCK_BENCHES:
            figures, statuses, reason = run_block(bench, out / "headers" / f"{corner}.spice", folder)
            specs = []
        elif job["kind"] == "crossed":
            specs = crossed_specs
            figures, statuses, reason = run_core(bench, corner, config, specs, folder)
        else:
            specs = locked_specs
            figures, statuses, reason = run_core(bench, corner, LOCKED_CONFIG, specs, folder)
        if not figures:
            raise RunError("no figures printed")
        missing = [] if reason else missing_figures(bench, figures)
        if missing:
            raise RunError("; ".join(missing))
        result["records"] = summarise(job, figures, statuses, specs)
    except (RunError, subprocess.TimeoutExpired, OSError) as error:
        result["error"] = str(error)
    result["seconds"] = time.monotonic() - start
    state = "failed: " + result["error"] if result["error"] else "done"
    print(f"{bench} {corner}: {state} in {result['seconds']:.0f} s", flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run benches at the crossed corners.")
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--bench", action="append", choices=list(BLOCK_BENCHES) + list(CORE_BENCHES)
                        + list(EXTRA_BENCHES))
    parser.add_argument("--corner", action="append", choices=[crossing["name"] for crossing in CROSSINGS])
    parser.add_argument("--no-locked", action="store_true", help="skip the nearest locked corners")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args(argv)

    benches = arguments.bench or list(BLOCK_BENCHES) + list(CORE_BENCHES)
    corners = arguments.corner or [crossing["name"] for crossing in CROSSINGS]
    out = (ROOT / arguments.out).resolve()
    if not out.is_relative_to(ROOT):
        print(f"crossed_corners: {out} lies outside the project", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    core = [bench for bench in benches if bench not in BLOCK_BENCHES]
    config_text = scratch_config(core) if core else ""
    config = out / "crossed.toml"
    config.write_text(config_text)
    if core:
        check = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT,
                               capture_output=True, text=True)
        if check.returncode != 0:
            print(check.stdout + check.stderr, file=sys.stderr)
            return 1
    crossed_specs = tomllib.loads(config_text).get("spec", [])
    locked_specs = tomllib.loads(LIMITS.read_text())["spec"]

    jobs = plan(benches, corners, not arguments.no_locked)

    # headers are written once, before any run reads them
    try:
        for corner in dict.fromkeys(job["corner"] for job in jobs if job["bench"] in BLOCK_BENCHES):
            write_header(out / "headers", corner)
    except RunError as error:
        print(f"crossed_corners: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: execute(job, out, str(config.relative_to(ROOT)), crossed_specs,
                                                    locked_specs), jobs))
    try:
        write_summary(out, results)
    except RunError as error:
        print(f"crossed_corners: {error}", file=sys.stderr)
        return 1
    print((out / "summary.md").read_text())
    failed = [f"{result['bench']} {result['corner']}" for result in results if result["error"]]
    if failed:
        print(f"crossed_corners: {len(failed)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
