#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit_header.py    SKY130 model includes for one corner
# ------------------------------------------------------------------------------
"""Print the model includes, temperature and supply of one corner for plain ngspice block benches."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tsuru_tap.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def corner(name):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"kit_header: no corner named {name!r} in {LIMITS.name}")


def explicit(name, process, vdd, temp, res, cap):
    if process not in PROCESSES:
        raise SystemExit(f"kit_header: process {process!r} is not one of {', '.join(PROCESSES)}")
    for label, value in (("res", res), ("cap", cap)):
        if value not in RESCAP:
            raise SystemExit(f"kit_header: {label} {value!r} is not one of {', '.join(RESCAP)}")
    for label, value in (("vdd", vdd), ("temp", temp)):
        try:
            float(value)
        except ValueError:
            raise SystemExit(f"kit_header: {label} {value!r} is not a number") from None
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap}


def header(name, pdk_root):
    return build(corner(name), pdk_root)


def build(entry, pdk_root):
    name = entry["name"]
    process = entry["process"]
    res = entry.get("res", "nom")
    cap = entry.get("cap", "nom")
    base = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not base.is_dir():
        raise SystemExit(f"kit_header: {base} is missing")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [f"* {name}: {process}, {entry['vdd']} V, {entry['temp']} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {base}/continuous/{part}.spice")
    lines += [f".include {base}/corners/{process}.spice",
              f".include {base}/corners/{process}/specialized_cells.spice",
              f".include {base}/rescap/{rescap}.spice",
              f".include {base}/rescap/{rescap}__lin.spice",
              f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import os
    arguments = sys.argv[1:]
    if len(arguments) == 7 and arguments[0] == "--corner":
        entry = explicit(*arguments[1:])
    elif len(arguments) == 1:
        entry = None
    else:
        raise SystemExit("usage: kit_header.py CORNER\n"
                         "       kit_header.py --corner NAME PROCESS VDD TEMP RES CAP")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("kit_header: PDK_ROOT is not set")
    sys.stdout.write(build(entry, root) if entry else header(arguments[0], root))
