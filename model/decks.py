"""Block benches of the link model"""

import os
import subprocess
import sys
import tomllib

from model import sources

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kit  # noqa: E402

UI_PS = 100
CYCLE_PS = 400

# bench timing in ps, as in the lane bench: P0 rises first at FIRST_EDGE at the pins
FIRST_EDGE = 450
CLOCK_EDGE = 25 / 0.6
LIGHT_EDGE = 20

# light in mW at 0.5 A/W: 50 uA zero level, 100 uA one level, the DAC cancelling the 75 uA average
LIGHT_ZERO = 0.1
LIGHT_ONE = 0.2
DAC_CODE = 75

# pulse train: a pulse every PULSE_SPACING UI, so consecutive pulses land on consecutive slices
# A slice whose reset leaves part of its last sample repeats the pulse four and eight UI later, so the
# cursors run to +9, and the four windows between pulses give the baseline.
PULSE_SPACING = 17
FIRST_PULSE_BIT = 60
BASELINE_BITS = 24
TAIL_BITS = 20
PRECURSORS = 3
POSTCURSORS = 9

# integrating node held at its end-of-window level in the noise bench
NODE_BELOW_VCC = 0.35

CORNERS = kit.CORNERS

# photodiode and bond wire of the signal and dummy inputs
FAR_ENDS = ["xfar light pad vcc_supply 0 far_end", "vdark dark 0 0", "xfardummy dark dummy vcc_supply 0 far_end"]

# steer phase of each slice, whose falling difference closes the window
STEER = {0: ("k270p", "k270n"), 1: ("k180n", "k180p"), 2: ("k270n", "k270p"), 3: ("k180p", "k180n")}

# blocks of the lane that the pulse bench keeps; the back end past the latches is left out
PULSE_CELLS = {"bias", "frontend", "clk_buf", "gm_stage", "cmfb", "id_array", "rst_drv", "trim_dac",
               "cml_latch", "dc_sense"}


class BenchError(Exception):
    pass


# Corner and header
def corner_from_environment():
    """Corner of a signoff run, or None outside signoff."""
    try:
        return kit.signoff_corner()
    except kit.KitError as problem:
        raise BenchError(str(problem))


def corner_by_name(name, folder):
    """Corner of a hand run: writes the kit's corner libraries into folder/header.spice."""
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name}")
    corner = CORNERS[name]
    header = kit.write_header(folder, corner)
    cells = [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in lane_cells()]
    return dict(name=name, temp=corner["temp"], vdd=corner["vdd"], vcc=corner["vcc"], header=header,
                netlists=cells)


def lane_cells():
    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def write_spiceinit(folder):
    """ngspice start-up file of a run folder, unless signoff left one there."""
    kit.write_spiceinit(folder, keep=True)


def parent_files():
    files = [os.path.join(ROOT, "circuits", "frontend.spice"), os.path.join(ROOT, "benches", "far_end.spice")]
    for path in files:
        if not os.path.exists(path):
            raise BenchError(f"{os.path.relpath(path, ROOT)} is missing")
    return files


# Core of the lane
def logical_lines(path):
    lines = []
    with open(path, errors="replace") as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+") and lines:
                lines[-1] += " " + stripped[1:].strip()
                continue
            lines.append(stripped)
    return lines


def lane_instances():
    """Ports of rx_lane and its instances as (name, nodes, cell, line)."""
    path = os.path.join(ROOT, "circuits", "rx_lane.spice")
    if not os.path.exists(path):
        raise BenchError("circuits/rx_lane.spice is missing")
    lines = logical_lines(path)
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt rx_lane")]
    if not heads:
        raise BenchError("circuits/rx_lane.spice does not define rx_lane")
    start = heads[0]
    ports = [name.lower() for name in lines[start].split()[2:]]
    instances = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        fields = line.lower().split()
        if not fields[0].startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        instances.append((fields[0], nodes[:-1], nodes[-1], line))
    return ports, instances


