#!/usr/bin/env python3
"""Lane PRBS7 bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanemeasure as lm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PS = 1e-12

# bench timing in ps from the first P0 rising edge at the pins; time zero falls in the middle of UI 3
FIRST_EDGE = 450
CLOCK_EDGE = 25 / 0.6
SHIFT_RISE = 360
WORD_RISE = SHIFT_RISE + 400
LIGHT_EDGE = 20

# run length and start
SETTLE_BUDGET_NS = 11
PIPELINE_BUDGET_NS = 5
SOA_START_NS = 1.0
OPTRAN = "optran 0 0 0 10p 8n 0"

CORNERS = {
    "tt": dict(process="tt", res="typ", hbt="typ", dio="tt", temp=27, vdd=1.2, vcc=2.5),
    "ss_cold": dict(process="ss", res="wcs", hbt="wcs", dio="ss", temp=0, vdd=1.14, vcc=2.375),
    "ss_hot": dict(process="ss", res="wcs", hbt="wcs", dio="ss", temp=105, vdd=1.14, vcc=2.375),
    "ff_cold": dict(process="ff", res="bcs", hbt="bcs", dio="ff", temp=0, vdd=1.26, vcc=2.625),
}

STEER = {0: ("k270p", "k270n"), 1: ("k180n", "k180p"), 2: ("k270n", "k270p"), 3: ("k180p", "k180n")}


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(2)


def note(message):
    print(f"lane: {message}", file=sys.stderr)


def lane_cells():
    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as handle:
        config = tomllib.load(handle)
    for bench in config.get("bench", []):
        if bench.get("name") == "lane":
            return list(bench["cell"])
    return list(config["library"]["cells"])


# Corner and header
def corner_settings(args):
    if os.environ.get("SIGNOFF_NETLIST"):
        try:
            return dict(
                name=os.environ.get("SIGNOFF_CORNER", "?"),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                vdd=float(os.environ["SIGNOFF_VDD"]),
                vcc=float(os.environ["SIGNOFF_VCC"]),
                header=os.environ["SIGNOFF_HEADER"],
            )
        except KeyError as missing:
            fail(f"signoff left {missing} unset")
    corner = CORNERS[args.corner]
    return dict(name=args.corner, temp=corner["temp"], vdd=corner["vdd"], vcc=corner["vcc"], header=None)


def write_header(folder, corner_name):
    corner = CORNERS[corner_name]
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    models = os.path.join(pdk, "libs.tech", "ngspice", "models")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['res']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {stdcell_path()}",
    ]
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    osdi = os.path.join(pdk, "libs.tech", "ngspice", "osdi")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(init) + "\n")
    return header


def stdcell_path():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


# Netlist files
def netlist_files(args, cells):
    """Cell files to include and the files that define every subcircuit, for the device list."""
    parents = [os.path.join(ROOT, "circuits", "rx_lane.spice")]
    frontend = os.path.join(ROOT, "circuits", "frontend.spice")
    if os.path.exists(frontend):
        parents.insert(0, frontend)
    far_end = os.path.join(ROOT, "benches", "far_end.spice")
    if os.environ.get("SIGNOFF_NETLIST"):
        if not os.path.exists(far_end):
            fail("benches/far_end.spice is missing")
        netlist = os.environ["SIGNOFF_NETLIST"]
        return [netlist], parents, far_end, [netlist] + parents + [far_end, stdcell_path()], []
    real = [name.strip() for name in args.real.split(",") if name.strip()]
    if args.standins == "all":
        standins = [cell for cell in cells if cell not in real]
    elif args.standins:
        standins = [name.strip() for name in args.standins.split(",") if name.strip()]
    else:
        standins = []
    unknown = [name for name in standins if name not in cells]
    if unknown:
        fail(f"--standins names cells that the lane does not use: {', '.join(unknown)}")
    files = []
    for cell in cells:
        folder = "behavioural" if cell in standins else "circuits"
        path = os.path.join(ROOT, folder, f"{cell}.spice")
        if not os.path.exists(path):
            fail(f"{folder}/{cell}.spice is missing (use --standins {cell} while it is not designed)")
        files.append(path)
    if not os.path.exists(far_end):
        far_end = os.path.join(ROOT, "behavioural", "far_end.spice")
        note("benches/far_end.spice is missing, the behavioural far end stands in")
    return files, parents, far_end, files + parents + [far_end, stdcell_path()], standins


# Stimulus
def clock_source(name, node, period, rise, vlow, vhigh):
    """A 50 ohm source pair of one clock phase; rise is a rising mid-edge in ps. Each side starts at the
    level it has at time zero, so that the starting point is an instant of the running clocks."""
    lines = []
    phase = rise % period
    high_at_zero = phase >= period / 2
    first = (phase + period / 2) % period if high_at_zero else phase
    delay = first - CLOCK_EDGE / 2
    if delay < 0:
        # an edge within half a ramp of time zero is taken as done at time zero
        high_at_zero = not high_at_zero
        delay += period / 2
    width = period / 2 - CLOCK_EDGE
    for side, inverted in (("p", False), ("n", True)):
        start, other = (vhigh, vlow) if high_at_zero != inverted else (vlow, vhigh)
        lines.append(
            f"v{name}{side} {node}{side}_src 0 pulse({start} {other} {delay:.3f}p {CLOCK_EDGE:.3f}p "
            f"{CLOCK_EDGE:.3f}p {width:.3f}p {period}p)")
        lines.append(f"r{name}{side} {node}{side}_src {node}{side} 50")
    return lines


def light_source(bits, skew, low, high):
    points = [(0.0, (low + high) / 2)]
    level = points[0][1]
    for n, bit in enumerate(bits):
        edge = FIRST_EDGE + 100 * n - skew
        target = high if bit else low
        if target != level or n == 0:
            points.append((edge - LIGHT_EDGE / 2, level))
            points.append((edge + LIGHT_EDGE / 2, target))
            level = target
    text = " ".join(f"{t:.3f}p {v:.4f}" for t, v in points)
    return "vlight light 0 pwl(" + text + ")"


def prelude(args, corner, folder, files, frontend, far_end, header):
    """Operating point of the bias and the front end alone, which converges; its node voltages start the
    lane, because the DC DAC's filtered reference takes tens of nanoseconds to charge from zero."""
    vcc = corner["vcc"]
    dac = " ".join("vdd_supply" if (args.dac >> i) & 1 else "0" for i in range(7, -1, -1))
    lines = ["* Lane front-end starting point", f".include {header}"]
    lines += [f".include {path}" for path in files + [frontend, far_end]]
    lines += [
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vcc={vcc}",
        "vvcc vcc_supply 0 {vcc}",
        "vvdd vdd_supply 0 {vdd}",
        "iref vcc_supply iref 100u",
        "rref vcc_supply iref 1meg",
        "vlight light 0 0.15",
        "xfar light pad vcc_supply 0 far_end",
        "vdark dark 0 0",
        "xfardummy dark dummy vcc_supply 0 far_end",
        "xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc_supply 0 bias",
        f"xfront pad dummy chp chn {dac} vcc_supply vdd_supply 0 ib0 frontend",
        ".control",
        "op",
        "wrnodev prelude.ic",
        ".endc",
        ".end",
    ]
    deck = os.path.join(folder, "prelude.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = os.path.join(folder, "prelude.ic")
    if os.path.exists(result):
        os.remove(result)
    with open(os.path.join(folder, "prelude.log"), "w") as log:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if not os.path.exists(result):
        fail(f"the front-end operating point failed, see {folder}/prelude.log")
    moved = {"xbias": "xlane.xbias", "xfront": "xlane.xfront", "chp": "xlane.chp", "chn": "xlane.chn"}
    moved.update({f"ib{k}": f"xlane.ib{k}" for k in range(8)})
    conditions = []
    with open(result) as handle:
        for line in handle:
            match = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
            if not match:
                continue
            node, value = match.group(1), match.group(2)
            head, dot, rest = node.partition(".")
            if node in ("vcc_supply", "vdd_supply", "light", "dark"):
                continue
            conditions.append(f".ic v({moved.get(head, head)}{dot}{rest})={value}")
    if len(conditions) < 10:
        fail(f"the front-end operating point gave only {len(conditions)} node voltages")
    return conditions


def build_deck(args, corner, files, parents, far_end, header, bits, stop_ps, save_nodes, conditions):
    vcc = corner["vcc"]
    high = f"{vcc + 0.1:.4f}"
    low = f"{vcc - 0.7:.4f}"
    lines = ["* Receive lane PRBS7", f".include {header}"]
    lines += [f".include {path}" for path in files + parents + [far_end]]
    lines += [
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vcc={vcc}",
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2 interp",
        "",
        "* supplies and reference: a node named like a parameter would be taken for it on the lane's ports",
        "vvcc vcc_supply 0 {vcc}",
        "vvdd vdd_supply 0 {vdd}",
        "iref vcc_supply iref 100u",
        "rref vcc_supply iref 1meg",
        "cref vcc_supply iref 0.2p",
        "",
        "* supply charge, 1 V a nC",
        "bqcc 0 qcc i=-i(vvcc)",
        "cqcc qcc 0 1n",
        "rqcc qcc 0 1e15",
        "bqdd 0 qdd i=-i(vvdd)",
        "cqdd qdd 0 1n",
        "rqdd qdd 0 1e15",
        "",
        "* light and the dark dummy",
        light_source(bits, args.skew, 0.1, 0.2),
        "xfar light pad vcc_supply 0 far_end",
        "vdark dark 0 0",
        "xfardummy dark dummy vcc_supply 0 far_end",
        "",
        "* clocks",
    ]
    for theta in (0, 90, 180, 270):
        lines += clock_source(f"p{theta}", f"p{theta}", 400, FIRST_EDGE + 100 * theta // 90, low, high)
    for theta in (90, 135, 180, 225):
        lines += clock_source(f"d{theta}", f"d{theta}", 800, FIRST_EDGE + 100 * theta // 45, low, high)
    lines += clock_source("shift", "shift", 800, FIRST_EDGE + args.shift, low, high)
    lines += clock_source("word", "word", 3200, FIRST_EDGE + args.word, low, high)
    lines += [
        "",
        "* starting point: 8 ns of ngspice's transient operating point with the clocks held at their",
        "* time-zero levels, from slices 0 and 1 in reset, 3 half way through its window and 2 holding",
        "* (gmin and source stepping fail on the deserialisers' flip-flops)",
        f".ic v(xlane.s0p)={vcc} v(xlane.s0n)={vcc} v(xlane.s1p)={vcc} v(xlane.s1n)={vcc}",
        f".ic v(xlane.s3p)={vcc - 0.17:.3f} v(xlane.s3n)={vcc - 0.17:.3f} v(xlane.s2p)={vcc - 0.35:.3f} v(xlane.s2n)={vcc - 0.35:.3f}",
        "* bias and front end from their own operating point",
    ] + conditions + [
        ".control",
        OPTRAN,
        ".endc",
    ]
    nodes = lane_nodes(args.dac)
    lines += ["", "* lane", "xlane " + " ".join(nodes[:23])]
    lines += ["+ " + " ".join(nodes[start:start + 16]) for start in range(23, len(nodes), 16)]
    lines[-1] += " rx_lane"
    lines += [
        "",
        f".tran {args.step}p {stop_ps:.0f}p",
        ".save " + " ".join(f"v({node})" for node in save_nodes),
        ".end",
    ]
    return "\n".join(lines) + "\n"


LANE_NODES = (
    ["pad", "dummy", "p0p", "p0n", "wordp", "wordn", "shiftp", "shiftn", "qcc", "qdd", "wclk", "dcout"]
    + [f"word{b}" for b in range(32)]
    + [f"xlane.s{k}{s}" for k in range(4) for s in "pn"]
    + [f"xlane.l{k}{s}" for k in range(4) for s in "pn"]
    + [f"xlane.e{k}{s}" for k in range(4) for s in "pn"]
    + [f"xlane.c{k}{h}" for k in range(4) for h in range(2)]
    + [f"xlane.{n}" for n in ("k270p", "k270n", "k180p", "k180n", "chp", "chn", "cmfba", "cmfbb", "sclk")]
    + [f"xlane.{n}" for n in ("k0p", "k0n", "k90p", "k90n", "ksp", "ksn", "kwp", "kwn")]
    + [f"xlane.rst{k}" for k in range(4)] + [f"xlane.ib{k}" for k in range(8)]
    + [f"xlane.m{k}{h}{s}" for k in range(4) for h in range(2) for s in "pn"]
)


def lane_nodes(code):
    """Top-level nodes on the rx_lane ports: fixed codes, trims and dc_sense trim at zero."""
    clocks = ["p0p", "p0n", "p90p", "p90n", "p180p", "p180n", "p270p", "p270n",
              "d90p", "d90n", "d135p", "d135n", "d180p", "d180n", "d225p", "d225n",
              "shiftp", "shiftn", "wordp", "wordn"]
    dac = ["vdd_supply" if (code >> i) & 1 else "0" for i in range(7, -1, -1)]
    words = [f"word{b}" for b in range(31, -1, -1)]
    return ["pad", "dummy"] + clocks + ["iref"] + dac + ["0"] * 35 + words + ["wclk", "dcout", "vcc_supply", "vdd_supply", "0"]


def device_list(all_files, code):
    subckts = lm.read_subckts(all_files)
    devices = []
    tops = [("xlane", "rx_lane", lane_nodes(code)), ("xfar", "far_end", ["light", "pad", "vcc_supply", "0"]),
            ("xfardummy", "far_end", ["dark", "dummy", "vcc_supply", "0"])]
    for instance, subckt, nodes in tops:
        devices += lm.flatten_devices(subckts, instance, subckt, nodes)
    return devices


# Measurement
def measure(args, raw, bits, corner, stop_ps, devices, standins):
    time = lm.vector(raw, "time")
    vdd = corner["vdd"]
    figures = {}

    # check the clock levels at the pins
    for node in ("p0p", "shiftp"):
        wave = lm.vector(raw, node)
        later = time > 2e-9
        top, bottom = np.percentile(wave[later], 99), np.percentile(wave[later], 1)
        note(f"{node} at the pins: {top - corner['vcc']:+.3f} V to {bottom - corner['vcc']:+.3f} V about VCC")

    try:
        timing_report(raw, time, vdd)
    except (lm.MeasureError, ValueError, IndexError) as problem:
        note(f"timing report left out: {problem}")

    # integration windows close when the buffered steer phase falls
    samples, labels, window_ends, modes = [], [], [], []
    for k in range(4):
        plus, minus = STEER[k]
        steer = lm.vector(raw, f"xlane.{plus}") - lm.vector(raw, f"xlane.{minus}")
        sp = lm.vector(raw, f"xlane.s{k}p")
        sn = lm.vector(raw, f"xlane.s{k}n")
        pins = [(FIRST_EDGE + 100 * (n + 1)) * PS for n in range(k, len(bits), 4)]
        ends, (difference, mode) = lm.window_samples(time, steer, [sp - sn, (sp + sn) / 2], pins)
        if len(ends) < 40:
            raise lm.MeasureError(f"slice {k}: only {len(ends)} integration windows found")
        window_ends.append(ends)
        samples.append(difference)
        modes.append(mode)
        labels.append(bits[k:k + 4 * len(ends):4])

    # settling of every common mode
    chp = lm.vector(raw, "xlane.chp")
    chn = lm.vector(raw, "xlane.chn")
    grid = np.arange(2e-9, time[-1], 100 * PS)
    modes_named = [(f"slice {k} end-of-window common mode", window_ends[k], modes[k], 8) for k in range(4)]
    modes_named.append(("Cherry-Hooper output common mode", grid, lm.sample(time, (chp + chn) / 2, grid), 32))
    # the front end's DC offset: the output difference over one PRBS7 period, which holds 64 ones and 63 zeros
    modes_named.append(("Cherry-Hooper output offset", grid, lm.sample(time, chp - chn, grid), lm.PRBS7_PERIOD))
    settled = []
    for name, times, values, average in modes_named:
        try:
            when, final = lm.settle_time(times, values, 0.010, average=average)
        except lm.MeasureError as problem:
            tail = np.asarray(values)[-16:]
            raise lm.MeasureError(f"{name}: {problem} (last samples {tail.min():.3f} to {tail.max():.3f} V)")
        settled.append(when)
        about = f" ({final - corner['vcc']:+.3f} V about VCC)" if name.startswith("slice") else ""
        note(f"{name} {final:.3f} V{about}, settled at {when * 1e9:.2f} ns")
    settle = max(settled)
    figures["settle_ns"] = settle * 1e9

    # words at mid period after each W rising edge
    bit_waves = [lm.vector(raw, f"word{b}") for b in range(32)]
    edges, words = lm.sample_words(time, lm.vector(raw, "wclk"), bit_waves, vdd / 2, after=SOA_START_NS * 1e-9)
    if len(edges) < 4:
        raise lm.MeasureError(f"only {len(edges)} word clock edges")
    stream = lm.words_to_stream(words)

    # bits whose window closed after settling
    first = int(np.ceil((settle / PS - FIRST_EDGE) / 100.0))
    last = len(bits)

    # latency: word 0's bit 31 leaves within one PRBS period after its window closes
    latest = int(np.floor((edges[0] / PS - FIRST_EDGE) / 100.0)) - 32
    offsets = range(latest - lm.PRBS7_PERIOD + 1, latest + 1)
    offset, errors, compared = lm.find_offset(stream, bits, offsets, first, last)
    received = len(stream)
    last_bit = min(last, received + offset) - 1
    delay = edges[0] / PS - (FIRST_EDGE + 100 * (32 + offset))
    note(f"latency: offset {offset}, word bit 31 leaves {delay / 1000:.2f} ns after its window closes "
         f"(bit 0 {(delay + 3100) / 1000:.2f} ns)")
    figures["errors"] = errors
    figures["bits"] = compared

    # eye on the compared bits
    compared_samples, compared_labels = [], []
    for k in range(4):
        ns = np.arange(k, k + 4 * len(samples[k]), 4)
        keep = (ns >= first) & (ns <= last_bit)
        compared_samples.append(np.array(samples[k])[keep])
        compared_labels.append(np.array(labels[k])[keep])
    eye, worst, eyes = lm.worst_eye(compared_samples, compared_labels)
    note("slice eyes " + ", ".join(f"{e * 1000:.1f}" for e in eyes) + f" mV, worst slice {worst}")
    figures["eye_mv"] = eye * 1000

    # energy over the compared window
    start = (FIRST_EDGE + 100 * first) * PS
    stop = (FIRST_EDGE + 100 * (last_bit + 1)) * PS
    qcc = lm.vector(raw, "qcc")
    qdd = lm.vector(raw, "qdd")
    charge_cc = (lm.sample(time, qcc, stop) - lm.sample(time, qcc, start)) * 1e-9
    charge_dd = (lm.sample(time, qdd, stop) - lm.sample(time, qdd, start)) * 1e-9
    energy = corner["vcc"] * charge_cc + corner["vdd"] * charge_dd
    window_bits = (stop - start) / (100 * PS)
    if energy <= 0 or window_bits < 1:
        raise lm.MeasureError("energy over the compared window is not positive")
    note(f"power {energy / (stop - start) * 1e3:.1f} mW: VCC {charge_cc / (stop - start) * 1e3:.2f} mA, "
         f"VDD {charge_dd / (stop - start) * 1e3:.2f} mA")
    figures["energy_pj"] = energy / window_bits * 1e12

    # safe operating area
    # The starting point holds the clocks still, so slices and idle latch emitters begin far from where
    # running clocks keep them; the margin is judged from SOA_START_NS and the whole run's figure is
    # noted beside it.
    if devices:
        margin, name, limit = lm.soa_margin(raw, devices, start=SOA_START_NS * 1e-9)
        whole, whole_name, whole_limit = lm.soa_margin(raw, devices)
        note(f"least SOA margin at {name}, {limit}, over {len(devices)} devices from {SOA_START_NS} ns; "
             f"from time zero {whole * 1000:.1f} mV at {whole_name}, {whole_limit}")
        figures["soa_margin_mv"] = margin * 1000
    else:
        note("no kit device in the deck, soa_margin_mv is not measured")
    return figures


def timing_report(raw, time, vdd):
    """Setup and hold at the deserialiser inputs and at the demux inputs, for development."""
    sclk = lm.vector(raw, "xlane.sclk")
    shifts = lm.crossings(time, sclk, vdd / 2, rising=True)
    shifts = shifts[shifts > 20e-9]
    setup, hold = np.inf, np.inf
    for k in range(4):
        for h in range(2):
            data = lm.vector(raw, f"xlane.c{k}{h}")
            moves = np.sort(np.concatenate([lm.crossings(time, data, vdd / 2, True),
                                            lm.crossings(time, data, vdd / 2, False)]))
            for edge in shifts:
                before = moves[moves <= edge]
                after = moves[moves > edge]
                if len(before):
                    setup = min(setup, edge - before[-1])
                if len(after):
                    hold = min(hold, after[0] - edge)
    note(f"deserialiser inputs: setup {setup / PS:.0f} ps, hold {hold / PS:.0f} ps to the shift clock")
    for k in range(4):
        clock = lm.vector(raw, f"xlane.e{k}p") - lm.vector(raw, f"xlane.e{k}n")
        data = lm.vector(raw, f"xlane.l{k}p") - lm.vector(raw, f"xlane.l{k}n")
        moves = np.sort(np.concatenate([lm.crossings(time, data, 0.0, True), lm.crossings(time, data, 0.0, False)]))
        moves = moves[moves > 20e-9]
        margins = []
        for rising in (True, False):
            for edge in lm.crossings(time, clock, 0.0, rising)[1:]:
                if edge < 20e-9:
                    continue
                before = moves[moves <= edge]
                after = moves[moves > edge]
                if len(before) and len(after):
                    margins.append((edge - before[-1], after[0] - edge))
        if margins:
            margins = np.array(margins)
            note(f"demux {k} input: setup {margins[:, 0].min() / PS:.0f} ps, hold {margins[:, 1].min() / PS:.0f} ps")


def simulate(folder, deck_path, raw_path, log_path):
    """Runs ngspice in the run folder and returns its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", raw_path, deck_path], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log_path}:\n" + text[-2000:])
    lowered = text.lower()
    for marker in ("timestep too small", "simulation(s) aborted", "doanalyses: ", "fatal error"):
        if marker in lowered:
            fail(f"ngspice reported '{marker}', see {log_path}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    parser = argparse.ArgumentParser(description="PRBS7 through the whole lane")
    parser.add_argument("--standins", default="", help="CELL,CELL or all: behavioural stand-ins (development only)")
    parser.add_argument("--real", default="", help="CELL,CELL taken from circuits/ even with --standins all")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--bits", type=int, default=508, help="bits to compare after settling")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_BUDGET_NS)
    parser.add_argument("--skew", type=float, default=90, help="ps by which the light leads the clock grid")
    parser.add_argument("--shift", type=float, default=SHIFT_RISE, help="shift clock rising edge, ps after P0")
    parser.add_argument("--word", type=float, default=WORD_RISE, help="word clock rising edge, ps after P0")
    parser.add_argument("--dac", type=int, default=75, help="dc_dac code")
    parser.add_argument("--step", type=float, default=5, help="output step, ps")
    parser.add_argument("--no-soa", action="store_true", help="skip the device list (development only)")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw file already in the run folder")
    parser.add_argument("--deck-only", action="store_true", help="write the deck and stop (development only)")
    args = parser.parse_args()

    signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    if signoff and (args.standins or args.real or args.no_soa or args.deck_only):
        fail("stand-ins and --no-soa are for development runs only")
    corner = corner_settings(args)
    folder = os.environ.get("SIGNOFF_DIR") if signoff else args.dir
    if not folder:
        fail("give a run folder with --dir")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    cells = lane_cells()
    files, parents, far_end, all_files, standins = netlist_files(args, cells)
    if standins:
        note("stand-ins: " + ", ".join(standins))

    bits_count = int((args.settle_ns * 1000 + PIPELINE_BUDGET_NS * 1000) / 100) + args.bits + 40
    bits = lm.prbs7(bits_count)
    stop_ps = FIRST_EDGE + 100 * bits_count + 400

    devices = [] if args.no_soa else device_list(all_files, args.dac)
    save = list(LANE_NODES)
    seen = set(save)
    for _, _, nodes in devices:
        for node in nodes:
            if node not in seen and node not in ("0", "gnd"):
                seen.add(node)
                save.append(node)

    deck_path = os.path.join(folder, "lane.sp")
    raw_path = os.path.join(folder, "lane.raw")
    log_path = os.path.join(folder, "lane.log")
    cpu = None
    if not args.measure_only:
        header = corner["header"] or write_header(folder, args.corner)
        frontend = [path for path in parents if path.endswith("frontend.spice")]
        conditions = prelude(args, corner, folder, files, frontend[0], far_end, header) if frontend else []
        deck = build_deck(args, corner, files, parents, far_end, header, bits, stop_ps, save, conditions)
        with open(deck_path, "w") as handle:
            handle.write(deck)
        if os.path.exists(raw_path):
            os.remove(raw_path)
        note(f"{corner['name']}: {bits_count} bits, {stop_ps / 1000:.1f} ns, {len(save)} vectors, "
             f"{len(devices)} devices, deck {deck_path}")
        if args.deck_only:
            return
        cpu = simulate(folder, deck_path, raw_path, log_path)

    try:
        raw = lm.read_raw(raw_path)
        figures = measure(args, raw, bits, corner, stop_ps, devices, standins)
    except lm.MeasureError as problem:
        fail(str(problem))
    if cpu is not None:
        figures["cpu_s"] = cpu

    for name in ("errors", "bits", "eye_mv", "energy_pj", "soa_margin_mv", "settle_ns", "cpu_s"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    if figures["bits"] < args.bits:
        note(f"only {figures['bits']} bits compared after settling, {args.bits} were wanted")
    if signoff and "soa_margin_mv" not in figures:
        fail("soa_margin_mv could not be measured")


if __name__ == "__main__":
    main()
