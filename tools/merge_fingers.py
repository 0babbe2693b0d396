#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py    parallel transistor fingers of an extracted netlist as one
# ------------------------------------------------------------------------------
"""Merge the fingers that Magic extracts one by one into one instance each.

Fingers of the same model and size whose gate, bulk and channel ends sit on
the same nets are one device to the simulator, so they are written as one
instance with m = N. The junction areas and perimeters are the fingers' mean,
so m times them is the drawn total, and each finger's drain and source are
taken in the same order before the sums. mult = N keeps the kit's mismatch
draw at the whole device's area. A transistor whose four terminals are all on
one net (a shorted dummy) carries no current and is dropped. Every other line
is copied unchanged.

    merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_fet(line):
    tokens = line.split()
    models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        return None
    index = models[0]
    model = tokens[index]
    if "fet" not in model:
        return None
    nodes = tokens[1:index]
    if len(nodes) != 4:
        raise NetlistError(f"transistor with {len(nodes)} terminals: {line}")
    params = OrderedDict()
    for token in tokens[index + 1:]:
        if "=" not in token:
            raise NetlistError(f"unparsed transistor parameter {token!r}: {line}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"transistor already multiplied: {line}")
    return tokens[0], model, nodes, params


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    try:
        return float(text)
    except ValueError:
        pass
    suffix = text[-1].lower()
    if suffix in scale:
        try:
            return float(text[:-1]) * scale[suffix]
        except ValueError:
            pass
    raise NetlistError(f"unparsed number {text!r}")


def merge(text):
    out = []
    groups = OrderedDict()
    for line in logical_lines(text):
        fet = parse_fet(line) if line[:1] in "Xx" else None
        if fet is None:
            out.append(line)
            continue
        name, model, (drain, gate, source, bulk), params = fet
        if drain == gate == source == bulk:
            continue
        junction = {key: number(params.get(key, "0")) for key in JUNCTION}
        if source < drain:
            drain, source = source, drain
            junction = {"ad": junction["as"], "as": junction["ad"],
                        "pd": junction["ps"], "ps": junction["pd"]}
        size = tuple((key, value) for key, value in params.items() if key not in JUNCTION)
        key = (model, drain, gate, source, bulk, size)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for item in JUNCTION:
            group["sums"][item] += junction[item]

    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, drain, gate, source, bulk, size = entry
        group = groups[entry]
        count = group["count"]
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{item}={group['sums'][item] / count:.9g}" for item in JUNCTION]
        fields += [f"{key}={value}" for key, value in size]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
