#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py    README results table from a signoff run
# ------------------------------------------------------------------------------
"""Print the results table of a whole signoff run as Markdown.

usage: results_table.py RUN_DIR LIMITS_TOML PENDING

RUN_DIR is build/signoff/NAME of a whole `signoff run`; its spec/values.csv
holds every judged value and report.json the verdict of each row. A failed row
that stands on the pending list is shown as pending.
"""
import csv
import json
import sys
import tomllib
from pathlib import Path


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def span(values):
    if not values:
        return "not measured"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


# rows judged on something other than a netlist
SOURCE = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}


def pending_rows(path, name):
    rows = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip())
    run, limits, pending = Path(argv[1]), Path(argv[2]), Path(argv[3])
    rows = tomllib.loads(limits.read_text())["spec"]
    report = json.loads((run / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    waiting = pending_rows(pending, report["name"])

    values = {}
    sources = {}
    with open(run / "spec" / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(float(record["value"]))
            sources.setdefault(record["row"], set()).add(record["netlist"])

    print("| Row | Limit | Unit | tt | Other corners and samples | From | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        others = [value for where, list_ in found.items() if where != "tt" for value in list_]
        stretch = " (stretch)" if row.get("stretch") else ""
        bench = row["figure"].split(".")[0]
        source = SOURCE.get(bench) or ", ".join(sorted(sources.get(name, []))) or "-"
        verdict = status.get(name, "printed" if row.get("stretch") else "not run")
        if verdict != "pass" and name in waiting:
            verdict = "pending"
        print(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {span(found.get('tt', []))} | "
              f"{span(others) if others else '-'} | {source} | {verdict}{stretch} |")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
