# ------------------------------------------------------------------------------
# model_measure.py    measurements and files of the model bench
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from deck_runner import check_log, render  # noqa: E402,F401
from measure import MeasureError  # noqa: E402

TAPS = 8
CODES = 16
SCALE_CODES = 16
LINE_NODES = 8
PARAMS_FORMAT = 5
# zq and lq of benches/controls.spice, for parameter files written without a
# calibration run of their own
TYPICAL_CALIBRATION = (14, 18)

# plausibility bounds, well outside anything the circuit can give
GAIN_RANGE_DB = (-60.0, 20.0)
TAP_DELAY_RANGE_PS = (0.0, 60.0)
SECTION_RANGE_PS = (4.0, 20.0)


# ------------------------------------------------------------------------------
# Decks and logs
# ------------------------------------------------------------------------------

def offset_deck(bench):
    """benches/offset.sp as a template on the run's header and netlist, writing into the run folder.

    The copy solves with KLU, which changes no device and runs the transient
    about 1.4 times faster than Sparse.
    """
    title, separator, body = bench.partition("\n")
    if not separator:
        raise MeasureError("the offset bench has no body")
    for text, count in (("wrdata offset.dat ", 1), (".endc", 1)):
        if body.count(text) != count:
            raise MeasureError(f"the offset bench holds {body.count(text)} '{text.strip()}', expected {count}")
    body = body.replace("wrdata offset.dat ", "wrdata @DIR@/offset.dat ").replace(".endc", "echo offset finished\n.endc")
    return f"{title}\n.include @HEADER@\n.include @NETLIST@\n.options klu\n{body}"


def _number(field, what):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{what}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {field!r} is not finite")
    return value


def parse_gain_log(text):
    """The table G[k][code] in dB from the 'gain k code value' lines."""
    table = np.full((TAPS, CODES), np.nan)
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "gain":
            continue
        if len(fields) != 4 or not fields[1].isdigit() or not fields[2].isdigit():
            raise MeasureError(f"gain line {line.strip()!r} is garbled")
        k, code = int(fields[1]), int(fields[2])
        if k >= TAPS or code >= CODES:
            raise MeasureError(f"gain line {line.strip()!r} is out of range")
        if not math.isnan(table[k, code]):
            raise MeasureError(f"gain of tap {k} code {code} appears twice")
        value = _number(fields[3], f"gain of tap {k} code {code}")
        if not GAIN_RANGE_DB[0] < value < GAIN_RANGE_DB[1]:
            raise MeasureError(f"gain of tap {k} code {code} is {value:g} dB, not physical")
        table[k, code] = value
    missing = np.argwhere(np.isnan(table))
    if len(missing):
        k, code = missing[0]
        raise MeasureError(f"gain of tap {k} code {code} is missing ({len(missing)} entries in all)")
    return table


