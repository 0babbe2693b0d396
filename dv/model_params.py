#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py    model parameters of the logic bench
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_measure as mm  # noqa: E402
from model_measure import MeasureError  # noqa: E402

KEYS = ("noise_uv", "common_ps", "line_ps", "gain", "tap_delay", "detector", "reference")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

class Tokens:
    def __init__(self, path):
        self.name = Path(path).name
        self.words = Path(path).read_text().split()
        self.index = 0

    def word(self, expected=None):
        if self.index >= len(self.words):
            wanted = f"'{expected}'" if expected else "a value"
            raise MeasureError(f"{self.name} ends where {wanted} belongs")
        found = self.words[self.index]
        self.index += 1
        if expected is not None and found != expected:
            raise MeasureError(f"{self.name} has '{found}' where '{expected}' belongs")
        return found

    def number(self, what):
        found = self.word()
        try:
            return float(found)
        except ValueError:
            raise MeasureError(f"{self.name} has '{found}' where a number for {what} belongs") from None

    def whole(self, what):
        value = self.number(what)
        if value != int(value):
            raise MeasureError(f"{self.name} has {value:g} where a whole number for {what} belongs")
        return int(value)


def read_params(path):
    """Block values of a parameter file of format 2 or later."""
    if not Path(path).is_file():
        raise MeasureError(f"{Path(path).name} is missing")
    tokens = Tokens(path)
    tokens.word("tap_model_params")
    tokens.whole("format")
    if tokens.words[tokens.index:tokens.index + 1] == ["calibration"]:
        tokens.word()
        tokens.whole("zq code")
        tokens.whole("lq code")

    tokens.word("noise_estimate_uv")
    table = {"noise_uv": tokens.number("noise_estimate_uv")}
    if tokens.words[tokens.index:tokens.index + 1] == ["offset_mv"]:
        tokens.word()
        table["offset_mv"] = tokens.number("offset_mv")
    tokens.word("common_ps")
    table["common_ps"] = tokens.number("common_ps")
    tokens.word("line_delay")
    table["line_ps"] = [tokens.number("line_delay") for _ in range(mm.TAPS)]
    for name in ("gain", "tap_delay"):
        rows = []
        for k in range(mm.TAPS):
            tokens.word(name)
            if tokens.whole(f"{name} tap") != k:
                raise MeasureError(f"{tokens.name}: {name} row out of order where tap {k} belongs")
            rows.append([tokens.number(name) for _ in range(mm.CODES)])
        table[name] = rows
    tokens.word("detector")
    points = tokens.whole("detector points")
    table["detector"] = [[tokens.number("detector amplitude"), tokens.number("detector output")]
                         for _ in range(points)]
    if tokens.words[tokens.index:tokens.index + 1] == ["reference"]:
        tokens.word()
        source = []
        while tokens.words[tokens.index:tokens.index + 1] not in (["shift_mv"], []):
            source.append(tokens.word())
        tokens.word("shift_mv")
        shifts = [tokens.number("shift_mv") for _ in range(mm.SCALE_CODES)]
        table["reference"] = {"run": " ".join(source), "shift_mv": [float(value) for value in mm.check_reference(shifts)]}
    tokens.word("end")
    return table


# The table holds the block values alone, so the file written from it follows
# the format that model_measure.write_params writes today.
def write_table(table, path):
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise MeasureError(f"table lacks {', '.join(missing)}")
    reference = table["reference"]
    if not isinstance(reference, dict) or set(reference) != {"run", "shift_mv"}:
        raise MeasureError("table's reference is not a run and its shift_mv")
    mm.write_params(path, table["noise_uv"], table["common_ps"], table["line_ps"], table["gain"],
                    table["tap_delay"], [tuple(point) for point in table["detector"]],
                    offset_mv=table.get("offset_mv", 0.0), reference=(reference["run"], reference["shift_mv"]))


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "--store":
            table = {"generated": f"dv/model_params.py --store from {argv[4]}"}
            table.update(read_params(argv[2]))
            if "reference" not in table:
                raise MeasureError(f"{Path(argv[2]).name} holds no reference table")
            Path(argv[3]).write_text(json.dumps(table, indent=1) + "\n")
        elif len(argv) == 3:
            if not Path(argv[1]).is_file():
                raise MeasureError(f"{Path(argv[1]).name} is missing")
            try:
                table = json.loads(Path(argv[1]).read_text())
            except ValueError as error:
                raise MeasureError(f"{Path(argv[1]).name} is not JSON: {error}") from None
            write_table(table, argv[2])
        else:
            raise MeasureError("usage: model_params.py TABLE OUT | --store PARAMS TABLE SOURCE")
    except MeasureError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
