"""DAC, trim and front-end steps at one corner"""

import os
import re

import numpy as np

from model import decks, noise
import kit  # noqa: E402

DAC_BITS = 8
DAC_CODES = 1 << DAC_BITS
TRIM_BITS = 6
RESPONSIVITY_UA_PER_MW = 500.0

# steps of the swept sequence between points
SUBSTEPS = 4

# reset switch probe below VCC
RESET_PROBE_V = 1e-3

# a light step on the working point for the front end's own slope
LIGHT_STEP_UA = 2.0

FAILURES = ("timestep too small", "doanalyses:", "fatal error", "error on line", "unknown subckt",
            "could not find a valid", "no convergence", "singular matrix")


class StepError(Exception):
    pass


# Points of the session
def dac_points():
    """Code 0, then each bit alone."""
    return [0] + [1 << bit for bit in range(DAC_BITS)]


def trim_points():
    """(sign, magnitude): code 0 at both signs, then each bit alone at each sign."""
    return [(0, 0), (1, 0)] + [(sign, 1 << bit) for sign in (0, 1) for bit in range(TRIM_BITS)]


def session_points(light_ua, code):
    """One entry a DC operating point: light (uA), the front end's DAC code, the DAC's own code and
    the trims' code. The DAC and the trims run through their points with the front end at the light
    and code given, so that the DAC's output follows the TIA input there; then come a light step and
    the dark input at code 0."""
    dacs, trims = dac_points(), trim_points()
    count = max(len(dacs), len(trims))
    points = []
    for index in range(count):
        points.append(dict(light=light_ua, front=code, dac=dacs[min(index, len(dacs) - 1)],
                           trim=trims[min(index, len(trims) - 1)], kind="step"))
    points.append(dict(light=light_ua + LIGHT_STEP_UA, front=code, dac=0, trim=(0, 0), kind="slope"))
    points.append(dict(light=0.0, front=0, dac=0, trim=(0, 0), kind="dark"))
    return points


# Deck
def lane_lines():
    """The lane's own bias, front end and trim instances, with their code pins on bench sources and
    the trim outputs on ammeters."""
    _, instances = decks.lane_instances()
    named = {"vcc": "vcc_supply", "vdd": "vdd_supply", "vss": "0"}
    lines, trims = [], []
    for name, nodes, cell, line in instances:
        if cell not in ("bias", "frontend", "trim_dac"):
            continue
        params = [field for field in line.split()[1:] if "=" in field]
        mapped = []
        for node in nodes:
            if re.fullmatch(r"dac[0-7]", node):
                mapped.append(f"front_{node}")
            elif re.fullmatch(r"trim\d_(\d|sign)", node):
                mapped.append(f"pin_{node}")
            elif cell == "trim_dac" and re.fullmatch(r"s\dp|s\dn", node):
                mapped.append(f"held_{node}")
            else:
                mapped.append(named.get(node, node))
        lines.append(" ".join([name] + mapped + [cell] + params))
        if cell == "trim_dac":
            trims.append((name, nodes))
    slices = sorted({int(node[1]) for _, nodes in trims for node in nodes if re.fullmatch(r"s\d[pn]", node)})
    if slices != [0, 1, 2, 3] or not any(cell == "frontend" for _, _, cell, _ in instances):
        raise StepError("rx_lane does not hold a front end and four trims on slices 0 to 3")
    return lines


def pin_levels(points, vdd):
    """Level of every bench source at each point."""
    rows = []
    for point in points:
        levels = {"light": point["light"] / RESPONSIVITY_UA_PER_MW}
        for bit in range(DAC_BITS):
            levels[f"front_dac{bit}"] = vdd if (point["front"] >> bit) & 1 else 0.0
            levels[f"dac{bit}"] = vdd if (point["dac"] >> bit) & 1 else 0.0
        sign, magnitude = point["trim"]
        for k in range(4):
            for bit in range(TRIM_BITS):
                levels[f"pin_trim{k}_{bit}"] = vdd if (magnitude >> bit) & 1 else 0.0
            levels[f"pin_trim{k}_sign"] = vdd if sign else 0.0
        rows.append(levels)
    return rows


