#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# report.py    typical-corner table and datasheet plots
# ------------------------------------------------------------------------------
"""Print the delay and gain table of a typical-corner run and draw its plots.

usage: report.py PULSE_DIR CHAIN_DIR TRIM_DIR PLOT_DIR
"""
import re
import sys
from pathlib import Path

import numpy as np

import measure

TAPS = 8
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.eE+-]+)\s*$")


def figures(log):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def plot_delay(chain, out, plt):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for tap in range(TAPS):
        freq, (h,) = measure.read_wrdata(chain / f"chain_{tap}.dat", complex_values=True)
        tau = measure.group_delay(freq, h)
        top.plot(freq / 1e9, tau * 1e12, label=f"tap {tap}")
        bottom.plot(freq / 1e9, measure.db(h) + 3.0)
    freq, (h,) = measure.read_wrdata(chain / "chain_off.dat", complex_values=True)
    bottom.plot(freq / 1e9, measure.db(h) + 3.0, "k--", label="all off")
    for axis in (top, bottom):
        axis.axvspan(measure.BAND_LOW / 1e9, measure.BAND_HIGH / 1e9, color="0.92")
        axis.grid(True, alpha=0.4)
    top.set_ylabel("group delay (ps)")
    bottom.set_ylabel("transducer gain (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(ncol=4, fontsize=7)
    bottom.legend(fontsize=7)
    top.set_title("chain at tt, schematic, trimmed codes")
    fig.tight_layout()
    fig.savefig(out / "chain_tt.png", dpi=90)


def plot_pulses(pulse, out, plt):
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for tap in range(TAPS):
        t, (v,) = measure.read_wrdata(pulse / f"pulse_{tap}.dat")
        axis.plot(t * 1e9, v * 1e3, lw=0.8, label=f"tap {tap}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output (mV, differential)")
    axis.set_xlim(0.9, 2.4)
    axis.grid(True, alpha=0.4)
    axis.legend(ncol=4, fontsize=7)
    axis.set_title("1 ns pulse at 4 GHz through each tap, tt, schematic")
    fig.tight_layout()
    fig.savefig(out / "pulse_tt.png", dpi=90)


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__.strip())
    pulse, chain, trim, out = (Path(arg) for arg in argv[1:])
    out.mkdir(parents=True, exist_ok=True)

    chain_figures = figures(chain / "post.log")
    pulse_figures = figures(pulse / "post.log")
    trim_figures = figures(trim / "run.log")
    for name, found, keys in (("chain", chain_figures, ("delay_ps", "gain_db", "ripple_ps", "isolation_db")),
                              ("pulse", pulse_figures, ("arrival_ps",)),
                              ("trim", trim_figures, ("code_error", "gain_db"))):
        for key in keys:
            if key not in found:
                raise SystemExit(f"report.py: the {name} run printed no {key}")

    print("tap  delay_ps  step_ps  pulse_step_ps  gain_db  ripple_ps  isolation_db")
    arrivals = pulse_figures["arrival_ps"]
    delays = chain_figures["delay_ps"]
    for tap in range(TAPS):
        step = delays[tap] - delays[tap - 1] if tap else float("nan")
        pulse_step = arrivals[tap] - arrivals[tap - 1] if tap else float("nan")
        print(f"{tap:3d}  {delays[tap]:8.2f}  {step:7.2f}  {pulse_step:13.2f}  "
              f"{chain_figures['gain_db'][tap]:7.2f}  {chain_figures['ripple_ps'][tap]:9.2f}  "
              f"{chain_figures['isolation_db'][tap]:12.1f}")
    print(f"trim: tap 7 code_error {trim_figures['code_error'][0]:g} LSB, "
          f"gain after trim {trim_figures['gain_db'][0]:.2f} dB")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plot_delay(chain, out, plt)
    plot_pulses(pulse, out, plt)
    print(f"plots in {out}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
