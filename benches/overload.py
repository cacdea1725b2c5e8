#!/usr/bin/env python3
"""Overload bench"""

import argparse
import os
import re
import resource
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import kit  # noqa: E402
import lanemeasure as lm  # noqa: E402
from model import sources  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PS = 1e-12

# bench timing in ps, on the lane's grid: the first P0 rising edge at the pins is at 450 ps
FIRST_EDGE = 450
CLOCK_EDGE = 25 / 0.6
LIGHT_EDGE = 20
SKEW = 90
CYCLE = 400

# light at 0.5 A/W: one level 400 uA, zero level 0 uA, 200 uA average
ONE_MW = 0.8
ZERO_MW = 0.0
AVERAGE_MW = 0.4

# PRBS7 bits 112 to 143 hold its run of seven ones and its run of six zeros
FIRST_MEASURED = 112
MEASURED_BITS = 32
LEAD_BITS = 4
WARM_PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]
TAIL_PS = 400
HOT_TEMP = 105

# settling of the CMFB lines, in clock cycles
SETTLE_LIMIT = 60
CMFB_TOLERANCE = 0.002
START_TOLERANCE = 0.005

# held start: the lines are held for the first cycles, the thermal nodes until they carry no mean power over
# the warm-up light's period of two cycles
LOOPS = ("cmfba", "cmfbb")
LINE_GUESS = 1.35
LINE_HOLD_CYCLES = 3
HEAT_LIMIT = 6
HEAT_TOLERANCE = 0.15
HEAT_DELAY = 50
HEAT_CYCLES = 2
HOLD_OHM = 1

# DAC code search: steps of the long-step transient, in us, and the change that counts as settled, in V
CODE_STEP_US = 2
CODE_STEPS = 10
CODE_STOP_US = 1000
CODE_SETTLED = 1e-6

# largest time step of each attempt, in ps
RUN_STEPS = (2, 1, 0.5)

# npn13G2 thermal network of the kit: rth = 3.26 kK/W (4/Nx)^0.9, cth = 1.6 pF (Nx/4)^0.95
RTH_UNIT = 3.26e3
CTH_UNIT = 1.6e-12


# Each latch output carries one cml_demux input, 17 fF a side in an .ac of the demux driven differentially at tt.
DEMUX_INPUT = "17f"

# clock phase of each slice latch, which tracks while its phase is high and holds while it is low
LATCH_CLOCKS = (270, 0, 90, 180)
# output swing of a holding latch, 0.6 mA into 490 ohm
LATCH_SWING = 0.3

FAILURES = ("timestep too small", "simulation(s) aborted", "fatal error", "could not find a valid modelname",
            "unknown subckt", "no such vector", "iteration limit reached")


class BenchError(Exception):
    pass


class StepError(BenchError):
    pass


def fail(message):
    print(f"overload: {message}", file=sys.stderr)
    sys.exit(2)


def note(message):
    print(f"overload: {message}", file=sys.stderr, flush=True)


def bench_cells():
    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as handle:
        config = tomllib.load(handle)
    for bench in config.get("bench", []):
        if bench.get("name") == "overload":
            return list(bench["cell"])
    fail("signoff/lane.toml has no overload bench")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Corner and header
def corner_settings(args):
    if args.header and not os.environ.get("SIGNOFF_NETLIST"):
        if args.temp is None or args.vdd is None or args.vcc is None:
            fail("--header needs --temp, --vdd and --vcc")
        return dict(name=args.name or "custom", temp=args.temp, vdd=args.vdd, vcc=args.vcc,
                    header=os.path.abspath(args.header))
    try:
        return kit.signoff_corner() or kit.named_corner(args.corner)
    except kit.KitError as problem:
        fail(str(problem))