def sequence_source(node, levels):
    """A source that follows the sweep variable seq through one level a point, linear between points."""
    pairs = ", ".join(f"{index}, {level:.6g}" for index, level in enumerate(levels))
    return f"bseq_{node} {node} 0 v=pwl(v(seq), {pairs})"


def step_deck(corner, files, points, reset_low=None):
    hold = corner["vcc"] - decks.NODE_BELOW_VCC
    rows = pin_levels(points, corner["vdd"])
    lines = ["* Model bench DAC, trim and front-end steps", f".include {corner['header']}"]
    lines += [f".include {path}" for path in files]
    lines += decks.supply_lines(corner) + [
        # A shunt of 10 Gohm on every node lets the open bit switches' floating nodes converge. Without it
        # the trims alone took 19300 Newton iterations at ss_hot against 5900, and it moves no measured
        # current by more than 5 nA.
        ".options rshunt=1e10",
        "",
        "* every point of the session on one swept sequence, so that each starts from the last",
        "vseq seq 0 0",
    ]
    lines += [sequence_source(node, [row[node] for row in rows]) for node in rows[0]]
    lines += [
        "",
        "* photodiode and the dark dummy",
    ] + decks.FAR_ENDS + ["", "* lane blocks"] + lane_lines() + [
        "",
        "* the DAC alone, its output held at the TIA input and its bias at the lane's line",
        "edachold dacheld 0 xfront.core 0 1",
        "vdacam dacheld dacout 0",
        "edacbias dacbias 0 ib0 0 1",
        "xdacalone dacout " + " ".join(f"dac{bit}" for bit in range(DAC_BITS - 1, -1, -1))
        + " vdd_supply 0 dacbias dc_dac",
        "",
        "* trim outputs held at the end-of-window level through ammeters",
        f"vheld held 0 {hold:.4f}",
    ]
    for k in range(4):
        lines += [f"vam{k}p held held_s{k}p 0", f"vam{k}n held held_s{k}n 0"]
    probes = ["v(xfront.core)", "v(chp)", "v(chn)", "i(vdacam)"]
    probes += [f"i(vam{k}{side})" for k in range(4) for side in "pn"]
    if reset_low is not None:
        vcc = corner["vcc"]
        lines += [
            "",
            "* one reset switch of the integrators, closed at the reset driver's low level",
            f"vrstlow rstlow 0 {reset_low:.4f}",
            f"vprobe probe 0 {vcc - RESET_PROBE_V:.6f}",
            "vamreset probe reset_s0p 0",
            "xreset reset_s0p " + " ".join(["vcc_supply"] * 7) + " rstlow " + " ".join(["vcc_supply"] * 4)
            + " id_array",
        ]
        probes.append("i(vamreset)")
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vseq 0 {len(points) - 1} {1 / SUBSTEPS:g}",
        "wrdata steps.txt " + " ".join(probes),
        kit.RUSAGE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


# Running and reading
def read_points(path, count, probes):
    """Probe values at each whole step of the sequence from the session's table."""
    try:
        names, data = noise.read_table(path, len(probes) + 1)
    except noise.NoiseError as problem:
        raise StepError(str(problem))
    wanted = [probe.lower() for probe in probes]
    if names[1:] != wanted:
        raise StepError(f"{path} holds {', '.join(names[1:])}, not {', '.join(wanted)}")
    values = []
    for index in range(count):
        at = np.nonzero(np.abs(data[:, 0] - index) < 1e-6)[0]
        if len(at) != 1:
            raise StepError(f"{path} holds no single row at point {index}")
        values.append([float(value) for value in data[at[0], 1:]])
    return values