def core_subckt(keep=PULSE_CELLS, tied=None):
    """The receive lane's own instances of the kept blocks as subcircuit model_core, with the lane's node
    names, so that port changes made in rx_lane carry over. Clock buffers stay only where a kept block
    uses their outputs. Returns the text and the port list."""
    ports, instances = lane_instances()

    # keep clock buffers that drive a kept block
    kept = [item for item in instances if item[2] in keep and item[2] != "clk_buf"]
    used = {node for item in kept for node in item[1]}
    kept += [item for item in instances if item[2] == "clk_buf" and "clk_buf" in keep and set(item[1][2:4]) & used]
    kept.sort(key=instances.index)

    tied = dict(tied or {})
    body = []
    nodes = set()
    for name, instance_nodes, cell, line in kept:
        mapped = [tied.get(node, node) for node in instance_nodes]
        nodes.update(mapped)
        params = [field for field in line.split()[1:] if "=" in field]
        body.append(" ".join([name] + mapped + [cell] + params))
    core_ports = [port for port in ports if port in nodes]
    text = "\n".join([".subckt model_core " + " ".join(core_ports)] + body + [".ends model_core"])
    return text, core_ports


# States at time zero
# A latch, a flop or a converter that the clocks at time zero leave holding has more than one DC solution,
# and Newton, gmin and source stepping can all fail on it. Each deck gives such cells the state that its
# own clock levels at time zero and each cell's last input imply; tracking latches and followers get none.
CML_SWING = 0.29
DRIVEN = {"0", "gnd", "vcc_supply", "vdd_supply"}
FOLLOWERS = {"clk_buf": ("inp", "outp", "outn", False), "deser4_clock_input": ("a", "y", None, True),
             "deser4_clock_inverter": ("a", "y", None, True), "deser4_word_inverter": ("a", "y", None, True),
             "deser4_clock_delay": ("a", "y", None, False), "deser4_word_delay": ("a", "y", None, False)}
CONVERTERS = {"clk2cmos", "cml2cmos"}
CML_LATCHES = {"cml_latch"}
CMOS_LATCHES = {"deser4_latch", "deser4_word_latch"}
COMPARATORS = {"dc_sense"}
STATE_CELLS = set(FOLLOWERS) | CONVERTERS | CML_LATCHES | CMOS_LATCHES | COMPARATORS


def high_at_zero(period, rise, edge=CLOCK_EDGE):
    """True where the p side of a bench clock (sources.clock_pair) stands high at time zero."""
    return sources.clock_points(period, rise, edge, 0.0, 1.0, 0.0)[0][1] == 1.0


def pair_levels(pairs):
    """Logic levels of both sides of each named pair {name: p side high}."""
    levels = {}
    for name, high in pairs.items():
        levels[f"{name}p"] = bool(high)
        levels[f"{name}n"] = not high
    return levels


def circuit_files():
    folder = os.path.join(ROOT, "circuits")
    return sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".spice"))


def subckt_bodies(paths):
    """{cell: (ports, [(instance, nodes, cell)])} of every subcircuit in the files."""
    bodies = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            fields = line.lower().split()
            if fields[0] == ".subckt":
                current = fields[1]
                bodies[current] = ([f for f in fields[2:] if "=" not in f and f != "params:"], [])
            elif fields[0] == ".ends":
                current = None
            elif current and fields[0].startswith("x"):
                nodes = [f for f in fields[1:] if "=" not in f]
                bodies[current][1].append((fields[0], nodes[:-1], nodes[-1]))
    return bodies


def state_cells(bodies, instances, prefix, connections, top=True):
    """Cells of STATE_CELLS below the instances as (cell, path, {port: node}). An instance node takes its
    name from connections, else prefix.node (the bare node where prefix is empty). Below the top, a cell
    that no netlist defines is a kit device."""
    def node(name):
        if name in connections:
            return connections[name]
        return f"{prefix}.{name}" if prefix else name

    cells = []
    for name, nodes, cell in instances:
        path = f"{prefix}.{name}" if prefix else name
        if cell not in bodies:
            if top:
                raise BenchError(f"no netlist defines {cell}, used by {path}")
            continue
        ports, children = bodies[cell]
        if len(ports) != len(nodes):
            raise BenchError(f"{path} connects {len(nodes)} nodes to the {len(ports)} ports of {cell}")
        mapped = dict(zip(ports, [node(item) for item in nodes]))
        if cell in STATE_CELLS:
            cells.append((cell, path, mapped))
        elif children:
            cells += state_cells(bodies, children, path, mapped, top=False)
    return cells


