#!/usr/bin/env python3
"""Overload bench"""

import argparse
import os
import re
import resource
import subprocess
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
START_CYCLES = 2
SETTLE_CYCLES = 60
WARM_PATTERN = [1, 1, 0, 1, 0, 0, 1, 0]
CMFB_TOLERANCE = 0.002
START_TOLERANCE = 0.005
START_ATTEMPTS = ((True, 5), (False, 5))
RUN_ATTEMPTS = ((False, 2), (False, 1), (False, 0.5))

HOT_TEMP = 105
TAIL_PS = 400

# npn13G2 thermal network of the kit: rth = 3.26 kK/W (4/Nx)^0.9, cth = 1.6 pF (Nx/4)^0.95
RTH_UNIT = 3.26e3
CTH_UNIT = 1.6e-12


# Each latch output carries one cml_demux input, 17 fF a side in an .ac of the demux driven differentially at tt.
DEMUX_INPUT = "17f"

class BenchError(Exception):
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


# Netlists with and without self-heating
def joined_netlists(source_files, folder):
    """Joins the cell files into two netlists, with selft=1 and with selft=0 on every npn13G2."""
    parts = []
    for path in source_files:
        if not os.path.exists(path):
            fail(f"{path} is missing")
        with open(path) as handle:
            parts.append(handle.read())
    text = "\n".join(parts)
    paths = []
    for on in (True, False):
        changed, count = set_self_heating(text, on)
        path = os.path.join(folder, "cells_selft.spice" if on else "cells_cold.spice")
        with open(path, "w") as handle:
            handle.write(changed)
        paths.append(path)
    note(f"self-heating set in {count} npn13G2 instance lines")
    return paths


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


def code_nodes(code):
    return ["vdd_supply" if (code >> i) & 1 else "0" for i in range(7, -1, -1)]