def run_session(folder, corner, light_ua, code, report=print, reset_low=None):
    """Runs the step deck; returns the points, their probe values and the session's Newton iterations."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    decks.write_spiceinit(folder)
    files = list(corner["netlists"]) + decks.parent_files()
    points = session_points(light_ua, code)
    text, probes = step_deck(corner, files, points, reset_low)
    deck = os.path.join(folder, "steps.sp")
    log_path = os.path.join(folder, "steps.log")
    table = os.path.join(folder, "steps.txt")
    with open(deck, "w") as handle:
        handle.write(text)
    if os.path.exists(table):
        os.remove(table)
    report(f"steps: {len(points)} operating points of the DAC, the trims and the front end at "
           f"{light_ua:g} uA on code {code}")
    try:
        output = decks.run_ngspice(folder, deck, log_path, markers=FAILURES)
    except decks.BenchError as problem:
        raise StepError(str(problem))
    counts = kit.session_counts(output)
    if counts is None:
        raise StepError(f"the step session printed no counts, see {log_path}")
    return points, read_points(table, len(points), probes), counts["iterations"]


# Transfers
def code_currents(zero_ua, bit_ua):
    """Current of every code from code 0's and each bit's increment."""
    if len(bit_ua) != DAC_BITS:
        raise StepError(f"{len(bit_ua)} DAC bit weights, not {DAC_BITS}")
    return [zero_ua + sum(weight for bit, weight in enumerate(bit_ua) if code >> bit & 1) for code in range(DAC_CODES)]


def dac_from_points(points, values):
    """I(0) and the bit increments of the DAC alone, uA."""
    sink = {}
    for point, row in zip(points, values):
        if point["kind"] == "step" and point["dac"] not in sink:
            sink[point["dac"]] = row[3] * 1e6
    if set(sink) != set(dac_points()):
        raise StepError("the session lacks a DAC point")
    bits = [sink[1 << bit] - sink[0] for bit in range(DAC_BITS)]
    for bit, weight in enumerate(bits):
        if not 0.5 * (1 << bit) < weight < 1.5 * (1 << bit):
            raise StepError(f"DAC bit {bit} sinks {weight:.3f} uA, far from {1 << bit} uA")
    return sink[0], bits


def trim_from_points(points, values):
    """Differential sink of every trim, p less n, in A: {k: (zero[sign], bits[sign][bit])}."""
    found = {}
    for point, row in zip(points, values):
        if point["kind"] == "step" and point["trim"] not in found:
            found[point["trim"]] = [row[4 + 2 * k] - row[5 + 2 * k] for k in range(4)]
    if set(found) != set(trim_points()):
        raise StepError("the session lacks a trim point")
    currents = {}
    for k in range(4):
        zero = [found[(sign, 0)][k] for sign in (0, 1)]
        bits = [[found[(sign, 1 << bit)][k] - found[(sign, 0)][k] for bit in range(TRIM_BITS)] for sign in (0, 1)]
        currents[k] = (zero, bits)
    return currents


def front_from_points(points, values):
    """Cherry-Hooper output lit, dark and its slope, mV and mV/uA."""
    rows = {point["kind"]: row for point, row in zip(points, values) if point["kind"] != "step"}
    lit = next(row for point, row in zip(points, values) if point["kind"] == "step")
    if set(rows) != {"slope", "dark"}:
        raise StepError("the session lacks the front end's light step or its dark point")
    lit_mv = (lit[1] - lit[2]) * 1000
    slope = ((rows["slope"][1] - rows["slope"][2]) * 1000 - lit_mv) / LIGHT_STEP_UA
    if slope == 0:
        raise StepError("the front end's output does not move with the light")
    return dict(lit_mv=lit_mv, dark_mv=(rows["dark"][1] - rows["dark"][2]) * 1000, slope_mv_per_ua=slope,
                tia_input_v=lit[0])


def reset_from_points(values):
    """Resistance of the closed reset switch, ohm, from the probe current of the first point."""
    current = -values[0][-1]
    if not current > 0:
        raise StepError(f"the closed reset switch carries {current:.3g} A from a probe below VCC")
    resistance = RESET_PROBE_V / current
    if not 10 < resistance < 2000:
        raise StepError(f"a closed reset switch of {resistance:.0f} ohm is not plausible")
    return resistance


def reset_low_level(time, lines, settled=2e-9):
    """Low level of the reset lines, V: the median of every sample below the middle of its swing after
    the first nanoseconds."""
    lows = []
    for line in lines:
        late = np.asarray(line)[np.asarray(time) > settled]
        if len(late) < 10 or not np.all(np.isfinite(late)):
            raise StepError("a reset line has too few finite samples to find its low level")
        middle = (late.min() + late.max()) / 2
        if late.max() - late.min() < 0.2:
            raise StepError(f"a reset line swings only {(late.max() - late.min()) * 1000:.0f} mV")
        lows.append(float(np.median(late[late < middle])))
    return float(np.mean(lows))


def refer_trim(currents, gain_mv_per_ua, window_s, capacitance_f, reset_ohm):
    """Trim steps of one slice input-referred (uA, positive where they raise the ones density), at the
    end of the window as the slice's gain is: the differential sink through the closed reset switch,
    which sets the level the window starts from, and over the window on the node capacitance."""
    if not gain_mv_per_ua > 0 or not window_s > 0 or not capacitance_f > 0 or not reset_ohm >= 0:
        raise StepError(f"a slice gain of {gain_mv_per_ua} mV/uA, a window of {window_s} s, a node "
                        f"capacitance of {capacitance_f} F and a reset switch of {reset_ohm} ohm cannot "
                        "refer a trim")
    zero, bits = currents

    # A sink from the p node lowers the slice difference
    scale = -(window_s / capacitance_f + reset_ohm) * 1000 / gain_mv_per_ua
    return dict(zero=[z * scale for z in zero], bits=[[w * scale for w in row] for row in bits])


def trim_step_ua(trim):
    """Mean step of a referred trim over both signs, uA a code."""
    spans = [abs(sum(row)) for row in trim["bits"]]
    return sum(spans) / (2 * ((1 << len(trim["bits"][0])) - 1))


def dac_step_near(currents, code):
    """Mean DAC step over the codes within 4 of the code given, uA."""
    low, high = max(code - 4, 0), min(code + 4, len(currents) - 1)
    if high <= low:
        raise StepError("no DAC step near a code at the end of a one-code transfer")
    return (currents[high] - currents[low]) / (high - low)


def dac_dither_step(currents, code):
    """The larger of the two DAC steps on either side of a code, uA: the DC loop dithers across one of
    them, so its residual can reach the larger."""
    if len(currents) < 2 or not 0 <= code < len(currents):
        raise StepError(f"no DAC step beside code {code} of a {len(currents)}-code transfer")
    sides = [currents[code + 1] - currents[code]] if code + 1 < len(currents) else []
    sides += [currents[code] - currents[code - 1]] if code > 0 else []
    return max(sides)


def dark_offsets(lit_offset_ua, front):
    """Slice offsets of the dark input: the lit offsets less the front end's lit-minus-dark output,
    referred to the input through the front end's own slope."""
    shift = (front["lit_mv"] - front["dark_mv"]) / front["slope_mv_per_ua"]
    return [offset - shift for offset in lit_offset_ua]