def _tap_code_gain(text, word, what):
    """Tap, code and gain in dB from the one line 'word tap code gain' of a log."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [word]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {word} lines, expected exactly one")
    fields = found[0]
    if len(fields) != 4 or not fields[1].isdigit() or not fields[2].isdigit():
        raise MeasureError(f"{word} line {' '.join(fields)!r} is garbled")
    return int(fields[1]), int(fields[2]), _number(fields[3], what)


def parse_check(text):
    """The one repeated gain table point: tap, code and gain in dB."""
    return _tap_code_gain(text, "check", "check gain")


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def delay_at(freq, h, at=measure.CENTER):
    return measure.value_at(freq, measure.group_delay(freq, h), at)


def section_delays(freq, nodes, at=measure.CENTER):
    """Group delay of one section from each interior node of a uniform ladder.

    Node voltages of a uniform ladder obey V[n-1] + V[n+1] = 2 cosh(gamma) V[n]
    whatever mix of forward and reflected waves they carry, so the phase
    constant per section, and its slope, come out free of echoes.
    """
    if len(nodes) < 3:
        raise MeasureError("a section needs three nodes")
    delays = []
    for n in range(1, len(nodes) - 1):
        if np.any(np.abs(nodes[n]) == 0):
            raise MeasureError(f"node {n} is exactly zero")
        ratio = (nodes[n - 1] + nodes[n + 1]) / (2 * nodes[n])
        beta = np.abs(np.arccosh(ratio.astype(complex)).imag)
        if np.any(beta <= 0) or np.any(beta >= math.pi / 2):
            raise MeasureError(f"node {n}: phase per section leaves 0 to 90 degrees")
        delays.append(measure.value_at(freq, np.gradient(beta, 2 * math.pi * freq), at))
    return np.array(delays)


def line_delays(freq, vectors):
    """Section and common delays from the line node run.

    vectors holds forward nodes 0 to 7, return nodes 0 to 7 and the output,
    with the source at unit amplitude and zero phase.
    """
    if len(vectors) != 2 * LINE_NODES + 1:
        raise MeasureError(f"{len(vectors)} line vectors, expected {2 * LINE_NODES + 1}")
    forward = vectors[:LINE_NODES]
    back = vectors[LINE_NODES:2 * LINE_NODES]
    out = vectors[-1]
    forward_ps = section_delays(freq, forward) * 1e12
    return_ps = section_delays(freq, back) * 1e12
    for name, values in (("forward", forward_ps), ("return", return_ps)):
        if not np.all((values > SECTION_RANGE_PS[0]) & (values < SECTION_RANGE_PS[1])):
            raise MeasureError(f"{name} section delays {np.round(values, 2).tolist()} ps are not physical")
    centre = int(np.argmin(np.abs(freq - measure.CENTER)))
    result = {
        "forward_ps": float(np.mean(forward_ps)),
        "return_ps": float(np.mean(return_ps)),
        "balun_ps": delay_at(freq, forward[0]) * 1e12,
        "output_ps": (delay_at(freq, out) - delay_at(freq, back[0])) * 1e12,
        "output_gain": float(np.abs(out[centre] / back[0][centre])),
    }
    result["section_ps"] = (result["forward_ps"] + result["return_ps"]) / 2
    result["common_ps"] = result["balun_ps"] + result["output_ps"]
    return result


def tap_delay_table(paths):
    """Own delay of each tap in ps, one file per code with one vector per tap."""
    if len(paths) != CODES:
        raise MeasureError(f"{len(paths)} tap delay files, expected {CODES}")
    table = np.empty((TAPS, CODES))
    for code, path in enumerate(paths):
        freq, vectors = measure.read_wrdata(path, vectors=TAPS, complex_values=True, min_points=3)
        for k, y in enumerate(vectors):
            value = delay_at(freq, y) * 1e12
            if not TAP_DELAY_RANGE_PS[0] < value < TAP_DELAY_RANGE_PS[1]:
                raise MeasureError(f"{Path(path).name}: tap {k} delay of {value:g} ps is not physical")
            table[k, code] = value
    return table


def steps(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) != TAPS:
        raise MeasureError(f"{delays.size} tap delays, expected {TAPS}")
    return np.diff(delays)


def step_errors(model_delays, chain_delays):
    """|model step - chain step| for each pair of adjacent taps."""
    return np.abs(steps(model_delays) - steps(chain_delays))


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def tone_amplitude(t, v, freq):
    """Peak of the tone at freq in v, by a least-squares fit with an offset."""
    phase = 2 * math.pi * freq * t
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones_like(t)], axis=1)
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(math.hypot(sine, cosine))


def tone_gain_db(t, vod, tone_mv, window, freq=measure.CENTER):
    """Gain under the tone, 20 log(Vod / EMF) + 3 as in the gain table.

    The amplitude is fitted over the last window of the record, which must
    hold at least 20 carrier periods.
    """
    t = np.asarray(t, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if t.shape != vod.shape or t.ndim != 1 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(vod)):
        raise MeasureError("the tone record is not one finite trace")
    if not tone_mv > 0:
        raise MeasureError(f"tone of {tone_mv:g} mV is not above zero")
    if window * freq < 20 or t[-1] - t[0] < window:
        raise MeasureError(f"the tone record of {(t[-1] - t[0]) * 1e9:g} ns is shorter than the "
                           f"{window * 1e9:g} ns window, or the window under 20 periods")
    inside = t >= t[-1] - window
    if np.count_nonzero(inside) < 10 * window * freq:
        raise MeasureError("fewer than ten points a carrier period in the tone window")
    amplitude = tone_amplitude(t[inside], vod[inside], freq)
    if not amplitude > 0:
        raise MeasureError("no tone in the output record")
    return 20 * math.log10(amplitude * 1e3 / tone_mv) + 3


def parse_small_signal(text):
    """Tap, code and gain in dB from the one 'small_signal' line of tone_gain.sp."""
    return _tap_code_gain(text, "small_signal", "small-signal gain")


def detector_points(t, level, vod, samples, window, freq=measure.CENTER):
    """(output amplitude, det - detref) pairs in mV, led by the no-tone point.

    level is read at each sample time, and the tone's amplitude in vod is
    fitted over the window that ends there. The first point is the operating
    point at t = 0, before the tone reaches the detector.
    """
    if t[0] != 0:
        raise MeasureError("the detector record does not start at t = 0")
    points = [(0.0, float(level[0]) * 1e3)]
    for sample in samples:
        if sample - window < t[0] or sample > t[-1]:
            raise MeasureError(f"sample at {sample * 1e9:g} ns lies outside the record")
        inside = (t >= sample - window) & (t <= sample)
        if np.count_nonzero(inside) < 20:
            raise MeasureError(f"too few points in the window before {sample * 1e9:g} ns")
        amplitude = tone_amplitude(t[inside], vod[inside], freq)
        points.append((amplitude * 1e3, float(np.interp(sample, t, level)) * 1e3))
    for (vod0, det0), (vod1, det1) in zip(points, points[1:]):
        if vod1 <= vod0 or det1 <= det0:
            raise MeasureError(f"detector transfer does not rise from ({vod0:.3f}, {det0:.3f}) "
                               f"to ({vod1:.3f}, {det1:.3f}) mV")
    return points


# ------------------------------------------------------------------------------
# Comparator reference
# ------------------------------------------------------------------------------

def check_reference(shifts):
    """The shifts must be positive and rise with the scale code.

    A negative shift means that ref_p lowers detref, the sign the comparator
    line of tap_model does not take.
    """
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (SCALE_CODES,) or not np.all(np.isfinite(shifts)):
        raise MeasureError(f"{shifts.size} reference shifts, expected {SCALE_CODES} finite values")
    if shifts[0] <= 0:
        raise MeasureError(f"the reference shift at scale code 0 is {shifts[0]:g} mV, not above zero")
    falling = np.flatnonzero(np.diff(shifts) <= 0)
    if falling.size:
        code = int(falling[0]) + 1
        raise MeasureError(f"the reference shift does not rise from scale code {code - 1} "
                           f"({shifts[code - 1]:g} mV) to {code} ({shifts[code]:g} mV)")
    return shifts


def parse_reference_log(text):
    """Reference shift in mV at each scale code from the 'reference' lines of reference.sp.

    Each shift is detref - det at that code with the reference applied, less
    the same difference with equal pins at code 6.
    """
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["reference"] or fields == ["reference", "finished"]:
            continue
        if len(fields) != 3 or not (fields[1] == "zero" or fields[1].isdigit()):
            raise MeasureError(f"reference line {line.strip()!r} is garbled")
        key = fields[1] if fields[1] == "zero" else int(fields[1])
        if key != "zero" and key >= SCALE_CODES:
            raise MeasureError(f"reference line {line.strip()!r} is out of range")
        if key in values:
            raise MeasureError(f"reference point {key} appears twice")
        values[key] = _number(fields[2], f"reference point {key}")
    missing = [str(key) for key in ["zero"] + list(range(SCALE_CODES)) if key not in values]
    if missing:
        raise MeasureError(f"reference points {', '.join(missing)} are missing")
    return check_reference([values[code] - values["zero"] for code in range(SCALE_CODES)])


def reference_lines(source, shifts):
    """The parameter file's reference section: the run that made it, then the shifts."""
    source = " ".join(str(source).split())
    if not source:
        raise MeasureError("the reference table names no run")
    shifts = check_reference(shifts)
    return [f"reference {source}", "shift_mv " + " ".join(f"{value:.6f}" for value in shifts)]