# DAC code
def find_dac_code(corner, folder, header, files):
    """Successive approximation of the DAC code on the front end's operating point with 200 uA of light,
    as the DC loop settles it: the largest code whose offset is not on the side of the full-scale code."""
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
    ]
    lines += [f"vcode{i} code{i} 0 0" for i in range(8)]
    lines += ["xfront pad dummy chp chn " + " ".join(f"code{i}" for i in range(7, -1, -1))
              + " vcc_supply vdd_supply 0 ib0 frontend"]
    lines += [".control"]
    lines += [f"alter vcode{i} dc = {corner['vdd']}" for i in range(8)]
    lines += ["op", "let fullscale = v(chp) - v(chn)", "echo \"code_step 255 = $&fullscale\"",
              "set fullscale = \"$&fullscale\""]
    lines += [f"alter vcode{i} dc = 0" for i in range(8)]
    for i in range(7, -1, -1):
        lines += [
            f"alter vcode{i} dc = {corner['vdd']}",
            "op",
            "let offset = v(chp) - v(chn)",
            f"echo \"code_step {1 << i} = $&offset\"",
            "let product = offset * $fullscale",
            "if product > 0",
            f"  alter vcode{i} dc = 0",
            "end",
        ]
    lines += ["op", "let final = v(chp) - v(chn)", "echo \"code_final = $&final\""]
    for i in range(8):
        lines += [f"let level = v(code{i})", f"echo \"code_bit{i} = $&level\""]
    lines += [".endc", ".end"]
    deck = os.path.join(folder, "dac_code.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    text = run_ngspice(folder, deck, os.path.join(folder, "dac_code.log"))
    return parse_code(text, corner["vdd"])


def parse_code(text, vdd):
    """The code from the echoed bit levels of the search deck."""
    bits = {}
    for match in re.finditer(r"(?m)^code_bit(\d) = (\S+)", text):
        try:
            bits[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise BenchError(f"code bit {match.group(1)} is not a number: {match.group(2)}")
    if sorted(bits) != list(range(8)):
        raise BenchError("the DAC code search printed no complete code")
    code = 0
    for i, level in bits.items():
        if abs(level - vdd) < 0.01 * vdd:
            code |= 1 << i
        elif abs(level) > 0.01 * vdd:
            raise BenchError(f"code bit {i} sits at {level} V, neither rail")
    final = re.search(r"(?m)^code_final = (\S+)", text)
    if not final:
        raise BenchError("the DAC code search printed no final offset")
    return code, float(final.group(1))


# Front-end operating point
def prelude(corner, folder, header, files, code):
    """Operating point of the bias and the front end at the average light, whose node voltages start the
    run, because the DAC reference takes tens of nanoseconds to charge."""
    lines = ["* Overload front-end starting point", f".include {header}"]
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
        "xfront pad dummy chp chn " + " ".join(code_nodes(code)) + " vcc_supply vdd_supply 0 ib0 frontend",
        ".control", "op", "wrnodev prelude.ic", ".endc", ".end",
    ]
    deck = os.path.join(folder, "prelude.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = os.path.join(folder, "prelude.ic")
    if os.path.exists(result):
        os.remove(result)
    run_ngspice(folder, deck, os.path.join(folder, "prelude.log"))
    if not os.path.exists(result):
        raise BenchError(f"the front-end operating point wrote no node voltages, see {folder}/prelude.log")
    conditions = {}
    with open(result) as handle:
        for line in handle:
            match = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
            if match and match.group(1) not in ("vcc_supply", "vdd_supply", "light", "dark", "iref"):
                conditions[match.group(1)] = float(match.group(2))
    if len(conditions) < 10:
        raise BenchError(f"the front-end operating point gave only {len(conditions)} node voltages")
    return conditions


# Bench deck
def build_deck(corner, header, files, code, bits, stop_ps, conditions, saves, label, transient_op, step_ps):
    vcc = corner["vcc"]
    high = f"{vcc + 0.1:.4f}"
    low = f"{vcc - 0.7:.4f}"
    lines = ["* Overload of the front end and slices", f".include {header}"]
    lines += [f".include {path}" for path in files]
    lines += [
        f".param vdd={corner['vdd']} vcc={vcc}",
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2",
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
    ] + sources.light_lines(light_points(bits, LEAD_BITS)) + [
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
    lines += ["", "* starting point"]
    lines += [f".ic v({node})={value:.6g}" for node, value in sorted(conditions.items()) if kit.settable(node)]
    lines += [
        "",
        f".tran {step_ps}p {stop_ps:.0f}p",
        ".save " + " ".join(f"v({node})" for node in saves),
        ".control",
    ]
    # The first segment starts from ngspice's transient operating point where it can, because gmin
    # stepping takes four times as long on this deck. Later segments start where the one before ended.
    if transient_op:
        lines.append("optran 0 0 0 10p 8n 0")
    lines += ["run", f"write {label}.raw", f"wrnodev {label}.ic", ".endc", ".end"]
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
    """Emitter count Nx of every npn13G2 in the bench, by device name as the device list gives it."""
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
                nx = 1.0
                for field in fields:
                    key, _, value = field.partition("=")
                    if key.lower() == "nx":
                        nx = float(value)
                widths[(current, head)] = nx
    sizes = {}

    def walk(path, subckt):
        for instance, _, child in subckts[subckt][1]:
            name = f"{path}.{instance}"
            if child == "npn13g2":
                sizes[name] = widths.get((subckt, instance), 1.0)
            elif child in subckts:
                walk(name, child)

    for instance, subckt, _ in bench_instances(code):
        walk(instance, subckt)
    return sizes


def thermal_nodes(devices):
    return [(name, f"{name}.t") for kind, name, _ in devices if kind == "npn"]


# Measurements
def thermal_tau(nx):
    return RTH_UNIT * (4.0 / nx) ** 0.9 * CTH_UNIT * (nx / 4.0) ** 0.95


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


# ngspice
def run_ngspice(folder, deck, log_path):
    """Runs one deck in the run folder; returns what ngspice wrote to its standard output."""
    before = child_cpu()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, errors="replace")
    with open(log_path, "w") as log:
        log.write(result.stdout + "\n" + result.stderr)
    note(f"{os.path.basename(deck)} ran in {child_cpu() - before:.1f} CPU s")
    text = result.stdout + "\n" + result.stderr
    lowered = text.lower()
    for marker in ("timestep too small", "simulation(s) aborted", "doanalyses: ", "fatal error",
                   "could not find a valid modelname", "unknown subckt"):
        if marker in lowered:
            raise BenchError(f"ngspice reported '{marker}', see {log_path}")
    garbled = re.search(r"(?im)^\s*error\b.*$", text)
    if garbled:
        raise BenchError(f"ngspice reported '{garbled.group(0).strip()}', see {log_path}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}:\n" + text[-1500:])
    return result.stdout


def simulate(corner, folder, header, files, code, conditions, bits, stop_ps, saves, label, attempts=RUN_ATTEMPTS):
    """One transient; returns its raw file and the node voltages where it ended."""
    deck_path = os.path.join(folder, f"{label}.sp")
    raw_path = os.path.join(folder, f"{label}.raw")
    end_path = os.path.join(folder, f"{label}.ic")

    # ngspice stops with "timestep too small" now and then: at the first time point after its transient
    # operating point, and with self-heating when a Newton step at a clock edge drives a thermal node to
    # NaN. Each attempt that follows starts another way or takes shorter steps.
    for number, (transient_op, step_ps) in enumerate(attempts):
        deck = build_deck(corner, header, files, code, bits, stop_ps, conditions, saves, label, transient_op, step_ps)
        with open(deck_path, "w") as handle:
            handle.write(deck)
        for path in (raw_path, end_path):
            if os.path.exists(path):
                os.remove(path)
        try:
            run_ngspice(folder, deck_path, os.path.join(folder, f"{label}.log"))
            break
        except BenchError as problem:
            if "timestep too small" not in str(problem) or number == len(attempts) - 1:
                raise
            start = "a transient operating point" if transient_op else "an operating point"
            note(f"{label}: timestep too small from {start} with steps up to {step_ps} ps, run again")
    raw = lm.read_raw(raw_path)
    if raw["time"][-1] < stop_ps * PS * 0.999:
        raise BenchError(f"{label}: the transient ended at {raw['time'][-1] * 1e9:.3f} ns, not {stop_ps / 1000:.3f} ns")
    return raw, read_conditions(end_path)


def read_conditions(path):
    """Node voltages written by wrnodev."""
    if not os.path.exists(path):
        raise BenchError(f"ngspice wrote no node voltages to {path}")
    conditions = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
            if match:
                try:
                    conditions[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{path}: '{line.strip()}' holds no number")
    if len(conditions) < 10:
        raise BenchError(f"{path} holds only {len(conditions)} node voltages")
    return conditions


def held(node):
    """Nodes that take no starting value: those that a source drives, and the far end's, whose bond-wire
    inductors carry the photocurrent of the moment, which a starting point cannot hold."""
    return (node in ("vcc_supply", "vdd_supply", "light", "dark", "iref") or node.endswith("_src")
            or node.startswith(("xfar.", "xfardummy.")))


def last_cycle_drift(time, values):
    """Change of a line over the last clock cycle of a segment, after the first cycle has settled the rest."""
    end = time[-1]
    if end - time[0] < 2 * CYCLE * PS:
        raise lm.MeasureError("the run is shorter than two clock cycles")
    return float(lm.sample(time, values, end) - lm.sample(time, values, end - CYCLE * PS))


def run_corner(corner, folder, header, files, cold_files, devices, sizes, label):
    """One overload run at one temperature: DAC code, front-end operating point, warm-up, measured run."""
    code, residual = find_dac_code(corner, folder, header, files)
    note(f"{label}: DAC code {code} cancels the average, Cherry-Hooper offset {residual * 1000:.1f} mV")
    front = prelude(corner, folder, header, files, code)
    vcc = corner["vcc"]
    thermal = thermal_nodes(devices)
    loops = ["cmfba", "cmfbb"]
    state = {**front, "s0p": vcc, "s0n": vcc, "s1p": vcc, "s1n": vcc,
             "s3p": vcc - 0.17, "s3n": vcc - 0.17, "s2p": vcc - 0.35, "s2n": vcc - 0.35}
    saves = loops + [node for _, node in thermal]

    # The warm-up light repeats every two cycles, so that each run takes up exactly where the one before
    # ended, with every node except the far end's started from the state where that run stopped.
    warm_bits = np.array(WARM_PATTERN * (2 * SETTLE_CYCLES), dtype=np.int8)

    # start without self-heating, because the transient operating point fails with it at ss_cold
    raw, end = simulate(corner, folder, header, cold_files, code, state, warm_bits, CYCLE * START_CYCLES, loops,
                        f"{label}_start", START_ATTEMPTS)
    state = {**{node: value for node, value in end.items() if not held(node)}, **front}

    # heat every HBT from zero and set its thermal node to the mean that its network settles to
    for _, node in thermal:
        state[node] = 0.0
    raw, end = simulate(corner, folder, header, files, code, state, warm_bits, CYCLE * START_CYCLES, saves,
                        f"{label}_heat")
    time = raw["time"]
    state = {node: value for node, value in end.items() if not held(node)}
    for name, node in thermal:
        state[node] = working_rise(time, lm.vector(raw, node), 0.0, time[-1], thermal_tau(sizes[name]))

    # settle the CMFB lines and run the measured bits in one transient, because a restart with the lines
    # near their working value kicks them by hundreds of millivolts
    first_ps = CYCLE * SETTLE_CYCLES + FIRST_EDGE + 100 * LEAD_BITS - SKEW
    stop_ps = first_ps + 100 * MEASURED_BITS + TAIL_PS
    prbs = pattern(FIRST_MEASURED - LEAD_BITS, LEAD_BITS + MEASURED_BITS + 8)
    bits = np.concatenate([warm_bits[:4 * SETTLE_CYCLES + LEAD_BITS], prbs])
    saves = sorted({node for _, _, nodes in devices for node in nodes if node not in ("0", "gnd")}
                   | {node for _, node in thermal} | set(loops) | {"chp", "chn", "light"})
    raw, _ = simulate(corner, folder, header, files, code, state, bits, stop_ps, saves, label)
    time = raw["time"]
    for node in loops + [node for _, node in thermal]:
        at_zero = float(lm.vector(raw, node)[0])
        if abs(at_zero - state[node]) > START_TOLERANCE:
            raise BenchError(f"{label}: {node} starts at {at_zero:.4f}, not at {state[node]:.4f}")

    # judge the CMFB lines over the last settling cycle
    start = time[np.searchsorted(time, CYCLE * SETTLE_CYCLES * PS)]
    window = time <= start
    drifts = {node: last_cycle_drift(time[window], lm.vector(raw, node)[window]) for node in loops}
    note(f"{label}: CMFB lines " + ", ".join(
        f"{lm.sample(time, lm.vector(raw, node), start):.4f} V moving {drifts[node] * 1000:+.1f} mV a cycle"
        for node in loops) + f" after {SETTLE_CYCLES * CYCLE / 1000:.1f} ns")
    if any(abs(drift) > CMFB_TOLERANCE for drift in drifts.values()):
        raise BenchError(f"{label}: the CMFB lines have not settled before the measured bits")
    moved = max(abs(float(lm.sample(time, lm.vector(raw, node), first_ps * PS) - lm.vector(raw, node)[0]))
                for _, node in thermal)
    note(f"{label}: thermal nodes moved up to {moved:.2f} K from their working values during settling")
    margin, device, limit = lm.soa_margin(raw, devices, start=first_ps * PS)
    peak, peaked = largest_rise(raw, thermal, start=first_ps * PS)

    # A thermal node still short of its working value after settling is taken at the mean it settles to.
    stop = (first_ps + 100 * MEASURED_BITS) * PS
    heat, hottest = peak, peaked
    for name, node in thermal:
        rise = working_rise(time, lm.vector(raw, node), first_ps * PS, stop, thermal_tau(sizes[name]))
        if rise > heat:
            heat, hottest = rise, name
    note(f"{label}: largest thermal node {peak:.2f} K at {peaked} over the measured bits, "
         f"largest working rise {heat:.2f} K at {hottest}")
    note(f"{label}: least margin {margin * 1000:.1f} mV at {device} ({limit}), "
         f"hottest HBT {hottest} {heat:.2f} K, over {len(devices)} devices")
    return dict(label=label, margin=margin, device=device, limit=limit, heat=heat, hottest=hottest)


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
            sources = [os.environ["SIGNOFF_NETLIST"]]
            header = corner["header"]
        else:
            sources = [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in bench_cells()]
            header = corner["header"] or kit.write_header(folder, args.corner, conditions=True)
            kit.write_spiceinit(folder)
        # The blocks carry selft=0 because long lane transients stall with self-heating. This bench turns it
        # on in its own copy, and keeps a copy without it for its first 0.8 ns only, whose transient
        # operating point fails with the thermal nodes at ss_cold.
        hot_netlist, cold_netlist = joined_netlists(sources, folder)
        parents = [os.path.join(ROOT, "circuits", "frontend.spice"), os.path.join(ROOT, "benches", "far_end.spice")]
        files = [hot_netlist] + parents
        cold_files = [cold_netlist] + parents
        devices = device_list(files, 0)
        sizes = hbt_sizes(files, 0)
        runs = [run_corner(corner, folder, header, files, cold_files, devices, sizes, corner["name"])]
        if corner["name"] == "ff_cold" or args.hot:
            hot = dict(corner, temp=HOT_TEMP)
            hot_header = header_at(header, folder, HOT_TEMP)
            runs.append(run_corner(hot, folder, hot_header, files, cold_files, devices,
                                   sizes, f"{corner['name']}_{HOT_TEMP}c"))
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


if __name__ == "__main__":
    main()
