#!/usr/bin/env python3
"""Lane PRBS7 bench"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import lanemeasure as lm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import decks, sources  # noqa: E402
PS = 1e-12

# bench timing in ps from the first P0 rising edge at the pins; time zero falls in the middle of UI 3
FIRST_EDGE = 450
CLOCK_EDGE = 25 / 0.6
SHIFT_RISE = 360
WORD_RISE = SHIFT_RISE + 400
LIGHT_EDGE = 20
# light zero and one levels, mW at 0.5 A/W
LIGHT_LEVELS = (0.1, 0.2)
# The model's best skew lies between 59 and 79 ps over the corners. At 65 ps every corner of the light's
# ramps stays at least 4 ps from a clock ramp's corner, because ngspice stalled where they came within 1 ps.
SKEW = 65

# run length and start
SETTLE_BUDGET_NS = 9
PIPELINE_BUDGET_NS = 5
SPARE_BITS = 16

# Above HOT_C the operating point is a transient from the starting values with the clocks at their
# time-zero levels (optran), which took 30 to 40 CPU s at ss_hot against about 10 CPU minutes of gmin
# stepping for the held operating point below. The step and length decide whether it comes through: 40 ns
# steps over 2 us stopped with 'timestep too small' at ss_hot in every try, so the bench takes 100 ps steps
# over 20 ns and falls back on 40 ps over 8 ns. The reset drivers' tail mirror needs about 10 ns, and
# the DAC references and the dc_sense filter, which need about 20 ns, are pinned. The bias line is pinned
# rather than iref: iref pinned at the front deck's level left the line 18 mV low at ss_hot, the reset
# lines' low level 96 mV high and the CMFB integrators 60 mV below their working level at 4 ns.
HOT_C = 60
SHORT_PINS = ("xlane.xbias.line", "xlane.xfront.xdac.gate", "xlane.xfront.xdacdummy.gate", "xlane.xsense.af",
              "xlane.xsense.bf")
MID_START = ("optran 0 0 0 100p 20n 0", SHORT_PINS)
SHORT_START = ("optran 0 0 0 40p 8n 0", SHORT_PINS)
HOT_STARTS = (MID_START, SHORT_START)
# Below HOT_C the lane starts from helper decks for the operating point without the deserialisers, the
# deserialisers and 4.8 ns of the slices (PILOT_PS), then the whole lane's operating point by gmin stepping
# with every node outside the bias and the front end held at those values. The transient starts were
# tried there too, and left the DAC references up to 20 mV low (tt) or an open DAC switch node at 1.97 V
# (ff_cold, -651 mV of SOA margin), while every way of pinning those nodes stopped the operating point
# (runs of 2026-12-21).
PILOT_PS = 4800
HELD_OPTRAN = "optran 0 1 0 10p 8n 0"
FREE_AT_START = ("xlane.xbias", "xlane.ib", "xlane.xfront", "xlane.chp", "xlane.chn", "xfar", "pad", "dummy")
HELD_AT_START = ("xlane.xfront.xdac.gate", "xlane.xfront.xdacdummy.gate")
# pins of the starting values: 1 kS at time zero, fading with a 5 ps time constant and cut at 200 ps in
# the hot start, let go at time zero in the held start
HOLD_SIEMENS = 1e3
HOLD_FADE_S = 5e-12
HOLD_END_S = 200e-12


SLOW_NODES = [
    ("DAC reference", "xlane.xfront.xdac.gate"),
    ("dummy DAC reference", "xlane.xfront.xdacdummy.gate"),
    ("bias line", "xlane.xbias.line"),
    ("CMFB A integrator", "xlane.cmfba"),
    ("CMFB B integrator", "xlane.cmfbb"),
    ("dc_sense filter p", "xlane.xsense.af"),
    ("dc_sense filter n", "xlane.xsense.bf"),
]

# blocks whose own operating point gives the starting values of the bias, the front end with its DAC
# references, the dc_sense filter and the word clock that dc_sense runs on
FRONT_BLOCKS = ("xbias", "xfront", "xsense", "xckword", "xword")
COLD_FRONT_BLOCKS = ("xbias", "xfront")
# nodes that start the operating point at those values; the others start at zero
STARTED = ("xlane.xbias", "xlane.ib", "xlane.xfront", "xlane.chp", "xlane.chn", "xfar", "pad", "dummy")
# CMFB integrators and slice common modes at time zero for a run outside lane_bench, which passes the
# model's own: at time zero slice 0 is in reset, 1 is entering it, 2 holds and 3 opens its window (ss_hot
# model of 2026-12-21)
CMFB_START = 1.3
SLICE_DROPS = (-0.03, -0.29, -0.30, -0.03)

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
    try:
        return kit.signoff_corner() or kit.named_corner(args.corner)
    except kit.KitError as problem:
        fail(str(problem))


def write_header(folder, corner_name):
    models = os.path.join(kit.pdk_path(), "libs.tech", "ngspice", "models")
    extra = [f".include {models}/sg13g2_bondpad.lib", f".include {kit.stdcell_path()}"]
    kit.write_spiceinit(folder)
    return kit.write_header(folder, corner_name, extra=extra)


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
        return [netlist], parents, far_end, [netlist] + parents + [far_end, kit.stdcell_path()], []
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
    return files, parents, far_end, files + parents + [far_end, kit.stdcell_path()], standins


# Stimulus
def run_stop(count):
    """End of a run of count bits, in ps."""
    return FIRST_EDGE + 100 * count + 400


def light_points(bits, skew, low, high):
    points = [(0.0, (low + high) / 2)]
    level = points[0][1]
    for n, bit in enumerate(bits):
        edge = FIRST_EDGE + 100 * n - skew
        target = high if bit else low
        if target != level or n == 0:
            points.append((edge - LIGHT_EDGE / 2, level))
            points.append((edge + LIGHT_EDGE / 2, target))
            level = target
    return points


def stimulus(args, corner, bits, light=True, levels=LIGHT_LEVELS):
    """Supplies, reference current, light and clocks. Without light the far ends are left out, for a deck
    that has no front end on the pads. levels gives the light's zero and one levels, mW."""
    vcc = corner["vcc"]
    high = f"{vcc + 0.1:.4f}"
    low = f"{vcc - 0.7:.4f}"
    lines = [
        "* supplies and reference: a node named like a parameter would be taken for it on the lane's ports",
        "vvcc vcc_supply 0 {vcc}",
        "vvdd vdd_supply 0 {vdd}",
        "iref vcc_supply iref 100u",
        "rref vcc_supply iref 1meg",
        "cref vcc_supply iref 0.2p",
        "",
    ]
    if light:
        lines += ["* light and the dark dummy"] + sources.light_lines(light_points(bits, args.skew, *levels))
        lines += decks.FAR_ENDS + [""]
    lines += ["* clocks"]
    stop = run_stop(len(bits))
    for name, period, rise in bench_clocks(args):
        lines += sources.clock_pair(name, name, period, rise, CLOCK_EDGE, low, high, stop)
    return lines