def _cell_state(cell, path, ports, known, vcc, vdd, guess):
    """Output levels and node voltages of one cell, or None while its clock or (with guess False) the input
    of a cell that holds is not known yet. A holding cell with an unknown input takes low."""
    def rail(high):
        return vdd if high else 0.0

    if cell in FOLLOWERS:
        source, plus, minus, inverting = FOLLOWERS[cell]
        if ports[source] not in known:
            return None
        level = known[ports[source]] != inverting
        levels = {ports[plus]: level}
        if minus:
            levels[ports[minus]] = not level
        return levels, {}
    if cell in CONVERTERS:
        if ports["inp"] not in known:
            return None
        level = known[ports["inp"]]
        return {ports["out"]: level}, {f"{path}.amp": rail(level), f"{path}.ampb": rail(not level),
                                        ports["out"]: rail(level)}
    clock = {"cml_latch": "ck", "deser4_latch": "en", "deser4_word_latch": "en", "dc_sense": "ck"}[cell]
    if ports[clock] not in known:
        return None
    tracking = known[ports[clock]]
    data = {"cml_latch": "dp", "deser4_latch": "a", "deser4_word_latch": "a", "dc_sense": "inp"}[cell]
    if ports[data] in known:
        level = known[ports[data]]
    elif guess and (not tracking or cell in COMPARATORS):
        level = False
    else:
        return None
    if cell in CML_LATCHES:
        levels = {ports["qp"]: level, ports["qn"]: not level}
        if tracking:
            return levels, {}
        cml = {True: vcc, False: vcc - CML_SWING}
        return levels, {ports["qp"]: cml[level], ports["qn"]: cml[not level]}
    if cell in CMOS_LATCHES:
        if tracking:
            return {ports["y"]: not level, ports["b"]: level}, {}
        return ({ports["y"]: not level, ports["b"]: level},
                {f"{path}.x": rail(level), ports["y"]: rail(not level), ports["b"]: rail(level)})

    # dc_sense: the set-reset latch holds the last decision, which evaluates to one where ck is high
    states = {f"{path}.qa": rail(level), f"{path}.qb": rail(not level), f"{path}.outb": rail(not level),
              ports["out"]: rail(level)}
    if tracking:
        states.update({f"{path}.o1": rail(not level), f"{path}.o2": rail(level)})
    return {ports["out"]: level}, states


def logic_states(cells, levels, vcc, vdd, driven=(), unset=()):
    """Node voltages for every cell that holds at time zero, and the paths of those cells. levels gives the
    logic level of the nodes known at time zero (clock pins, tied and driven inputs). Nodes in driven and
    DRIVEN are left out, and so are the states of cells named in unset, whose levels still pass on."""
    known = {"0": False, "gnd": False, "vcc_supply": True, "vdd_supply": True}
    known.update(levels)
    states, held = {}, []
    pending = list(cells)
    while pending:
        for guess in (False, True):
            done = None
            for item in pending:
                result = _cell_state(*item, known, vcc, vdd, guess)
                if result is not None:
                    done = item, result
                    break
            if done:
                break
        if done is None:
            break
        (cell, path, _), (outputs, voltages) = done
        pending.remove(done[0])
        known.update(outputs)
        if voltages and cell not in unset:
            held.append(path)
            states.update(voltages)
    skip = DRIVEN | set(driven)
    return {node: value for node, value in states.items() if node not in skip}, held