# ------------------------------------------------------------------------------
# Noise at the comparator input
# ------------------------------------------------------------------------------

def _named_values(text, prefix, names):
    """Values of the 'PREFIX NAME value' lines of a deck log, each exactly once."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != [prefix] or fields == [prefix, "finished"]:
            continue
        if len(fields) != 3 or fields[1] not in names:
            raise MeasureError(f"{prefix} line {line.strip()!r} is garbled")
        if fields[1] in values:
            raise MeasureError(f"{prefix} {fields[1]} appears twice")
        values[fields[1]] = _number(fields[2], f"{prefix} {fields[1]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{prefix} {', '.join(missing)} missing")
    return values


def parse_noise_log(text):
    """detref in mV from noise.sp, the level where det stands when a search trips."""
    level = _named_values(text, "noise", ("detref_mv",))["detref_mv"]
    if level <= 0:
        raise MeasureError(f"detref of {level:g} mV is not above zero")
    return level


def parse_comparator_log(text):
    """Integration time, input density and rms noise from comparator_noise.sp.

    The rms is the white density over a noise bandwidth of 1 / (2 Tint).
    """
    values = _named_values(text, "comparator", ("tint_s", "density"))
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"comparator {name} of {value:g} is not above zero")
    values["noise_uv"] = values["density"] / math.sqrt(2 * values["tint_s"]) * 1e6
    return values


def band_rms(freq, density, low, high):
    """rms in uV of a density in V/sqrt(Hz) from low to high.

    The density is interpolated log-log at the band edges, and its square is
    integrated over ln f, which suits a logarithmic sweep.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasureError("a noise spectrum needs two or more points with one density each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("the noise spectrum is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise spectrum's frequencies do not rise from above zero")
    if np.any(density <= 0):
        raise MeasureError("the noise spectrum has a density at or below zero")
    if not (math.isfinite(low) and math.isfinite(high) and freq[0] <= low < high <= freq[-1]):
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep, "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(freq), np.log(density)))
    points = np.concatenate([[low], freq[inside], [high]])
    values = np.concatenate([edges[:1], density[inside], edges[1:]])
    power = values ** 2 * points
    return float(math.sqrt(np.sum(np.diff(np.log(points)) * (power[1:] + power[:-1]) / 2)) * 1e6)


def noise_total(detector_uv, comparator_uv):
    """The two parts add as independent noises."""
    for name, value in (("detector", detector_uv), ("comparator", comparator_uv)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} noise of {value} uV is not a finite value above zero")
    return math.hypot(detector_uv, comparator_uv)


def pair_replica(netlist, cell="strongarm"):
    """Input pairs and tails of the comparator cell, in evaluation and wired as the trim comparator.

    The cell's ports run clk, inp, inn, refp, refn, outp, outn, vdd, vss. det
    drives inp and refn through det_ac, detref drives inn and refp, the tails'
    gates sit at vdd, and the integration nodes become pair_n (det side) and
    pair_p.
    """
    lines = []
    for line in netlist.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} subcircuits {cell}, expected one")
    ports = lines[starts[0]].split()[2:]
    if len(ports) != 9:
        raise MeasureError(f"{cell} has {len(ports)} ports, expected 9")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line.split())
    else:
        raise MeasureError(f"{cell} has no .ends")

    clk, inp, inn, refp, refn, _, _, vdd, vss = ports
    side = {inp: "det_ac", refn: "det_ac", inn: "detref", refp: "detref"}
    fets = [fields for fields in body if fields[0].lower().startswith("x") and len(fields) > 5
            and "fet" in fields[5]]
    pairs = [fields for fields in fets if fields[2] in side]
    drains = {}
    for fields in pairs:
        drains.setdefault(side[fields[2]], set()).add(fields[1])
    if sorted(drains) != ["det_ac", "detref"] or any(len(nodes) != 1 for nodes in drains.values()):
        raise MeasureError(f"{cell}: the input pairs do not discharge one node per side")
    names = {vss: "0", vdd: "vdd", clk: "vdd", drains["det_ac"].pop(): "pair_n",
             drains["detref"].pop(): "pair_p"}
    if len(set(names.values()) - {"vdd"}) != 3:
        raise MeasureError(f"{cell}: both sides of the input pairs discharge one node")
    sources = {fields[3] for fields in pairs}
    tails = [fields for fields in fets if fields[1] in sources]
    if not tails or any(fields[2] != clk or fields[3] != vss for fields in tails):
        raise MeasureError(f"{cell}: the input pairs' sources have no clocked tail to {vss}")

    replica = []
    for fields in pairs + tails:
        nodes = []
        for node in fields[1:5]:
            if node in side:
                nodes.append(side[node])
            elif node in names:
                nodes.append(names[node])
            elif node in sources:
                nodes.append(f"pair_{node}")
            else:
                raise MeasureError(f"{cell}: {fields[0]} connects to {node}, outside the input pairs")
        replica.append(" ".join([f"xpair_{fields[0][1:]}"] + nodes + fields[5:]))
    return "\n".join(replica)


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def worst(values):
    """Largest value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return measure.largest(values)


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs at least two finite values")
    return float(np.max(values) - np.min(values))


def gains_at(table, codes):
    if len(codes) != TAPS or any(not 0 <= code < CODES for code in codes):
        raise MeasureError(f"codes {list(codes)} are not {TAPS} codes from 0 to {CODES - 1}")
    return np.array([table[k, code] for k, code in enumerate(codes)])


# ------------------------------------------------------------------------------
# Model parameter file
# ------------------------------------------------------------------------------

def write_params(path, noise_uv, common_ps, line_ps, gain, tap_delay, detector, calibration=TYPICAL_CALIBRATION,
                 offset_mv=0.0, reference=None):
    """offset_mv is the detector and comparator offset referred to det - detref.

    reference is the run's name and its 16 reference shifts. A file written
    without one lacks the table that tap_model reads, and the model stops on it.
    """
    line_ps = np.asarray(line_ps, dtype=float)
    if line_ps.shape != (TAPS,) or not np.all(np.isfinite(line_ps)):
        raise MeasureError(f"line delays {line_ps.tolist()} are not {TAPS} finite values")
    if len(calibration) != 2 or any(int(code) != code or not 0 <= code <= 31 for code in calibration):
        raise MeasureError(f"calibration codes {calibration} are not two codes of 0 to 31")
    if not math.isfinite(offset_mv):
        raise MeasureError(f"offset of {offset_mv} mV is not finite")
    if not math.isfinite(noise_uv) or noise_uv < 0:
        raise MeasureError(f"noise of {noise_uv} uV is not a finite value of zero or more")
    lines = [f"tap_model_params {PARAMS_FORMAT}",
             f"calibration {calibration[0]:d} {calibration[1]:d}",
             f"noise_estimate_uv {noise_uv:.6g}",
             f"offset_mv {offset_mv:.6f}",
             f"common_ps {common_ps:.6f}",
             "line_delay " + " ".join(f"{value:.6f}" for value in line_ps)]
    for k in range(TAPS):
        lines.append(f"gain {k} " + " ".join(f"{value:.6f}" for value in gain[k]))
    for k in range(TAPS):
        lines.append(f"tap_delay {k} " + " ".join(f"{value:.6f}" for value in tap_delay[k]))
    lines.append(f"detector {len(detector)}")
    lines += [f"{vod:.6f} {det:.6f}" for vod, det in detector]
    if reference is not None:
        lines += reference_lines(*reference)
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model bench output
# ------------------------------------------------------------------------------

BENCH_VALUES = ("target_db", "ref_mv", "zq", "lq", "lqf", "lqr", "cycles", "strobes",
                "unmodelled_strobes", "done", "fault", "spread_untrimmed_db", "spread_db")
TRIM_VALUES = BENCH_VALUES + ("scale",)
TAP_LINE = re.compile(r"^tap (\d) code (\d+) gain_db (\S+) delay_ps (\S+)$")


def parse_bench(text, names=BENCH_VALUES):
    """Values and per-tap lines that tb_model prints; each exactly once."""
    values = {}
    taps = {}
    for line in text.splitlines():
        line = line.strip()
        match = TAP_LINE.match(line)
        if match:
            k = int(match.group(1))
            if k in taps:
                raise MeasureError(f"model bench printed tap {k} twice")
            taps[k] = (int(match.group(2)),
                       _number(match.group(3), f"tap {k} gain"),
                       _number(match.group(4), f"tap {k} delay"))
            continue
        name, separator, value = line.partition(" = ")
        if separator and name in names:
            if name in values:
                raise MeasureError(f"model bench printed {name} twice")
            values[name] = _number(value, name)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"model bench printed no {', '.join(missing)}")
    if sorted(taps) != list(range(TAPS)):
        raise MeasureError(f"model bench printed taps {sorted(taps)}, expected 0 to {TAPS - 1}")
    values["codes"] = [taps[k][0] for k in range(TAPS)]
    values["gains"] = [taps[k][1] for k in range(TAPS)]
    values["delays"] = [taps[k][2] for k in range(TAPS)]
    return values