def bench_clocks(args):
    """Name, period and rising edge (ps) of every bench clock pair."""
    clocks = [(f"p{theta}", 400, FIRST_EDGE + 100 * theta // 90) for theta in (0, 90, 180, 270)]
    clocks += [(f"d{theta}", 800, FIRST_EDGE + 100 * theta // 45) for theta in (90, 135, 180, 225)]
    return clocks + [("shift", 800, FIRST_EDGE + args.shift), ("word", 3200, FIRST_EDGE + args.word)]


def start_states(args, corner, codes, keep=None, drop=None, levels=None, driven=(), unset=()):
    """States of the lane's holding latches, flops and converters from the clock levels at time zero
    (decks.lane_states), with levels adding known nodes such as driven inputs."""
    pairs = {name: decks.high_at_zero(period, rise, CLOCK_EDGE) for name, period, rise in bench_clocks(args)}
    known = decks.pair_levels(pairs)
    known.update(levels or {})
    ports, _ = decks.lane_instances()
    nodes = lane_nodes(codes)
    if len(nodes) != len(ports):
        fail(f"rx_lane has {len(ports)} ports and the bench connects {len(nodes)}")
    try:
        states, cells = decks.lane_states(known, corner["vcc"], corner["vdd"], connections=dict(zip(ports, nodes)),
                                          keep=keep, drop=drop, driven=driven, unset=unset)
    except decks.BenchError as problem:
        fail(str(problem))
    states = {name: value for name, value in states.items() if kit.settable(name)}
    return states, cells


def state_lines(states, cells, name):
    note(f"{name} deck: {len(cells)} holding cells set on {len(states)} nodes")
    if not states:
        return []
    return ["", "* holding latches, flops and converters in their time-zero states"] + decks.nodeset_lines(states)


def start_levels(vcc, cmfb, slices=None):
    """Slices at their common mode as the clocks stand at time zero, the CMFB integrators at their working
    level and the supply charges at zero."""
    slices = slices or [vcc + drop for drop in SLICE_DROPS]
    levels = {f"xlane.s{k}{side}": slices[k] for k in range(4) for side in "pn"}
    levels.update({"xlane.cmfba": cmfb[0], "xlane.cmfbb": cmfb[1], "qcc": 0.0, "qdd": 0.0})
    return levels


def start_holds(levels, at_zero=False):
    """Current sources that pin each node at its level while the operating point is found, and carry no
    current once the run has started. With at_zero they let go at the first time point after zero."""
    lines = []
    for node in sorted(name for name in levels if kit.settable(name)):
        if at_zero:
            condition, pull = "(time <= 0)", f"(v({node}) - {levels[node]:.9g}) * {HOLD_SIEMENS:g}"
        else:
            condition = f"(time < {HOLD_END_S:g})"
            pull = f"(v({node}) - {levels[node]:.9g}) * {HOLD_SIEMENS:g} * exp(-time / {HOLD_FADE_S:g})"
        lines.append(f"bhold_{node.replace('.', '_')} {node} 0 i={condition} ? {pull} : 0")
    return lines


def slice_levels(vcc):
    """Slices 0 and 1 in reset, 3 half way through its window and 2 holding, as the clocks stand at time zero."""
    levels = {f"xlane.s{k}{side}": vcc for k in (0, 1) for side in "pn"}
    levels.update({f"xlane.s3{side}": round(vcc - 0.17, 3) for side in "pn"})
    levels.update({f"xlane.s2{side}": round(vcc - 0.35, 3) for side in "pn"})
    return levels


def lane_instance(codes):
    nodes = lane_nodes(codes)
    lines = ["xlane " + " ".join(nodes[:23])]
    lines += ["+ " + " ".join(nodes[start:start + 16]) for start in range(23, len(nodes), 16)]
    lines[-1] += " rx_lane"
    return lines


def run_ngspice(folder, name, lines, result, tolerate=(), optional=False):
    """Runs a helper deck of the starting point and returns the node voltages that it wrote. A deck that is
    optional returns None where it would fail."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    path = os.path.join(folder, result)
    if os.path.exists(path):
        os.remove(path)
    before = kit.cpu_seconds()
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    note(f"{name} deck of the starting point: {kit.cpu_seconds() - before:.1f} CPU s")
    with open(os.path.join(folder, f"{name}.log"), errors="replace") as log:
        text = log.read()
    kit.tally(text)
    text = text.lower()
    problem = None
    for marker in ("could not be simulated", "timestep too small", "simulation(s) aborted"):
        if marker in text and marker not in tolerate:
            problem = f"the {name} deck of the starting point reported '{marker}', see {folder}/{name}.log"
    if problem is None and not os.path.exists(path):
        problem = f"the {name} deck of the starting point failed, see {folder}/{name}.log"
    if problem:
        if optional:
            note(problem)
            return None
        fail(problem)
    driven = ("vcc_supply", "vdd_supply", "light", "dark")
    voltages = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
            if match and match.group(1) not in driven and not match.group(1).endswith("_src"):
                voltages[match.group(1)] = float(match.group(2))
    bad = [name for name, value in voltages.items() if not np.isfinite(value)]
    if bad:
        problem = (f"the {name} deck of the starting point wrote {len(bad)} voltages that are not numbers "
                   f"({', '.join(bad[:3])}), see {folder}/{name}.log")
        if optional:
            note(problem)
            return None
        fail(problem)
    if len(voltages) < 20:
        fail(f"the {name} deck of the starting point gave only {len(voltages)} node voltages")
    return voltages


def lane_part(folder, lane_file, name, keep=None, drop=None, extra=()):
    """A copy of rx_lane with only the instances named in keep, or without those named in drop, by prefix;
    extra lines go in before .ends."""
    with open(lane_file) as handle:
        text = handle.readlines()
    lines, instances = [], 0
    for line in text:
        head = line.strip().lower()
        if head.startswith("x"):
            if (keep and not head.startswith(keep)) or (drop and head.startswith(drop)):
                continue
            instances += 1
        if head.startswith(".ends"):
            lines += [item + "\n" for item in extra]
        lines.append(line)
    if instances == 0:
        fail(f"no instance left in the {name} copy of {lane_file}")
    path = os.path.join(folder, f"{name}_lane.spice")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path, instances


def front_lines(args, corner, folder, files, parents, far_end, header, bits, codes, blocks=FRONT_BLOCKS,
                levels=LIGHT_LEVELS, name="front"):
    """The helper deck of the blocks' own operating point, which writes name.ic."""
    lane_file = [path for path in parents if path.endswith("rx_lane.spice")][0]
    others = [path for path in parents if path != lane_file]
    title = "* Bias, front end and dc_sense" if "xsense" in blocks else "* Bias and front end"
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in files + others + [far_end]]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']} vcc={corner['vcc']}", ""]
    part, _ = lane_part(folder, lane_file, name, keep=blocks)
    lines += [f".include {part}"] + stimulus(args, corner, bits, levels=levels) + ["", "* lane"] + lane_instance(codes)
    lines += state_lines(*start_states(args, corner, codes, keep=blocks), name)
    lines += [".control", "op", f"wrnodev {name}.ic", kit.RUSAGE, ".endc", ".end"]
    return lines


def start_point(args, corner, folder, files, parents, far_end, header, bits, codes):
    """Node voltages of the bias, the front end, dc_sense and the word clock from their own operating point."""
    lines = front_lines(args, corner, folder, files, parents, far_end, header, bits, codes)
    return run_ngspice(folder, "front", lines, "front.ic")


def held(conditions, keyword=".ic"):
    names = sorted(name for name in conditions if kit.settable(name))
    return [f"{keyword} " + " ".join(f"v({name})={conditions[name]:.6g}" for name in names[start:start + 6])
            for start in range(0, len(names), 6)]


def held_start_point(args, corner, folder, files, parents, far_end, header, bits, codes):
    """Node voltages of the running lane at time zero, found in three steps: the operating point of the lane
    without its deserialisers, the deserialisers alone on those levels, and a short run of the bias, clock
    buffers, transconductors and slices with the front end's outputs held, which brings the CMFB
    integrators to their working values. That run ends on a whole period of every clock it uses, so its
    last point matches the clocks at time zero."""
    lane_file = [path for path in parents if path.endswith("rx_lane.spice")][0]
    others = [path for path in parents if path != lane_file]
    vcc, vdd = corner["vcc"], corner["vdd"]
    common = [f".include {header}"] + [f".include {path}" for path in files + others + [far_end]]
    common += [f".temp {corner['temp']}", f".param vdd={vdd} vcc={vcc}", ""]

    # bias and front end alone
    lines = front_lines(args, corner, folder, files, parents, far_end, header, bits, codes, blocks=COLD_FRONT_BLOCKS)
    front = run_ngspice(folder, "front", lines, "front.ic")
    front = {name: value for name, value in front.items()
             if name.startswith(("xlane.xbias", "xlane.ib", "xlane.xfront", "xlane.chp", "xlane.chn", "xfar"))}

    # operating point without the deserialisers
    # The front end is held at its own operating point, which the transient's operating point needs at
    # ss_hot; the short transient that follows may then stop at its first point, which leaves the
    # operating point written. The bias is left free first, because held bias lines stopped the
    # transient operating point on the reference device at tt. The attempts are ordered by what
    # converged at the four corners. Current-source pins hold the slices and the front end, because with
    # .ic holds this deck took 214 CPU s at tt against 34 s.
    part, _ = lane_part(folder, lane_file, "operating", drop=("xdeser",))
    conditions = None
    stuck = ("timestep too small", "simulation(s) aborted")
    front_only = {name: value for name, value in front.items() if not name.startswith(("xlane.xbias", "xlane.ib"))}
    attempts = ((".ic", stuck, front_only), (".ic", stuck, front), (".nodeset", (), front))
    for attempt, (keyword, tolerate, hold) in enumerate(attempts):
        lines = ["* Lane operating point without deserialisers"] + common + [f".include {part}"]
        lines += stimulus(args, corner, bits) + ["", "* held slices"]
        lines += start_holds(slice_levels(vcc))
        lines += ["", "* bias and front end"]
        lines += start_holds(hold) if keyword == ".ic" else held(hold, keyword)
        # The transient operating point starts from the .nodeset values without Newton, and a CML latch has no
        # tail current there at first, so only the CMOS states, which the supplies hold at once, are set.
        lines += state_lines(*start_states(args, corner, codes, drop=("xdeser",), unset=decks.CML_LATCHES),
                             f"operating{attempt}")
        lines += ["", "* lane"] + lane_instance(codes)
        lines += ["* A plain operating point would leave the integrating slice low and its steering pair",
                  "* saturated, and the transient would not start from there, so the slices are held through a",
                  "* transient's operating point.",
                  ".control", "optran 1 1 1 10p 1n 0", "tran 0.5p 1p", "wrnodev operating.ic", kit.RUSAGE, ".endc",
                  ".end"]
        conditions = run_ngspice(folder, f"operating{attempt}", lines, "operating.ic", tolerate,
                                 optional=attempt < len(attempts) - 1)
        if conditions is not None:
            break

    # deserialisers on the converters' levels
    inputs = [f"c{k}{h}" for k in range(4) for h in range(2)] + ["sclk", "wclk"]
    top = {"wclk"}
    sources = [f"vstart_{node} {node} 0 {conditions[node if node in top else f'xlane.{node}']:.6g}"
               for node in inputs]
    part, count = lane_part(folder, lane_file, "deserialiser", keep=("xdeser",), extra=sources)
    if count != 8:
        fail(f"expected eight deserialisers in {lane_file}, found {count}")
    lines = ["* Deserialisers at the lane's levels"] + common + [f".include {part}"]
    lines += ["vvcc vcc_supply 0 {vcc}", "vvdd vdd_supply 0 {vdd}", "", "* lane"] + lane_instance(codes)
    inputs_held = {node if node in top else f"xlane.{node}": conditions[node if node in top else f"xlane.{node}"]
                   for node in inputs}
    lines += state_lines(*start_states(args, corner, codes, keep=("xdeser",), driven=inputs_held,
                                       levels={node: value > vdd / 2 for node, value in inputs_held.items()}),
                         "deserialiser")
    lines += [".control", "optran 0 0 0 10p 3n 0", "op", "wrnodev deserialiser.ic", kit.RUSAGE, ".endc", ".end"]
    found = run_ngspice(folder, "deserialiser", lines, "deserialiser.ic")
    conditions.update({name: value for name, value in found.items()
                       if name.startswith("xlane.xdeser") or name.startswith("word")})

    # slices, transconductors and CMFB running on the clocks
    keep = ("xbias", "xck0", "xck90", "xck180", "xck270", "xgm", "xcmfb", "xid", "xrst", "xtrim", "xlatch")
    sources = [f"vstart_{node} {node} 0 {conditions[f'xlane.{node}']:.6g}" for node in ("chp", "chn")]
    part, _ = lane_part(folder, lane_file, "slices", keep=keep, extra=sources)
    # The far ends stay out: with no front end on the pad, the photodiode current charged the open bond
    # wire to -4.4e8 V through gmin, and its ringing held the run to 1 ps steps at tt.
    lines = ["* Slices running"] + common + [f".include {part}"]
    lines += stimulus(args, corner, bits, light=False) + ["", "* held starting point"] + held(slice_levels(vcc))
    names = [name for name in conditions if name.startswith(keep_prefixes(keep)) and not is_slice(name)]
    start = {name: conditions[name] for name in names}
    start.update({"xlane.cmfba": CMFB_START, "xlane.cmfbb": CMFB_START})
    lines += held(start)
    lines += ["", "* lane"] + lane_instance(codes)
    lines += [".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2 itl4=50",
              ".control", "optran 1 0 0 10p 8n 0", f"tran {args.step}p {PILOT_PS}p", "wrnodev slices.ic", kit.RUSAGE,
              ".endc", ".end"]
    found = run_ngspice(folder, "slices", lines, "slices.ic", optional=True)
    if found is None:
        note(f"the slices start from their held levels and the CMFB integrators from {CMFB_START} V")
        conditions.update({"xlane.cmfba": CMFB_START, "xlane.cmfbb": CMFB_START})
        return conditions
    bias = ("xlane.xbias", "xlane.ib", "xlane.chp", "xlane.chn")
    conditions.update({name: value for name, value in found.items()
                       if name.startswith(keep_prefixes(keep)) and not name.startswith(bias)})
    return conditions


def is_free(name):
    return name.startswith(FREE_AT_START) and name not in HELD_AT_START


def keep_prefixes(keep):
    return tuple(f"xlane.{prefix}" for prefix in keep) + tuple(
        f"xlane.{node}" for node in ("s0", "s1", "s2", "s3", "k0", "k90", "k180", "k270", "cmfba", "cmfbb", "rst",
                                     "ib", "l0", "l1", "l2", "l3"))


def is_slice(name):
    return re.fullmatch(r"xlane\.s[0-3][pn]", name) is not None


def build_deck(args, corner, files, parents, far_end, header, bits, stop_ps, save_nodes, conditions, codes, start):
    lines = ["* Receive lane PRBS7", f".include {header}"]
    lines += [f".include {path}" for path in files + parents + [far_end]]
    lines += [
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vcc={corner['vcc']}",
        "* itl4=50: with ten Newton iterations a time point, the whole lane stops with 'timestep too small'",
        "* The counts come from acct after the netlist's .tran. An rusage in the control block would run",
        "* before it and print zeros.",
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2 itl4=50 interp",
        ".options acct",
        "",
    ]
    lines += stimulus(args, corner, bits)
    lines += [
        "",
        "* supply charge, 1 V a nC",
        "bqcc 0 qcc i=-i(vvcc)",
        "cqcc qcc 0 1n",
        "rqcc qcc 0 1e15",
        "bqdd 0 qdd i=-i(vvdd)",
        "cqdd qdd 0 1n",
        "rqdd qdd 0 1e15",
        "",
        "* starting point",
    ]
    if start is None:
        lines += [
            "* The slices, the CMFB integrators, the dc_sense filter and the CMOS back end are held at their",
            "* running values while the operating point is solved. The bias and the front end are only set",
            "* near their own solution: with them held as well, the first time point after a converged",
            "* operating point stopped on the bias reference at tt and on front-end devices at ss_cold and",
            "* ss_hot.",
        ]
        lines += [
            "* Pins replace .ic because ngspice clears an .ic node's matrix row at every Newton iteration,",
            "* which made each iteration of this operating point take 3.4 CPU s at tt. They let go at time",
            "* zero, as .ic did: pins that faded over 5 ps held the slices for about 60 ps, which delayed the",
            "* CMFB settling from 2.1 to 3.9 ns at tt.",
            ".options klu",
        ]
        levels = {name: value for name, value in conditions.items() if not is_free(name)}
        levels.update({"qcc": 0.0, "qdd": 0.0})
        lines += start_holds(levels, at_zero=True)
        lines += held({name: value for name, value in conditions.items() if is_free(name)}, ".nodeset")
        lines += [".control", HELD_OPTRAN, ".endc"]
    else:
        lines += [
            "* The pinned nodes are released in the first picoseconds of the run. KLU refused an .ic on a",
            "* node without a matrix entry of its own, so only bias and front-end nodes get starting values.",
            ".options klu",
        ]
        optran, pinned = start
        lines += state_lines(*start_states(args, corner, codes), "lane")
        levels = {name: conditions[name] for name in pinned}
        levels.update(start_levels(corner["vcc"], args.cmfb, args.slices))
        lines += start_holds(levels)
        started = sorted(name for name in conditions
                         if name.startswith(STARTED) and name not in levels and kit.settable(name))
        lines += [".ic " + " ".join(f"v({name})={conditions[name]:.6g}" for name in started[i:i + 6])
                  for i in range(0, len(started), 6)]
        lines += [".control", optran, ".endc"]
    lines += ["", "* lane"] + lane_instance(codes)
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


def lane_nodes(codes):
    """Top-level nodes on the rx_lane ports, with the codes as supply levels."""
    clocks = ["p0p", "p0n", "p90p", "p90n", "p180p", "p180n", "p270p", "p270n",
              "d90p", "d90n", "d135p", "d135n", "d180p", "d180n", "d225p", "d225n",
              "shiftp", "shiftn", "wordp", "wordn"]
    words = [f"word{b}" for b in range(31, -1, -1)]
    return ["pad", "dummy"] + clocks + ["iref"] + lm.code_levels(codes) + words + ["wclk", "dcout", "vcc_supply", "vdd_supply", "0"]


def device_list(all_files, codes):
    subckts = lm.read_subckts(all_files)
    devices = []
    tops = [("xlane", "rx_lane", lane_nodes(codes)), ("xfar", "far_end", ["light", "pad", "vcc_supply", "0"]),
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
    grid = np.arange(0.0, time[-1], 100 * PS)
    modes_named = [(f"slice {k} end-of-window common mode", window_ends[k], modes[k], 8) for k in range(4)]
    modes_named.append(("Cherry-Hooper output common mode", grid, lm.sample(time, (chp + chn) / 2, grid), 32))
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

    # slow nodes: value at time zero against the working value, averaged over one word clock period
    for name, node in SLOW_NODES:
        wave = lm.vector(raw, node)
        try:
            when, final = lm.settle_time(grid, lm.sample(time, wave, grid), 0.010, average=32)
        except lm.MeasureError as problem:
            raise lm.MeasureError(f"{name}: {problem}")
        settled.append(when)
        note(f"{name} {wave[0]:.3f} V at time zero, {final:.3f} V working, off by {(wave[0] - final) * 1000:+.1f} mV, "
             f"settled at {when * 1e9:.2f} ns")
    settle = max(settled)
    figures["settle_ns"] = settle * 1e9

    # Report the front end's DC offset, the output difference over one PRBS7 period (64 ones and 63
    # zeros), without judging settling by it. A period's average can show settling no earlier than half a
    # period (6.35 ns), and its slow inputs, the DAC references, are judged above.
    # End the average with the pattern, because the light holds its last level after the last bit
    pattern_end = (FIRST_EDGE + 100 * len(bits) - args.skew) * PS
    front_offset = period_averages(time, chp - chn, grid[grid <= pattern_end])
    note(f"Cherry-Hooper output offset {front_offset[-1] * 1000:+.1f} mV over the last PRBS7 period, "
         f"{front_offset[0] * 1000:+.1f} mV over the first")
    figures["front_offset_mv"] = front_offset[-1] * 1000

    # words at mid period after each W rising edge
    bit_waves = [lm.vector(raw, f"word{b}") for b in range(32)]
    edges, words = lm.sample_words(time, lm.vector(raw, "wclk"), bit_waves, vdd / 2)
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

    try:
        stage_report(raw, time, vdd, bits, samples, window_ends, first, last_bit)
    except lm.MeasureError as problem:
        note(f"stage report left out: {problem}")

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

    # safe operating area over the whole run
    if devices:
        margin, name, limit = lm.soa_margin(raw, devices)
        settled, settled_name, settled_limit = lm.soa_margin(raw, devices, start=start)
        note(f"least SOA margin at {name}, {limit}, over {len(devices)} devices from time zero; "
             f"over the compared window {settled * 1000:.1f} mV at {settled_name}, {settled_limit}")
        figures["soa_margin_mv"] = margin * 1000
    else:
        note("no kit device in the deck, soa_margin_mv is not measured")
    return figures


def period_averages(time, wave, grid):
    """Running average of the wave sampled on the bit grid over one PRBS7 period, one value a bit."""
    averages = np.convolve(lm.sample(time, wave, grid), np.ones(lm.PRBS7_PERIOD) / lm.PRBS7_PERIOD, mode="valid")
    if len(averages) < 2:
        raise lm.MeasureError("the run is shorter than two PRBS7 periods")
    return averages


def stage_report(raw, time, vdd, bits, samples, window_ends, first, last_bit):
    """Errors of every stage read at its own clock: slices at the end of the window, latches 150 ps later,
    demux outputs 100 ps before and converters at the shift clock's rising edge."""
    shifts = lm.crossings(time, lm.vector(raw, "xlane.sclk"), vdd / 2, rising=True)
    rows = {"slice": [], "latch": [], "demux": [], "converter": []}
    for k in range(4):
        sent = bits[k::4]
        low, high = (first - k + 3) // 4, (last_bit - k) // 4 + 1
        latch = lm.vector(raw, f"xlane.l{k}p") - lm.vector(raw, f"xlane.l{k}n")
        rows["slice"].append(lm.stage_errors(np.asarray(samples[k]) > 0, sent, low, high))
        rows["latch"].append(lm.stage_errors(lm.sample(time, latch, window_ends[k] + 150 * PS) > 0, sent, low, high))
        for h in range(2):
            sent = bits[k + 4 * h::8]
            low, high = (first - k - 4 * h + 7) // 8, (last_bit - k - 4 * h) // 8 + 1
            demux = lm.vector(raw, f"xlane.m{k}{h}p") - lm.vector(raw, f"xlane.m{k}{h}n")
            converter = lm.vector(raw, f"xlane.c{k}{h}")
            rows["demux"].append(lm.stage_errors(lm.sample(time, demux, shifts - 100 * PS) > 0, sent, low, high))
            rows["converter"].append(lm.stage_errors(lm.sample(time, converter, shifts) > vdd / 2, sent, low, high))
    for stage, results in rows.items():
        note(f"{stage} errors: " + ", ".join(f"{errors}/{compared}" for errors, compared, _ in results))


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


def resolve_codes(args):
    """Defaults, then the codes file, then single codes given as arguments."""
    codes = lm.read_codes(args.codes) if args.codes else lm.check_codes(lm.DEFAULT_CODES)
    if args.dac is not None:
        codes["dac"] = args.dac
    for k in range(4):
        given = getattr(args, f"trim{k}")
        if given is not None:
            codes["trim"][k] = list(given)
    if args.sense is not None:
        codes["sense"] = list(args.sense)
    return lm.check_codes(codes)


def simulate(folder, deck_path, raw_path, log_path, last=True, held_start=False):
    """Runs ngspice in the run folder. Returns False where the operating point failed and another start is
    left to try."""
    before = kit.cpu_seconds()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", raw_path, deck_path], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        text = log.read()
    kit.tally(text)
    lowered = text.lower()
    if "transient op failed" in lowered and not last:
        failed = log_path.replace(".log", "_failed_start.log")
        os.replace(log_path, failed)
        note(f"the operating point failed after {kit.cpu_seconds() - before:.1f} CPU s, see {failed}; "
             "trying the next start")
        return False
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log_path}:\n" + text[-2000:])
    if held_start and "transient op started" in lowered:
        note("the held operating point did not converge and the transient operating point stood in for it")
    for marker in ("timestep too small", "simulation(s) aborted", "doanalyses: ", "fatal error"):
        if marker in lowered:
            fail(f"ngspice reported '{marker}', see {log_path}")
    try:
        statistics = lm.run_statistics(text)
    except lm.MeasureError as problem:
        fail(f"{problem}, see {log_path}")
    note(f"operating point {statistics['operating_s']:.1f} CPU s in {statistics['operating_iterations']} iterations, "
         f"transient {statistics['transient_s']:.1f} CPU s in {statistics['transient_iterations']} iterations and "
         f"{statistics['timepoints']} time points")
    return True


def main():
    parser = argparse.ArgumentParser(description="PRBS7 through the whole lane")
    parser.add_argument("--standins", default="", help="CELL,CELL or all: behavioural stand-ins (development only)")
    parser.add_argument("--real", default="", help="CELL,CELL taken from circuits/ even with --standins all")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--bits", type=int, default=508, help="bits to compare after settling")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_BUDGET_NS, help="settling allowance, ns")
    parser.add_argument("--skew", type=float, default=SKEW, help="ps by which the light leads the clock grid")
    parser.add_argument("--shift", type=float, default=SHIFT_RISE, help="shift clock rising edge, ps after P0")
    parser.add_argument("--word", type=float, default=WORD_RISE, help="word clock rising edge, ps after P0")
    parser.add_argument("--codes", default=None, help="JSON file with dac, trim (four [sign, magnitude]) and sense")
    parser.add_argument("--dac", type=int, default=None, help="dc_dac code (default 75, the average over 1 uA)")
    for k in range(4):
        parser.add_argument(f"--trim{k}", type=int, nargs=2, default=None, metavar=("SIGN", "MAGNITUDE"),
                            help=f"slice {k} trim")
    parser.add_argument("--sense", type=int, nargs=2, default=None, metavar=("SIGN", "MAGNITUDE"),
                        help="dc_sense trim")
    parser.add_argument("--step", type=float, default=5, help="output step, ps")
    parser.add_argument("--cmfb", type=float, nargs=2, default=[CMFB_START, CMFB_START], metavar=("A", "B"),
                        help="CMFB integrators at time zero, V")
    parser.add_argument("--slices", type=float, nargs=4, default=None, metavar=("S0", "S1", "S2", "S3"),
                        help="slice common modes at time zero, V (default: levels below VCC from the ss_hot model)")
    parser.add_argument("--no-soa", action="store_true", help="skip the device list (development only)")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw file already in the run folder")
    parser.add_argument("--deck-only", action="store_true", help="write the deck and stop (development only)")
    parser.add_argument("--start-only", action="store_true",
                        help="find the operating point, run 300 ps and stop without measuring (development only)")
    args = parser.parse_args()

    signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    # The start bench runs --start-only under signoff, which prints no lane figures.
    if signoff and (args.standins or args.real or args.no_soa or args.deck_only):
        fail("stand-ins and --no-soa are for development runs only")
    corner = corner_settings(args)
    folder = (args.dir or os.environ.get("SIGNOFF_DIR")) if signoff else args.dir
    if not folder:
        fail("give a run folder with --dir")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    try:
        codes = resolve_codes(args)
    except lm.MeasureError as problem:
        fail(str(problem))
    note("codes: " + lm.describe_codes(codes))

    cells = lane_cells()
    files, parents, far_end, all_files, standins = netlist_files(args, cells)
    if standins:
        note("stand-ins: " + ", ".join(standins))

    bits_count = int((args.settle_ns * 1000 + PIPELINE_BUDGET_NS * 1000) / 100) + args.bits + SPARE_BITS
    bits = lm.prbs7(bits_count)
    stop_ps = run_stop(bits_count)

    devices = [] if args.no_soa else device_list(all_files, codes)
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
    if not args.measure_only:
        header = corner["header"] or write_header(folder, args.corner)
        if corner["temp"] > HOT_C:
            conditions = start_point(args, corner, folder, files, parents, far_end, header, bits, codes)
            starts = HOT_STARTS
        else:
            conditions = held_start_point(args, corner, folder, files, parents, far_end, header, bits, codes)
            starts = [None]
        for attempt, start in enumerate(starts):
            deck = build_deck(args, corner, files, parents, far_end, header, bits, 300 if args.start_only else stop_ps,
                              save, conditions, codes, start)
            with open(deck_path, "w") as handle:
                handle.write(deck)
            if os.path.exists(raw_path):
                os.remove(raw_path)
            note(f"{corner['name']}: {bits_count} bits, {stop_ps / 1000:.1f} ns, {len(save)} vectors, "
                 f"{len(devices)} devices, start '{start[0] if start else 'held'}', deck {deck_path}")
            if args.deck_only:
                return
            if simulate(folder, deck_path, raw_path, log_path, last=attempt == len(starts) - 1,
                        held_start=start is None):
                break
        if args.start_only:
            note(f"start and 300 ps: {kit.cpu_seconds():.1f} CPU s")
            print(f"cpu_s = {kit.cpu_seconds():.4g}")
            for line in kit.count_lines():
                print(line)
            return

    try:
        raw = lm.read_raw(raw_path)
        figures = measure(args, raw, bits, corner, stop_ps, devices, standins)
    except lm.MeasureError as problem:
        fail(str(problem))
    if not args.measure_only:
        figures["cpu_s"] = kit.cpu_seconds()

    for name in ("errors", "bits", "eye_mv", "energy_pj", "soa_margin_mv", "settle_ns", "front_offset_mv", "cpu_s"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    if not args.measure_only:
        for line in kit.count_lines():
            print(line)
    if figures["bits"] < args.bits:
        note(f"only {figures['bits']} bits compared after settling, {args.bits} were wanted")
    if signoff and "soa_margin_mv" not in figures:
        fail("soa_margin_mv could not be measured")


if __name__ == "__main__":
    main()