def lane_states(levels, vcc, vdd, prefix="xlane", connections=None, keep=None, drop=None, tied=None, driven=(),
                unset=()):
    """States of the receive lane's cells at time zero (logic_states) for the rx_lane instances whose names
    start with keep and not with drop, with tied renaming rx_lane nodes first and connections giving the
    deck's node of each rx_lane port; other nodes are prefix.node."""
    ports, instances = lane_instances()
    tied = dict(tied or {})
    connections = dict(connections or {})
    chosen = []
    for name, nodes, cell, _ in instances:
        if (keep and not name.startswith(tuple(keep))) or (drop and name.startswith(tuple(drop))):
            continue
        chosen.append((name, [tied.get(node, node) for node in nodes], cell))
    lane_ports = {port: connections.get(port, f"{prefix}.{port}" if prefix else port) for port in ports}
    lane_ports.update({node: connections.get(node, lane_ports.get(node, node)) for node in tied.values()})
    cells = state_cells(subckt_bodies(circuit_files()), chosen, prefix, lane_ports)
    return logic_states(cells, levels, vcc, vdd, driven, unset)


def instance_states(lines, levels, vcc, vdd, prefix="", connections=None, driven=()):
    """logic_states of the instance lines of a deck or of a subcircuit body (prefix and connections as in
    state_cells)."""
    instances = []
    for line in lines:
        fields = line.lower().split()
        if fields and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            instances.append((fields[0], nodes[:-1], nodes[-1]))
    cells = state_cells(subckt_bodies(circuit_files()), instances, prefix, dict(connections or {}))
    return logic_states(cells, levels, vcc, vdd, driven)