def nearest_code(currents, target_ua):
    """Code whose DAC current is nearest the target."""
    return min(range(len(currents)), key=lambda code: (abs(currents[code] - target_ua), code))


# Entry points
def measure(folder, corner, light_ua, code=None, report=print, reset_low=None):
    """Every step at the corner: corner is a dict with header, netlists, temp, vdd and vcc. Returns
    dac_ua (every code), dac_zero_ua, dac_bits_ua, trim_currents (per slice, A), front (mV), reset_ohm
    (with reset_low, the reset lines' low level in V, else None) and iterations."""
    code = int(round(light_ua)) if code is None else int(code)
    points, values, iterations = run_session(folder, corner, light_ua, code, report, reset_low)
    zero, bits = dac_from_points(points, values)
    return dict(dac_ua=code_currents(zero, bits), dac_zero_ua=zero, dac_bits_ua=bits,
                trim_currents=trim_from_points(points, values), front=front_from_points(points, values),
                reset_ohm=None if reset_low is None else reset_from_points(values), iterations=iterations)


def dac_transfer(folder, corner, light_ua, report=print):
    """Current of every DAC code in uA at the corner, with the DAC's output at the TIA input of the front
    end at light_ua, and the Newton iterations that the session took."""
    found = measure(folder, corner, light_ua, report=report)
    return found["dac_ua"], found["iterations"]