def header_at(header, folder, temp):
    """A copy of the header whose .temp lines are replaced, for the hot repeat."""
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"(?im)^\s*\.temp\s+\S+", f".temp {temp}", text)
    if count == 0:
        text += f".temp {temp}\n"
    path = os.path.join(folder, f"header_{temp:g}c.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Netlist with self-heating
def joined_netlist(source_files, folder):
    """Joins the cell files into one netlist with selft=1 on every npn13G2."""
    parts = []
    for path in source_files:
        if not os.path.exists(path):
            fail(f"{path} is missing")
        with open(path) as handle:
            parts.append(handle.read())
    changed, count = set_self_heating("\n".join(parts), True)
    path = os.path.join(folder, "cells_selft.spice")
    with open(path, "w") as handle:
        handle.write(changed)
    note(f"self-heating set in {count} npn13G2 instance lines")
    return path


def set_self_heating(text, on=True):
    """Sets selft on every npn13G2 instance (continuation lines joined first); returns text and count."""
    value = "selft=1" if on else "selft=0"
    text = re.sub(r"\n[ \t]*\+", " ", text)
    count = 0
    lines = []
    for line in text.split("\n"):
        body, semicolon, comment = line.partition(";")
        fields = body.split()
        if fields and fields[0].lower().startswith("x") and "npn13g2" in [f.lower() for f in fields]:
            body, found = re.subn(r"(?i)\bselft\s*=\s*\S+", value, body)
            if found == 0:
                body = body.rstrip() + f" {value} "
            count += 1
        lines.append(body + semicolon + comment)
    if count == 0:
        raise BenchError("the netlist holds no npn13G2 instance")
    return "\n".join(lines), count


# Stimulus
def light_points(bits, lead):
    """Light (ps, mW) whose bit n starts 100 (n - lead) ps after the first data edge of the clock grid; the bit in
    progress at time zero sets the starting level."""
    first = FIRST_EDGE - SKEW - 100 * lead
    level = None
    points = []
    for n, bit in enumerate(bits):
        edge = first + 100 * n
        target = ONE_MW if bit else ZERO_MW
        if edge + LIGHT_EDGE / 2 <= 0:
            level = target
            continue
        if level is None:
            raise BenchError("the light pattern starts after time zero")
        if not points:
            points.append((0.0, level))
        if target != level:
            points.append((edge - LIGHT_EDGE / 2, level))
            points.append((edge + LIGHT_EDGE / 2, target))
            level = target
    return points


def pattern(first, count):
    """count PRBS7 bits from pattern index first."""
    bits = lm.prbs7(first % lm.PRBS7_PERIOD + count)
    return bits[first % lm.PRBS7_PERIOD:]


def bench_bits(settle_cycles):
    """The warm-up pattern for settle_cycles cycles and the lead, then the lead and measured PRBS7 bits."""
    warm = np.array(WARM_PATTERN * (settle_cycles // 2 + 1), dtype=np.int8)
    prbs = pattern(FIRST_MEASURED - LEAD_BITS, LEAD_BITS + MEASURED_BITS + 8)
    return np.concatenate([warm[:4 * settle_cycles + LEAD_BITS], prbs])


def measured_window(settle_cycles):
    """Start of the first measured bit and end of the run, in ps, after settle_cycles cycles of settling."""
    first_ps = CYCLE * settle_cycles + FIRST_EDGE + 100 * LEAD_BITS - SKEW
    return first_ps, first_ps + 100 * MEASURED_BITS + TAIL_PS


def shifted_light(points, time, shift_at, shift_ps):
    """Light that the bench source gives at each time point: its points read at time + shift_ps from
    shift_at on, and at time before."""
    table = np.array(points, dtype=float)
    read = np.where(time >= shift_at, time + shift_ps * PS, time)
    return np.interp(read / PS, table[:, 0], table[:, 1])


def clock_high_at_zero(theta, vcc):
    """Whether phase theta of the bench clocks is high at time zero, where the operating point is solved."""
    high, low = vcc + 0.1, vcc - 0.7
    rise = FIRST_EDGE + 100 * theta // 90
    sides = [sources.clock_points(CYCLE, rise, CLOCK_EDGE, low, high, CYCLE, inverted)[0][1]
             for inverted in (False, True)]
    return sides[0] > sides[1]


def latch_states(conditions, vcc):
    """Starting outputs of the latches that hold at time zero, from the starting values of their inputs: a
    latch holds the decision of its input, zero where the input is balanced. A latch that tracks gets none.
    The outputs are nodes of the matrix, which KLU needs to hold them."""
    states = {}
    for k, theta in enumerate(LATCH_CLOCKS):
        if clock_high_at_zero(theta, vcc):
            continue
        try:
            one = conditions[f"s{k}p"] > conditions[f"s{k}n"]
        except KeyError as missing:
            raise BenchError(f"latch {k} holds at time zero but its input {missing} has no starting value")
        states[f"l{k}p"] = vcc if one else vcc - LATCH_SWING
        states[f"l{k}n"] = vcc - LATCH_SWING if one else vcc
    return states


def code_nodes(code):
    return ["vdd_supply" if (code >> i) & 1 else "0" for i in range(7, -1, -1)]


# ngspice
class Session:
    """One ngspice process in pipe mode, so that a transient can be stopped, altered and resumed."""

    def __init__(self, deck, folder, log_path):
        try:
            self.pipe = kit.Pipe(deck, folder, log_path, "overload-bench-mark")
        except kit.KitError as problem:
            raise BenchError(str(problem))

        # A deck that ngspice refuses still ends its session, so that its counts are tallied
        try:
            self.run([], "reading the deck")
        except BenchError:
            self.close()
            raise

    def run(self, commands, what):
        """Sends commands; returns ngspice's answer, and fails on any error that it reports."""
        try:
            lines = self.pipe.run(commands)
        except kit.KitError as problem:
            raise BenchError(f"{what}: {problem}")
        check_answer(lines, what, self.pipe.log_path)
        return lines

    def cpu(self):
        try:
            return self.pipe.cpu()
        except kit.KitError as problem:
            raise BenchError(str(problem))

    def close(self):
        self.pipe.close()


def check_answer(lines, what, log_path):
    """Raises on an ngspice failure in an answer; a time step failure raises StepError."""
    # A transient that meets its stop condition can still report the last Newton failure that a shorter
    # step recovered from, so doAnalyses lines after a stop are left to the check of the time reached.
    stopped = any("condition met: stop" in line.lower() for line in lines)
    for line in lines:
        lowered = line.lower()
        if "pause requested" in lowered or (stopped and lowered.startswith("doanalyses:")
                                            and "timestep too small" not in lowered):
            continue
        if "timestep too small" in lowered:
            raise StepError(f"{what}: ngspice reported 'timestep too small', see {log_path}")
        for marker in FAILURES + ("doanalyses:",):
            if marker in lowered:
                raise BenchError(f"{what}: ngspice reported '{line.strip()}', see {log_path}")
        if re.match(r"\s*error\b", lowered):
            raise BenchError(f"{what}: ngspice reported '{line.strip()}', see {log_path}")


def read_conditions(path, keep=lambda node: True):
    """Node voltages written by wrnodev."""
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no node voltages to {path}")
    conditions = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
            if match and keep(match.group(1)):
                try:
                    conditions[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{path}: '{line.strip()}' holds no number")
    if len(conditions) < 10:
        raise BenchError(f"{path} holds only {len(conditions)} node voltages")
    return conditions


# DAC code
def dac_deck(corner, header, files):
    """Bias and front end at the average light, with the DAC code set by one source."""
    lines = ["* DAC code at 200 uA", f".include {header}"]
    lines += [f".include {path}" for path in files]
    lines += [
        f".param vdd={corner['vdd']} vcc={corner['vcc']}",
        "vvcc vcc_supply 0 {vcc}",
        "vvdd vdd_supply 0 {vdd}",
        "iref vcc_supply iref 100u",
        "rref vcc_supply iref 1meg",
        f"vlight light 0 {AVERAGE_MW}",
        "xfar light pad vcc_supply 0 far_end",
        "vdark dark 0 0",
        "xfardummy dark dummy vcc_supply 0 far_end",
        "xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc_supply 0 bias",
        "",
        "* code bits from the code source, which sits half way between two codes",
        "* Each bit reaches its gates through 1 us, so that the long-step transient sees no jump when the",
        "* code changes. The gates draw no current, so the bits settle exactly.",
        "vcode code 0 0.5",
    ]
    for i in range(8):
        lines += [f"bcode{i} codesource{i} 0 v={corner['vdd']}*(floor(v(code)/{1 << i})-2*floor(v(code)/{2 << i}))",
                  f"rcode{i} codesource{i} code{i} 1k", f"ccode{i} code{i} 0 1n"]
    lines += ["xfront pad dummy chp chn " + " ".join(f"code{i}" for i in range(7, -1, -1))
              + " vcc_supply vdd_supply 0 ib0 frontend",
              ".options method=gear maxord=1", ".save v(chp) v(chn)", ".end"]
    return "\n".join(lines) + "\n"


def find_dac_code(corner, folder, header, files):
    """The DAC code that the successive approximation of the calibration settles on with 200 uA of light,
    and the front end's node voltages at that code."""
    deck = os.path.join(folder, "dac_code.sp")
    with open(deck, "w") as handle:
        handle.write(dac_deck(corner, header, files))
    result = os.path.join(folder, "prelude.ic")
    if os.path.exists(result):
        os.remove(result)

    # Each code is reached by continuation in one long-step transient: the code source is altered and the
    # transient resumed for CODE_STEPS steps, so that only the first point is solved from scratch. A .dc
    # sweep of the codes fell back to gmin stepping at most points at ss_hot. Should a step fail all the
    # same, the remaining codes each get an operating point of their own.
    session = Session(deck, folder, os.path.join(folder, "dac_code.log"))
    search = {"visits": 0, "continuing": True}

    def offset(code):
        search["visits"] += 1
        if search["continuing"]:
            stop = search["visits"] * CODE_STEPS * CODE_STEP_US
            command = "resume" if search["visits"] > 1 else f"tran {CODE_STEP_US}u {CODE_STOP_US}u"
            commands = [f"alter vcode dc = {code + 0.5}", f"stop when time = {stop}u", command,
                        "let last = length(time) - 1", "let settled = v(chp)[last] - v(chn)[last]",
                        "let before = v(chp)[last - 2] - v(chn)[last - 2]", "print settled before"]
            try:
                values = parse_prints(session.run(commands, f"DAC code {code}"), ("settled", "before"))
            except StepError as problem:
                note(f"{problem}; operating points from here on")
                search["continuing"] = False
                # clear the stop condition, which an operating point would otherwise evaluate without a time
                session.run(["delete all"], "clearing the stop")
            else:
                change = abs(values["settled"] - values["before"])
                if change > CODE_SETTLED:
                    raise BenchError(f"the offset at code {code} still moves by {change * 1e6:.1f} uV")
                return values["settled"]
        commands = [f"alter vcode dc = {code + 0.5}", "op", "let settled = v(chp) - v(chn)", "print settled"]
        return parse_prints(session.run(commands, f"DAC code {code}"), ("settled",))["settled"]

    try:
        code = successive_approximation(offset)
        residual = offset(code)
        session.run(["wrnodev prelude.ic"], "front-end operating point")
    finally:
        session.close()
    front = read_conditions(result, lambda node: not held(node) and not re.match(r"code", node))
    return code, residual, front


def successive_approximation(offset):
    """The calibration's search from the most significant bit, on a function that gives the offset of a code:
    a bit stays set unless the offset with it is on the side of the full-scale code's offset."""
    fullscale = offset(255)
    code = 0
    for i in range(7, -1, -1):
        trial = code | (1 << i)
        if offset(trial) * fullscale <= 0:
            code = trial
    return code


def parse_prints(lines, names):
    """Values of the named vectors from ngspice's print answer (name = value a line)."""
    values = {}
    for line in lines:
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"ngspice printed '{line.strip()}', not a number")
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return values


# Bench deck
def build_deck(corner, header, files, code, stop_ps, conditions, saves, thermal, heat_start):
    vcc = corner["vcc"]
    high = f"{vcc + 0.1:.4f}"
    low = f"{vcc - 0.7:.4f}"
    light = sources.light_lines(light_points(bench_bits(SETTLE_LIMIT), LEAD_BITS))
    if "pwl(time," not in light[0]:
        raise BenchError(f"the light source reads no time: {light[0]}")
    light[0] = light[0].replace("pwl(time,", "pwl(time + 1e-9 * v(shift),")
    lines = ["* Overload of the front end and slices", f".include {header}"]
    lines += [f".include {path}" for path in files]
    lines += [
        f".param vdd={corner['vdd']} vcc={vcc}",
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2",
        "* KLU halves the operating point's gmin stepping on this deck, which runs no .noise",
        ".options klu",
        "",
        "* supplies and reference",
        "vvcc vcc_supply 0 {vcc}",
        "vvdd vdd_supply 0 {vdd}",
        "iref vcc_supply iref 100u",
        "rref vcc_supply iref 1meg",
        "cref vcc_supply iref 0.2p",
        "xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc_supply 0 bias",
        "",
        "* light and the dark dummy",
        "* The light reads its pattern shift ns ahead, so that the measured bits can follow the settling.",
        "vshift shift 0 0",
    ] + light + [
        "xfar light pad vcc_supply 0 far_end",
        "vdark dark 0 0",
        "xfardummy dark dummy vcc_supply 0 far_end",
        "",
        "* front end",
        "xfront pad dummy chp chn " + " ".join(code_nodes(code)) + " vcc_supply vdd_supply 0 ib0 frontend",
        "",
        "* bench clocks and phase buffers",
    ]
    for theta in (0, 90, 180, 270):
        lines += sources.clock_pair(f"p{theta}", f"p{theta}", CYCLE, FIRST_EDGE + 100 * theta // 90, CLOCK_EDGE,
                                    low, high, stop_ps)
        lines.append(f"xck{theta} p{theta}p p{theta}n k{theta}p k{theta}n vcc_supply 0 ib4 clk_buf")
    lines += [
        "",
        "* steered transconductors and common-mode loops",
        "xgma chp chn k270p k270n k0p k0n s0p s0n s2p s2n cmfba vcc_supply 0 ib1 gm_stage",
        "xgmb chp chn k180n k180p k90p k90n s1p s1n s3p s3n cmfbb vcc_supply 0 ib1 gm_stage",
        "xcmfba s0p s0n s2p s2n cmfba vcc_supply 0 ib1 cmfb",
        "xcmfbb s1p s1n s3p s3n cmfbb vcc_supply 0 ib1 cmfb",
        "",
        "* integrators, reset drivers and trims at code 0",
        "xid s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc_supply id_array",
        "xrsta k0p k0n rst0 rst2 vcc_supply 0 ib5 rst_drv",
        "xrstb k90p k90n rst1 rst3 vcc_supply 0 ib5 rst_drv",
    ]
    for k in range(4):
        lines.append(f"xtrim{k} s{k}p s{k}n 0 0 0 0 0 0 0 vdd_supply vcc_supply 0 ib1 trim_dac")
    lines += ["", "* slice latches and their demux loads"]
    for k, clock in enumerate((270, 0, 90, 180)):
        lines.append(f"xlatch{k} s{k}p s{k}n k{clock}p k{clock}n l{k}p l{k}n vcc_supply 0 ib2 cml_latch")
        lines.append(f"cdemux{k}p l{k}p 0 {DEMUX_INPUT}")
        lines.append(f"cdemux{k}n l{k}n 0 {DEMUX_INPUT}")
    lines += [
        "",
        "* holds on the CMFB lines and the HBT thermal nodes",
        "* Each switch opens when its release source goes to 0. Until then the bench moves the thermal holds",
        "* to the rises at which they carry no mean power, the nodes' working values.",
        "vreleaselines releaselines 0 1",
        "vreleaseheat releaseheat 0 1",
        f".model holdswitch sw vt=0.5 vh=0.2 ron={HOLD_OHM} roff=1e12",
    ]
    for loop in LOOPS:
        lines += [f"vhold{loop} hold{loop} 0 {LINE_GUESS}",
                  f"shold{loop} {loop} hold{loop} releaselines 0 holdswitch"]
    for k, (_, node) in enumerate(thermal):
        lines += [f"vheat{k} heat{k} 0 {heat_start[k]:.5f}", f"sheat{k} {node} heat{k} releaseheat 0 holdswitch"]
    lines += ["", "* starting point"]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(conditions.items()) if kit.settable(node)]
    lines += ["* The latches that hold at time zero are held in their states through the operating point. With",
              "* node sets or nothing they solved at their unstable balance, both outputs near VCC - 0.16 V."]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(latch_states(conditions, vcc).items())]
    currents = [f"i(vhold{loop})" for loop in LOOPS] + [f"i(vheat{k})" for k in range(len(thermal))]
    lines += ["", ".save " + " ".join([f"v({node})" for node in saves] + currents), ".end"]
    return "\n".join(lines) + "\n"


def bench_instances(code):
    """Top-level instances of the bench deck as (instance, subcircuit, nodes), for the device list."""
    instances = [
        ("xbias", "bias", ["iref"] + [f"ib{k}" for k in range(8)] + ["vcc_supply", "0"]),
        ("xfar", "far_end", ["light", "pad", "vcc_supply", "0"]),
        ("xfardummy", "far_end", ["dark", "dummy", "vcc_supply", "0"]),
        ("xfront", "frontend", ["pad", "dummy", "chp", "chn"] + code_nodes(code) + ["vcc_supply", "vdd_supply", "0", "ib0"]),
        ("xgma", "gm_stage", "chp chn k270p k270n k0p k0n s0p s0n s2p s2n cmfba vcc_supply 0 ib1".split()),
        ("xgmb", "gm_stage", "chp chn k180n k180p k90p k90n s1p s1n s3p s3n cmfbb vcc_supply 0 ib1".split()),
        ("xcmfba", "cmfb", "s0p s0n s2p s2n cmfba vcc_supply 0 ib1".split()),
        ("xcmfbb", "cmfb", "s1p s1n s3p s3n cmfbb vcc_supply 0 ib1".split()),
        ("xid", "id_array", "s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc_supply".split()),
        ("xrsta", "rst_drv", "k0p k0n rst0 rst2 vcc_supply 0 ib5".split()),
        ("xrstb", "rst_drv", "k90p k90n rst1 rst3 vcc_supply 0 ib5".split()),
    ]
    for theta in (0, 90, 180, 270):
        instances.append((f"xck{theta}", "clk_buf", f"p{theta}p p{theta}n k{theta}p k{theta}n vcc_supply 0 ib4".split()))
    for k in range(4):
        instances.append((f"xtrim{k}", "trim_dac", [f"s{k}p", f"s{k}n"] + ["0"] * 7 + ["vdd_supply", "vcc_supply", "0", "ib1"]))
    for k, clock in enumerate((270, 0, 90, 180)):
        instances.append((f"xlatch{k}", "cml_latch",
                          f"s{k}p s{k}n k{clock}p k{clock}n l{k}p l{k}n vcc_supply 0 ib2".split()))
    return instances


def device_list(files, code):
    subckts = lm.read_subckts(files)
    devices = []
    for instance, subckt, nodes in bench_instances(code):
        devices += lm.flatten_devices(subckts, instance, subckt, nodes)
    return devices


def hbt_sizes(files, code):
    """Emitter count Nx and multiplier m of every npn13G2 in the bench, by device name as the device list gives it."""
    subckts = lm.read_subckts(files)
    widths = {}
    current = None
    for path in files:
        for line in lm._logical_lines(path):
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                current = fields[1].lower()
            elif head == ".ends":
                current = None
            elif current and head.startswith("x") and "npn13g2" in [f.lower() for f in fields]:
                found = {"nx": 1.0, "m": 1.0}
                for key, value in re.findall(r"(?i)\b(nx|m)\s*=\s*([0-9.eE+-]+)", line):
                    found[key.lower()] = float(value)
                widths[(current, head)] = (found["nx"], found["m"])
    sizes = {}

    def walk(path, subckt):
        for instance, _, child in subckts[subckt][1]:
            name = f"{path}.{instance}"
            if child == "npn13g2":
                sizes[name] = widths.get((subckt, instance), (1.0, 1.0))
            elif child in subckts:
                walk(name, child)

    for instance, subckt, _ in bench_instances(code):
        walk(instance, subckt)
    return sizes


def thermal_nodes(devices):
    return [(name, f"{name}.t") for kind, name, _ in devices if kind == "npn"]


def thermal_nodes(devices):
    return [(name, f"{name}.t") for kind, name, _ in devices if kind == "npn"]


# Measurements
def thermal_tau(nx):
    return RTH_UNIT * (4.0 / nx) ** 0.9 * CTH_UNIT * (nx / 4.0) ** 0.95


def thermal_resistance(nx, m=1.0):
    """Resistance of the thermal node of an instance of m devices in parallel to ground, K/W."""
    return RTH_UNIT * (4.0 / nx) ** 0.9 / m


def working_rise(time, rise, start, stop, tau):
    """Mean temperature rise that a device settles to, from a stretch of whole clock cycles of its
    thermal node: the first-order network gives R<P> = <T> + tau (T(stop) - T(start)) / (stop - start)."""
    if stop <= start:
        raise lm.MeasureError("the thermal window is empty")
    if time[0] > start or time[-1] < stop:
        raise lm.MeasureError("the thermal window lies outside the run")
    grid = np.linspace(start, stop, 401)
    values = np.interp(grid, time, rise)
    mean = float(np.mean(values))
    slope = (values[-1] - values[0]) / (stop - start)
    return mean + tau * slope


def cycle_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule on its own points."""
    if stop <= start:
        raise lm.MeasureError("the averaging window is empty")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise lm.MeasureError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    wave = np.interp(grid, time, values)
    if not np.all(np.isfinite(wave)):
        raise lm.MeasureError("the averaged waveform holds non-finite values")
    return float(np.sum((wave[1:] + wave[:-1]) * np.diff(grid)) / 2 / (stop - start))


def largest_rise(raw, nodes, start=0.0):
    """Largest thermal node value from time start on: (kelvin, device)."""
    keep = raw["time"] >= start
    best = (-np.inf, None)
    for name, node in nodes:
        values = lm.vector(raw, node)[keep]
        if len(values) == 0:
            raise lm.MeasureError("no time point after the start")
        peak = float(np.max(values))
        if peak > best[0]:
            best = (peak, name)
    if best[1] is None:
        raise lm.MeasureError("no thermal node to read")
    return best


def worse_margin(runs):
    """The run with the least margin."""
    if not runs:
        raise lm.MeasureError("no run to compare")
    return min(runs, key=lambda run: run["margin"])


def held(node):
    """Nodes that take no starting value: those that a source drives, and the far end's, whose bond-wire
    inductors carry the photocurrent of the moment, which a starting point cannot hold."""
    return (node in ("vcc_supply", "vdd_supply", "light", "dark", "iref") or node.endswith("_src")
            or node.startswith(("xfar.", "xfardummy.")))


def cycle_drifts(time, values, end, count=2):
    """Change of a line over each of the last count clock cycles that end at end."""
    if end - count * CYCLE * PS < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise lm.MeasureError(f"the run holds no {count} cycles before {end * 1e9:.3f} ns")
    edges = [end - (count - n) * CYCLE * PS for n in range(count + 1)]
    levels = lm.sample(time, values, edges)
    return [float(levels[n + 1] - levels[n]) for n in range(count)]


def current_vector(raw, source):
    """Branch current of a voltage source, under either name that ngspice writes."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in raw:
            return lm.vector(raw, name)
    raise lm.MeasureError(f"the run holds no current of {source}")


# Bench run
class Bench:
    """The bench transient of one run in one ngspice session: held start, release, settling, measured bits."""

    def __init__(self, corner, folder, label, thermal, sizes, step_ps, heat_start):
        self.corner = corner
        self.folder = folder
        self.label = label
        self.thermal = thermal
        self.heat_start = heat_start
        self.resistance = [thermal_resistance(*sizes[name]) for name, _ in thermal]
        self.step_ps = step_ps
        self.session = None
        self.cpu = {}

    def start(self, deck):
        path = os.path.join(self.folder, f"{self.label}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        self.session = Session(path, self.folder, os.path.join(self.folder, f"{self.label}.log"))
        self.mark = self.session.cpu()

    def clock(self, part):
        now = self.session.cpu()
        self.cpu[part] = self.cpu.get(part, 0.0) + now - self.mark
        self.mark = now

    def advance(self, stop_ps, what, first=False):
        command = f"tran {self.step_ps}p {self.stop_ps}p" if first else "resume"
        self.session.run([f"stop when time = {stop_ps}p", command], what)

    def probe(self, vectors, reached_ps, what):
        path = os.path.join(self.folder, f"{self.label}_probe.raw")
        if os.path.exists(path):
            os.remove(path)
        self.session.run([f"write {os.path.basename(path)} " + " ".join(vectors)], what)
        raw = lm.read_raw(path)
        if abs(raw["time"][-1] - reached_ps * PS) > 0.01 * PS:
            raise BenchError(f"{what}: the transient stopped at {raw['time'][-1] * 1e9:.4f} ns, "
                             f"not {reached_ps / 1000:.4f} ns")
        return raw

    def run(self, deck, stop_ps):
        self.stop_ps = stop_ps
        heat = np.array(self.heat_start)
        self.start(deck)
        try:
            # hold the lines and thermal nodes while the bench leaves its operating point
            now = LINE_HOLD_CYCLES * CYCLE
            self.advance(now, f"{self.label}: operating point and first cycles", first=True)
            self.clock("operating point and first cycles")
            note(f"{self.label}: operating point in {operating_iterations(self.session, self.label)} Newton iterations")
            raw = self.probe([f"v({loop})" for loop in LOOPS], now, f"{self.label}: CMFB lines")
            self.check_release(raw, now * PS)
            self.session.run(["alter vreleaselines dc = 0"], f"{self.label}: line release")

            # Move each thermal hold to the rise at which it carries no mean power, then release. A hold
            # that moves charges its node's capacitance through the switch, so each later cycle of power
            # is read from HEAT_DELAY after the move.
            for evaluation in range(1, HEAT_LIMIT + 1):
                powers = self.powers(now, f"{self.label}: thermal evaluation {evaluation}")
                steps = powers * np.array(self.resistance)
                note(f"{self.label}: thermal evaluation {evaluation}: nodes off by up to "
                     f"{np.max(np.abs(steps)):.2f} K at {self.thermal[int(np.argmax(np.abs(steps)))][0]}")
                if np.max(np.abs(steps)) < HEAT_TOLERANCE:
                    break
                if evaluation == HEAT_LIMIT:
                    raise BenchError(f"{self.label}: the thermal nodes still moved by {np.max(np.abs(steps)):.2f} K "
                                     f"after {HEAT_LIMIT} evaluations")
                heat = heat + steps
                self.session.run([f"alter vheat{k} dc = {value:.5f}" for k, value in enumerate(heat)],
                                 f"{self.label}: thermal holds")
                now += HEAT_DELAY + HEAT_CYCLES * CYCLE
                self.advance(now, f"{self.label}: thermal evaluation {evaluation + 1}")
            self.session.run(["alter vreleaseheat dc = 0"], f"{self.label}: thermal release")
            self.clock("thermal holds")
            released = now

            # settle the lines, judged over each of the last two cycles at an even count
            cycles = -(-now // CYCLE) + 2
            cycles += cycles % 2
            while True:
                if cycles > SETTLE_LIMIT:
                    raise BenchError(f"{self.label}: the CMFB lines have not settled in {SETTLE_LIMIT} cycles")
                self.advance(cycles * CYCLE, f"{self.label}: settling")
                raw = self.probe([f"v({loop})" for loop in LOOPS], cycles * CYCLE, f"{self.label}: CMFB lines")
                drifts = {loop: cycle_drifts(raw["time"], lm.vector(raw, loop), cycles * CYCLE * PS)
                          for loop in LOOPS}
                if all(abs(drift) < CMFB_TOLERANCE for values in drifts.values() for drift in values):
                    break
                cycles += 2
            self.clock("settling")
            note(f"{self.label}: CMFB lines " + ", ".join(
                f"{lm.sample(raw['time'], lm.vector(raw, loop), cycles * CYCLE * PS):.4f} V moving "
                + " and ".join(f"{drift * 1000:+.2f}" for drift in drifts[loop]) + " mV a cycle" for loop in LOOPS)
                + f" after {cycles} cycles, the lines free from cycle {LINE_HOLD_CYCLES} and the thermal nodes "
                f"from {released / 1000:.2f} ns")

            # shift the light to the lead and measured bits
            shift_ps = CYCLE * (SETTLE_LIMIT - cycles)
            first_ps, end_ps = measured_window(cycles)
            self.session.run([f"alter vshift dc = {shift_ps / 1000:.4f}"], f"{self.label}: light shift")
            self.advance(end_ps, f"{self.label}: measured bits")
            final = os.path.join(self.folder, f"{self.label}.raw")
            if os.path.exists(final):
                os.remove(final)
            self.session.run([f"write {os.path.basename(final)}"], f"{self.label}: writing the run")
            self.clock("measured bits")
        finally:
            self.session.close()
        raw = lm.read_raw(final)
        if raw["time"][-1] < end_ps * PS * 0.999:
            raise BenchError(f"{self.label}: the transient ended at {raw['time'][-1] * 1e9:.3f} ns, "
                             f"not {end_ps / 1000:.3f} ns")
        return raw, dict(release=released * PS, settled=cycles, shift_at=cycles * CYCLE * PS, shift_ps=shift_ps,
                         first=first_ps * PS, end=end_ps * PS)

    def powers(self, now, what):
        """Mean power into each held thermal node over the last period of the warm-up light."""
        raw = self.probe([f"i(vheat{k})" for k in range(len(self.thermal))], now, what)
        window = ((now - HEAT_CYCLES * CYCLE) * PS, now * PS)
        return np.array([cycle_mean(raw["time"], current_vector(raw, f"vheat{k}"), *window)
                         for k in range(len(self.thermal))])

    def check_release(self, raw, at):
        """The lines must sit at their hold level when they are released."""
        for loop in LOOPS:
            value = float(lm.sample(raw["time"], lm.vector(raw, loop), at))
            if abs(value - LINE_GUESS) > START_TOLERANCE:
                raise BenchError(f"{self.label}: {loop} sits at {value:.4f} V, not at its hold {LINE_GUESS} V")


def operating_iterations(session, what):
    """Newton iterations of a session so far outside the transient's time points, which are the operating
    point's where one transient has run."""
    text = "\n".join(session.run([kit.RUSAGE], f"{what}: counts"))
    found = {label: re.findall(rf"^\s*{label} iterations\s*=\s*(\d+)\s*$", text, flags=re.M)
             for label in ("Total", "Transient")}
    if not all(found.values()):
        raise BenchError(f"{what}: ngspice printed no iteration counts")
    return int(found["Total"][-1]) - int(found["Transient"][-1])


def run_corner(corner, folder, header, files, devices, sizes, label):
    """One overload run at one temperature: DAC code and front-end operating point, then the bench."""
    before = child_cpu()
    code, residual, front = find_dac_code(corner, folder, header, files)
    code_cpu = child_cpu() - before
    note(f"{label}: DAC code {code} cancels the average, Cherry-Hooper offset {residual * 1000:.1f} mV, "
         f"{code_cpu:.1f} CPU s")
    vcc = corner["vcc"]
    thermal = thermal_nodes(devices)
    state = {**front, "s0p": vcc, "s0n": vcc, "s1p": vcc, "s1n": vcc,
             "s3p": vcc - 0.17, "s3n": vcc - 0.17, "s2p": vcc - 0.35, "s2n": vcc - 0.35}
    _, stop_ps = measured_window(SETTLE_LIMIT)

    # Start the front end's thermal holds at its operating point and the rest at zero. Those nodes get no
    # .ic, which would fight the holds.
    heat_start = [state.pop(node, 0.0) for _, node in thermal]
    saves = sorted({node for _, _, nodes in devices for node in nodes if node not in ("0", "gnd")}
                   | {node for _, node in thermal} | set(LOOPS) | {"chp", "chn", "light", "shift"})

    # ngspice stops with "timestep too small" now and then, with self-heating when a Newton step at a
    # clock edge drives a thermal node to NaN, so each attempt that follows takes shorter steps.
    for number, step_ps in enumerate(RUN_STEPS):
        bench = Bench(corner, folder, label, thermal, sizes, step_ps, heat_start)
        deck = build_deck(corner, header, files, code, stop_ps, state, saves, thermal, heat_start)
        try:
            raw, timing = bench.run(deck, stop_ps)
            break
        except StepError as problem:
            if number == len(RUN_STEPS) - 1:
                raise
            note(f"{problem}; run again with steps up to {RUN_STEPS[number + 1]} ps")
    note(f"{label}: CPU s " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in
                                          [("DAC code", code_cpu)] + list(bench.cpu.items())))
    return measure(raw, timing, devices, thermal, sizes, label)


def measure(raw, timing, devices, thermal, sizes, label):
    """Least margin and largest rise over the measured bits."""
    time = raw["time"]
    first = timing["first"]
    points = light_points(bench_bits(SETTLE_LIMIT), LEAD_BITS)
    expected = shifted_light(points, time, timing["shift_at"], timing["shift_ps"])
    error = float(np.max(np.abs(lm.vector(raw, "light") - expected)))
    if error > 1e-3:
        raise BenchError(f"{label}: the light departs from its pattern by {error:.4f} mW")

    moved = max(abs(float(lm.sample(time, lm.vector(raw, node), first)
                          - lm.sample(time, lm.vector(raw, node), timing["release"])))
                for _, node in thermal)
    note(f"{label}: thermal nodes moved up to {moved:.2f} K from their working values during settling")
    margin, device, limit = lm.soa_margin(raw, devices, start=first)
    peak, peaked = largest_rise(raw, thermal, start=first)

    # A thermal node still short of its working value after settling is taken at the mean it settles to.
    stop = first + 100 * MEASURED_BITS * PS
    heat, hottest = peak, peaked
    for name, node in thermal:
        rise = working_rise(time, lm.vector(raw, node), first, stop, thermal_tau(sizes[name][0]))
        if rise > heat:
            heat, hottest = rise, name
    note(f"{label}: largest thermal node {peak:.2f} K at {peaked} over the measured bits, "
         f"largest working rise {heat:.2f} K at {hottest}")
    note(f"{label}: least margin {margin * 1000:.1f} mV at {device} ({limit}), "
         f"hottest HBT {hottest} {heat:.2f} K, over {len(devices)} devices")
    return dict(label=label, margin=margin, device=device, limit=limit, heat=heat, hottest=hottest)


# Start points
START_PS = 20


def solved(session, commands, what):
    """Whether ngspice answers the commands without a failure; a failure is noted."""
    try:
        session.run(commands, what)
    except BenchError as problem:
        note(f"{problem}")
        return False
    return True


def session_iterations(session, what):
    text = "\n".join(session.run([kit.RUSAGE], what))
    counts = kit.session_counts(text)
    if counts is None:
        raise BenchError(f"{what}: ngspice printed no iteration count")
    return counts["iterations"]


def start_points(folder, corner, report):
    """Solves the bench's operating points from scratch at 200 uA: the DAC deck (bias and front end, with no
    bistable path) at the code that the calibration's search finds, and the bench deck's transient operating
    point at that code, with its holds and latch states. corner holds name, temp, vdd, vcc, header (or
    None) and netlists (or none for the schematics). Each point is reported through report as it ends.
    Returns one dict a point with deck, light_ua, code, converged, iterations and cpu_s."""
    os.makedirs(folder, exist_ok=True)
    kit.write_spiceinit(folder, keep=True)
    header = corner.get("header") or kit.write_header(folder, corner["name"], conditions=True)
    cells = corner.get("netlists") or [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in bench_cells()]
    parents = [os.path.join(ROOT, "circuits", "frontend.spice"), os.path.join(ROOT, "benches", "far_end.spice")]
    files = [joined_netlist(cells, folder)] + parents
    light_ua = AVERAGE_MW * 0.5e3
    results = []

    def record(deck, code, converged, iterations, cpu):
        result = dict(deck=deck, light_ua=light_ua, code=code, converged=converged, iterations=iterations,
                      cpu_s=cpu)
        report(result)
        results.append(result)

    # The lane's DAC transfer gave code 191 against this search's 192 at ff_cold, so the bench searches
    code, _, _ = find_dac_code(corner, folder, header, files)

    # DAC deck at that code, from scratch in a session of its own
    deck = os.path.join(folder, "dac_start.sp")
    with open(deck, "w") as handle:
        handle.write(dac_deck(corner, header, files))
    result_path = os.path.join(folder, "dac_start.ic")
    if os.path.exists(result_path):
        os.remove(result_path)
    session = Session(deck, folder, os.path.join(folder, "dac_start.log"))
    try:
        cpu = session.cpu()
        converged = solved(session, [f"alter vcode dc = {code + 0.5}", "op", "wrnodev dac_start.ic"],
                           f"DAC start at code {code}")
        record("overload_dac", code, converged, session_iterations(session, "DAC start"), session.cpu() - cpu)
    finally:
        session.close()
    if not converged:
        record("overload", code, False, 0, 0.0)
        return results
    front = read_conditions(result_path, lambda node: not held(node) and not re.match(r"code", node))

    # Solve the bench deck's operating point and run its first 20 ps, the lines and thermal nodes held
    devices = device_list(files, code)
    thermal = thermal_nodes(devices)
    vcc = corner["vcc"]
    state = {**front, "s0p": vcc, "s0n": vcc, "s1p": vcc, "s1n": vcc,
             "s3p": vcc - 0.17, "s3n": vcc - 0.17, "s2p": vcc - 0.35, "s2n": vcc - 0.35}
    heat_start = [state.pop(node, 0.0) for _, node in thermal]
    step_ps = RUN_STEPS[0]
    deck = os.path.join(folder, "overload_start.sp")
    with open(deck, "w") as handle:
        handle.write(build_deck(corner, header, files, code, CYCLE, state, ["chp", "chn"], thermal, heat_start))
    session = Session(deck, folder, os.path.join(folder, "overload_start.log"))
    try:
        cpu = session.cpu()
        converged = solved(session, [f"stop when time = {START_PS}p", f"tran {step_ps}p {CYCLE}p"],
                           f"bench start at code {code}")
        record("overload", code, converged, operating_iterations(session, "bench start"), session.cpu() - cpu)
    finally:
        session.close()
    return results


def main():
    parser = argparse.ArgumentParser(description="front end and slices at 200 uA average and 400 uApp")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--header", default=None, help="own model header (crossed corners)")
    parser.add_argument("--name", default=None, help="name of the own corner")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vcc", type=float, default=None)
    parser.add_argument("--hot", action="store_true", help="repeat at 105 C with the same supplies")
    args = parser.parse_args()

    signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    corner = corner_settings(args)
    folder = os.environ.get("SIGNOFF_DIR") if signoff else args.dir
    if not folder:
        fail("give a run folder with --dir")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    started = child_cpu()

    try:
        if signoff:
            cells = [os.environ["SIGNOFF_NETLIST"]]
            header = corner["header"]
        else:
            cells = [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in bench_cells()]
            header = corner["header"] or kit.write_header(folder, args.corner, conditions=True)
            kit.write_spiceinit(folder)
        # The blocks carry selft=0 because long lane transients stall with self-heating. This bench turns it
        # on in its own copy.
        netlist = joined_netlist(cells, folder)
        parents = [os.path.join(ROOT, "circuits", "frontend.spice"), os.path.join(ROOT, "benches", "far_end.spice")]
        files = [netlist] + parents
        devices = device_list(files, 0)
        sizes = hbt_sizes(files, 0)
        runs = [run_corner(corner, folder, header, files, devices, sizes, corner["name"])]
        if corner["name"] == "ff_cold" or args.hot:
            hot = dict(corner, temp=HOT_TEMP)
            hot_header = header_at(header, folder, HOT_TEMP)
            runs.append(run_corner(hot, folder, hot_header, files, devices, sizes, f"{corner['name']}_{HOT_TEMP}c"))
        worst = worse_margin(runs)
        hottest = max(runs, key=lambda run: run["heat"])
    except (BenchError, lm.MeasureError) as problem:
        fail(str(problem))

    print(f"least margin at {worst['device']} ({worst['limit']}), run {worst['label']}", file=sys.stderr)
    if len(runs) > 1:
        note("margins " + ", ".join(f"{run['label']} {run['margin'] * 1000:.1f} mV" for run in runs)
             + f", the smaller ({worst['label']}) is printed")
    note(f"largest junction temperature rise {hottest['heat']:.2f} K at {hottest['hottest']}, run {hottest['label']}")
    print(f"soa_margin_mv = {worst['margin'] * 1000:.4g}")
    print(f"heating_k = {hottest['heat']:.4g}")
    print(f"cpu_s = {child_cpu() - started:.4g}")
    print("\n".join(kit.count_lines()))


if __name__ == "__main__":
    main()