def bench_clock_levels():
    """Logic levels of the four bench clock pairs at time zero (clock_lines)."""
    return pair_levels({f"p{theta}": high_at_zero(CYCLE_PS, FIRST_EDGE + UI_PS * theta // 90)
                        for theta in (0, 90, 180, 270)})


def core_states(core_text, core_ports, connections, vcc, vdd):
    """.nodeset lines for the holding cells of model_core at the bench clocks' time-zero levels."""
    body = [line for line in core_text.splitlines() if line.lower().startswith("x")]
    states, held = instance_states(body, bench_clock_levels(), vcc, vdd, prefix="xcore",
                                   connections=dict(zip(core_ports, connections)))
    if not states:
        return []
    return [f"* {len(held)} holding cells in their time-zero states"] + nodeset_lines(states)


def nodeset_lines(states, keyword=".nodeset", per_line=6):
    names = sorted(states)
    return [f"{keyword} " + " ".join(f"v({name})={states[name]:.6g}" for name in names[start:start + per_line])
            for start in range(0, len(names), per_line)]


# Stimulus
def pulse_light_points(pulses, levels=(LIGHT_ZERO, LIGHT_ONE)):
    """Light points (ps, mW): zero level with a 100 ps one for each (bit, skew_ps), the bit's edge at
    FIRST_EDGE + 100 bit - skew at the pins. The source has no breakpoints (model.sources), so a light
    corner may sit on a clock corner. levels gives the zero and one levels."""
    zero, one = levels
    points = [(0.0, zero)]
    for bit, skew in sorted(pulses, key=lambda item: item[0] * UI_PS - item[1]):
        rise = FIRST_EDGE + UI_PS * bit - skew
        if rise - LIGHT_EDGE / 2 <= points[-1][0]:
            raise BenchError("light pulses overlap or start before time zero")
        points += [(rise - LIGHT_EDGE / 2, zero), (rise + LIGHT_EDGE / 2, one),
                   (rise + UI_PS - LIGHT_EDGE / 2, one), (rise + UI_PS + LIGHT_EDGE / 2, zero)]
    return points


def pulse_plan(skews, spacing=PULSE_SPACING, first=FIRST_PULSE_BIT, group_spacing=None):
    """Four pulses for each skew, on bits of all four residues mod 4, spacing UI apart. The first pulse
    of each skew follows the last of the skew before by group_spacing UI (spacing if not given)."""
    group_spacing = spacing if group_spacing is None else group_spacing
    if spacing % 2 == 0:
        raise BenchError(f"pulses {spacing} UI apart do not reach all four slices")
    if min(spacing, group_spacing) < PRECURSORS + POSTCURSORS + 1:
        raise BenchError("pulses closer than their cursor span")
    pulses = []
    bit = first
    for skew in skews:
        for _ in range(4):
            pulses.append((bit, float(skew)))
            bit += spacing
        bit += group_spacing - spacing
    return pulses


# Decks
def supply_lines(corner):
    return [
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vcc={corner['vcc']}",
        "vvcc vcc_supply 0 {vcc}",
        "vvdd vdd_supply 0 {vdd}",
        "iref vcc_supply iref 100u",
        "rref vcc_supply iref 1meg",
    ]


def dac_nodes(code=DAC_CODE):
    return ["vdd_supply" if (code >> i) & 1 else "0" for i in range(7, -1, -1)]


def core_connections(core_ports, code=DAC_CODE):
    """Top-level node of every model_core port: bench clocks, codes at their levels, trims at code 0."""
    dac = dict(zip([f"dac{i}" for i in range(7, -1, -1)], dac_nodes(code)))
    connections = []
    for port in core_ports:
        if port in ("vcc",):
            connections.append("vcc_supply")
        elif port == "vdd":
            connections.append("vdd_supply")
        elif port == "vss":
            connections.append("0")
        elif port in dac:
            connections.append(dac[port])
        elif port.startswith("trim") or port.startswith("sense"):
            connections.append("0")
        else:
            connections.append(port)
    return connections


def slice_start(vcc):
    """Slices 0 and 1 in reset, 3 half way through its window and 2 holding."""
    return [
        "* start from slices 0 and 1 in reset, 3 half way through its window and 2 holding",
        f".ic v(xcore.s0p)={vcc} v(xcore.s0n)={vcc} v(xcore.s1p)={vcc} v(xcore.s1n)={vcc}",
        f".ic v(xcore.s3p)={vcc - 0.17:.3f} v(xcore.s3n)={vcc - 0.17:.3f} "
        f"v(xcore.s2p)={vcc - 0.35:.3f} v(xcore.s2n)={vcc - 0.35:.3f}",
    ]


def clock_lines(vcc, stop_ps):
    """The four clock pairs at the pins, swinging from VCC - 0.7 V to VCC + 0.1 V."""
    lines = []
    for theta in (0, 90, 180, 270):
        lines += sources.clock_pair(f"p{theta}", f"p{theta}", CYCLE_PS, FIRST_EDGE + UI_PS * theta // 90,
                                    CLOCK_EDGE, f"{vcc - 0.7:.4f}", f"{vcc + 0.1:.4f}", stop_ps)
    return lines


def pulse_deck(corner, files, core_text, core_ports, pulses, stop_ps, conditions, klu=False, code=DAC_CODE,
               levels=(LIGHT_ZERO, LIGHT_ONE)):
    vcc = corner["vcc"]
    connections = core_connections(core_ports, code)
    lines = ["* Model bench pulse response", f".include {corner['header']}"]
    lines += [f".include {path}" for path in files]
    lines += ["", core_text, ""]
    solver = " klu" if klu else ""
    lines += supply_lines(corner) + [
        f".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2 itl4=50 interp acct{solver}",
        "",
        "* light and the dark dummy",
    ] + sources.light_lines(pulse_light_points(pulses, levels)) + FAR_ENDS + [
        "",
        "* clocks",
    ]
    lines += clock_lines(vcc, stop_ps)
    lines += [""] + slice_start(vcc) + conditions
    lines += core_states(core_text, core_ports, connections, vcc, corner["vdd"]) + [
        "",
        "xcore " + " ".join(connections) + " model_core",
        "",
        f".tran 5p {stop_ps:.0f}p",
        ".save " + " ".join(f"v({node})" for node in pulse_vectors()),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_vectors():
    names = [f"xcore.s{k}{side}" for k in range(4) for side in "pn"]
    names += [f"xcore.{node}" for node in ("k270p", "k270n", "k180p", "k180n", "k0p", "k0n", "k90p", "k90n",
                                             "chp", "chn", "cmfba", "cmfbb")]
    names += [f"xcore.rst{k}" for k in range(4)]
    return names


# Running
FAILURE_MARKERS = ("timestep too small", "simulation(s) aborted", "doanalyses: ", "fatal error", "error on line",
                   "unknown subckt", "could not find a valid")


def run_ngspice(folder, deck, log_path, raw_path=None, markers=FAILURE_MARKERS):
    """Runs a deck in batch mode, tallies its counts and returns its log; a log holding any of the markers
    is a failure."""
    command = ["ngspice", "-b"] + (["-r", raw_path] if raw_path else []) + [deck]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        text = log.read()
    kit.tally(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}:\n" + text[-1500:])
    lowered = text.lower()
    for marker in markers:
        if marker in lowered:
            raise BenchError(f"ngspice reported '{marker}', see {log_path}")
    return text


# Noise bench
def subckt_ports(files, cell):
    for path in files:
        for line in logical_lines(path):
            fields = line.lower().split()
            if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
                return [field for field in fields[2:] if "=" not in field and field != "params:"]
    raise BenchError(f"no netlist defines {cell}")


def static_clocks(instances, gm_ports):
    """Pin level of each phase buffer's inp (True high) that steers each gm stage into its slice a with
    the enable of a dump path, if any, on that slice too."""
    buffers = {item[1][2]: (item[0], True) for item in instances if item[2] == "clk_buf"}
    buffers.update({item[1][3]: (item[0], False) for item in instances if item[2] == "clk_buf"})
    wanted = {"cka": True, "ckb": False, "ena": True, "enb": False}
    levels = {}
    for name, nodes, cell, _ in instances:
        if cell != "gm_stage":
            continue
        mapping = dict(zip(gm_ports, nodes))
        for port, high in wanted.items():
            if port not in mapping:
                continue
            if mapping[port] not in buffers:
                raise BenchError(f"{name}.{port} is not driven by a phase buffer")
            buffer, is_outp = buffers[mapping[port]]
            level = high == is_outp
            if levels.setdefault(buffer, level) != level:
                raise BenchError(f"{name} needs {buffer} both high and low to steer into one slice")
    return levels


def noise_deck(corner, files, cmfb_lines, light=(LIGHT_ZERO + LIGHT_ONE) / 2):
    """The lane's front end, dc_sense load and both gm stages at the average light, each gm steered into
    slice 0 or 1, whose nodes are held at their end-of-window level through ammeters, so that the
    analyses see the short-circuit output current. Slice 2 keeps its real loads for the node
    capacitance, and a spare latch in track mode gives the latch input noise."""
    vcc = corner["vcc"]
    node = vcc - NODE_BELOW_VCC
    high = f"{vcc + 0.1:.4f}"
    low = f"{vcc - 0.7:.4f}"
    ports, instances = lane_instances()
    gm_ports = subckt_ports(files, "gm_stage")
    levels = static_clocks(instances, gm_ports)

    # the lane's own instances, with open reset switches, codes at zero and the CMFB outputs left open
    renamed = {"vcc": "vcc_supply", "vdd": "vdd_supply", "vss": "0", "wclk": "0"}
    renamed.update({f"rst{k}": "vcc_supply" for k in range(4)})
    renamed.update(dict(zip([f"dac{i}" for i in range(7, -1, -1)], dac_nodes())))
    keep = {"bias", "frontend", "dc_sense", "gm_stage", "id_array", "cmfb"}
    slices = {"xtrim0", "xtrim1", "xtrim2", "xlatch0", "xlatch1", "xlatch2"}
    body = []
    used_buffers = set()
    for name, nodes, cell, line in instances:
        if cell not in keep and name not in slices:
            continue
        mapped = []
        for node_name in nodes:
            if node_name.startswith("trim") or node_name.startswith("sense"):
                mapped.append("0")
            elif cell == "cmfb" and node_name in ("cmfba", "cmfbb"):
                mapped.append(f"{node_name}_open")
            else:
                mapped.append(renamed.get(node_name, node_name))
        params = [field for field in line.split()[1:] if "=" in field]
        body.append(" ".join([name] + mapped + [cell] + params))
        used_buffers.update(node_name for node_name in nodes if node_name.startswith("k"))
    clocks = []
    for name, nodes, cell, line in instances:
        if cell != "clk_buf" or not set(nodes[2:4]) & used_buffers:
            continue
        pin_high = levels.get(name, True)
        plus, minus = (high, low) if pin_high else (low, high)
        clocks += [f"v{nodes[0]} {nodes[0]}_src 0 {plus}", f"r{nodes[0]} {nodes[0]}_src {nodes[0]} 50",
                   f"v{nodes[1]} {nodes[1]}_src 0 {minus}", f"r{nodes[1]} {nodes[1]}_src {nodes[1]} 50",
                   " ".join([name] + [renamed.get(n, n) for n in nodes] + [cell])]

    # pin levels of the static phases for the holding latches' states
    pins = {}
    for name, nodes, cell, line in instances:
        if cell == "clk_buf" and set(nodes[2:4]) & used_buffers:
            pins[nodes[0]] = levels.get(name, True)
            pins[nodes[1]] = not pins[nodes[0]]

    # the spare latch tracks on the first phase buffer output that sits high
    spare = None
    for name, nodes, cell, line in instances:
        if cell == "clk_buf" and name in levels:
            spare = (nodes[2], nodes[3]) if levels[name] else (nodes[3], nodes[2])
            break
    if spare is None:
        raise BenchError("no static phase for the spare latch")

    lines = ["* Model bench noise", f".include {corner['header']}"]
    lines += [f".include {path}" for path in files]
    lines += supply_lines(corner) + [
        "",
        "* light at the average, ac 1 mW for the gain",
        f"vlight light 0 dc {light} ac 1",
    ] + FAR_ENDS + [
        "",
        "* static phases: gm A into slice 0, gm B into slice 1",
    ] + clocks + [
        "",
        "* lane blocks, the CMFB lines held at their working values from the pulse run",
    ] + body + [
        f"vcmfba cmfba 0 {cmfb_lines[0]:.5f}",
        f"vcmfbb cmfbb 0 {cmfb_lines[1]:.5f}",
        "",
        "* ammeters into the held nodes, and their difference in volts per ampere",
        f"vnode held 0 {node:.4f}",
        "vam0p s0p held 0",
        "vam0n s0n held 0",
        "vam1p s1p held 0",
        "vam1n s1n held 0",
        "hout0 out0 0 vam0p 1",
        "hneg0 out0neg 0 vam0n 1",
        "hout1 out1 0 vam1p 1",
        "hneg1 out1neg 0 vam1n 1",
        "",
        "* slice 2 and 3 nodes fed through chokes, slice 2 probed with 1 A ac",
        "lfeed2p held s2p 1",
        "lfeed2n held s2n 1",
        "lfeed3p held s3p 1",
        "lfeed3n held s3n 1",
        "iprobe 0 s2p dc 0 ac 1",
        "",
        "* spare latch with inputs held, driven differentially for its gain",
        f"vlatchp latchp 0 dc {node:.4f} ac 0.5",
        f"vlatchn latchn 0 dc {node:.4f} ac 0.5 180",
        f"xlatchspare latchp latchn {spare[0]} {spare[1]} lsp lsn vcc_supply 0 ib2 cml_latch",
        "",
    ]
    states, held = instance_states(body + [line for line in clocks if line.startswith("x")], pins, vcc, corner["vdd"])
    if states:
        lines += [f"* {len(held)} holding cells in their states at the static phases"] + nodeset_lines(states) + [""]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out0,out0neg) vlight dec 20 1meg 100g",
        "setplot noise1",
        "wrdata noise_slice0.txt onoise_spectrum",
        "noise v(out1,out1neg) vlight dec 20 1meg 100g",
        "setplot noise3",
        "wrdata noise_slice1.txt onoise_spectrum",
        "noise v(lsp,lsn) vlatchp dec 20 1meg 100g",
        "setplot noise5",
        "wrdata noise_latch.txt onoise_spectrum",
        "ac dec 20 1meg 100g",
        "wrdata gain.txt vr(out0) vi(out0) vr(out0neg) vi(out0neg) vr(out1) vi(out1) vr(out1neg) vi(out1neg) "
        "vr(s2p) vi(s2p) vr(lsp) vi(lsp) vr(lsn) vi(lsn)",
        kit.RUSAGE,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Start levels on the lane's codes
# Both CMFB integrators are held at their untrimmed line plus each step in turn, for the cycles given, and
# the lane's levels are found where the current into the held node passes through zero. The first level
# is held for 6 ns because the gm stages' dump threshold (mid, about 2.5 ns) starts up to 10 mV from its
# running value, which moved the held currents by several uA.
TRIM_STEPS = (0.0, -0.1, -0.2)
TRIM_FIRST_CYCLES = 15
TRIM_STEP_CYCLES = 3
TRIM_RAMP_PS = 40


def code_pins(codes):
    """Top-level node of every code pin of rx_lane for the codes (dac, trim, sense)."""
    bits = {f"dac{i}": (codes["dac"] >> i) & 1 for i in range(8)}
    for k, (sign, magnitude) in enumerate(codes["trim"]):
        bits.update({f"trim{k}_{i}": (magnitude >> i) & 1 for i in range(6)})
        bits[f"trim{k}_sign"] = sign
    sign, magnitude = codes["sense"]
    bits.update({f"sense{i}": (magnitude >> i) & 1 for i in range(6)})
    bits["sense_sign"] = sign
    return {name: "vdd_supply" if bit else "0" for name, bit in bits.items()}


def trim_stretches():
    """(start, end) of each held level in ps, on whole P periods."""
    stretches, start = [], 0
    for index in range(len(TRIM_STEPS)):
        cycles = TRIM_FIRST_CYCLES if index == 0 else TRIM_STEP_CYCLES
        stretches.append((start, start + cycles * CYCLE_PS))
        start += cycles * CYCLE_PS
    return stretches


def trimmed_deck(corner, files, core_text, core_ports, codes, cmfb_lines):
    """The pulse bench's core on the lane's codes at the average light, with both CMFB integrators held
    by sources that step through TRIM_STEPS below their untrimmed lines."""
    vcc = corner["vcc"]
    stretches = trim_stretches()
    stop_ps = stretches[-1][1]
    pins = code_pins(codes)
    named = {"vcc": "vcc_supply", "vdd": "vdd_supply", "vss": "0"}
    connections = [named.get(port, pins.get(port, port)) for port in core_ports]

    lines = ["* Model bench CMFB levels on the lane's codes", f".include {corner['header']}"]
    lines += [f".include {path}" for path in files]
    lines += ["", core_text, ""]
    lines += supply_lines(corner) + [
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2 itl4=50 interp acct",
        ".options klu",
        "",
        "* light at the average and the dark dummy",
        f"vlight light 0 {(LIGHT_ZERO + LIGHT_ONE) / 2}",
    ] + FAR_ENDS + [
        "",
        "* clocks",
    ]
    lines += clock_lines(vcc, stop_ps)
    lines += ["", "* CMFB integrators held at each level in turn"]
    for side, line in zip("ab", cmfb_lines):
        points = []
        for (start, end), step in zip(stretches, TRIM_STEPS):
            level = f"{line + step:.5f}"
            begin = start + (TRIM_RAMP_PS if start else 0)
            points += [f"{begin * 1e-12:.4g} {level}", f"{end * 1e-12:.4g} {level}"]
        lines.append(f"vheld{side} xcore.cmfb{side} 0 pwl(" + " ".join(points) + ")")

    # Only the slices get starting values. With the front-end prelude's values as well, gmin stepping
    # took five times as long at ss_hot, and with no starting values at all the operating point failed.
    lines += [""] + slice_start(vcc) + core_states(core_text, core_ports, connections, vcc, corner["vdd"]) + [
        "",
        "xcore " + " ".join(connections) + " model_core",
        "",
        f".tran 5p {stop_ps:.0f}p",
        ".save " + " ".join(f"v({node})" for node in pulse_vectors() + ["xcore.xgma.mid", "xcore.xgmb.mid"])
        + " i(vhelda) i(vheldb)",
        ".end",
    ]
    return "\n".join(lines) + "\n"
