#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cut_record.py    offset bench record cut to its read points
# ------------------------------------------------------------------------------
# offset.dat here was cut from the record of benches/offset.sp at tt without
# mismatch, -16 to +16 mV staircase, 3 by 0.25 um followers, run by ngspice on
# build/dev/header_tt.spice and the cells of a trim run on the merged array:
#   python3 tests/cases/offset_nominal/cut_record.py RUN/offset.dat tests/cases/offset_nominal/offset.dat
# Only the two points around each instant that offset_post reads are kept, so
# the post reads the same values from the cut record as from the whole one.
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "tools"))

import offset_post  # noqa: E402


def main(source, target):
    lines = Path(source).read_text().splitlines()
    names, rows = lines[0], lines[1:]
    t = np.array([float(row.split()[0]) for row in rows])
    keep = {0, len(rows) - 1}
    for k in range(offset_post.STAIR_LEVELS):
        fall = offset_post.FIRST_FALL + k * offset_post.PERIOD
        for instant in (fall, fall + offset_post.READ_AFTER_FALL):
            i = int(np.searchsorted(t, instant, side="right")) - 1
            keep.update({i, i + 1})
    Path(target).write_text("\n".join([names] + [rows[i] for i in sorted(keep)]) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
