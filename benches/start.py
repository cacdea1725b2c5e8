#!/usr/bin/env python3
"""Operating point start bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import types

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import lane  # noqa: E402
import lanemeasure as lm  # noqa: E402
import offset  # noqa: E402
import overload  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import decks, runs, steps  # noqa: E402
import model_bench  # noqa: E402

# lights as (average, peak to peak) in uA
OWN_LIGHT = (75.0, 50.0)
NEIGHBOUR_LIGHTS = ((100.0, 0.0), (50.0, 0.0))
OVERLOAD_LIGHT = (200.0, 400.0)
CODE_SPAN = 8

# The pulse deck's operating point costs 8 to 15 CPU s, so it is solved on the own code and at the overload
# light only. Its run is cut to 100 ps after the operating point, because with a 5 ps stop the first time
# point failed ('timestep too small') after a good operating point.
PULSE_STOP = ".tran 5p 100p"

# front deck's DAC pins, driven by sources
DAC_PINS = [f"dacpin{bit}" for bit in range(7, -1, -1)]

FAILED = ("could not be simulated", "timestep too small", "simulation(s) aborted", "dc solution failed",
          "doanalyses:", "fatal error", "error on line", "unknown subckt", "could not find a valid")
METHODS = (("transient op finished", "transient operating point"), ("source stepping completed", "source stepping"),
           ("true gmin stepping completed", "true gmin stepping"), ("dynamic gmin stepping completed",
                                                                    "dynamic gmin stepping"))


class StartError(Exception):
    pass


def note(message):
    print(f"start: {message}", file=sys.stderr, flush=True)


def fail(message):
    note(message)
    sys.exit(2)


# Points
def light_levels(light):
    """Zero and one levels in mW of a light (average, peak to peak) in uA."""
    average, swing = light
    zero, one = average - swing / 2, average + swing / 2
    if zero < 0 or swing < 0:
        raise StartError(f"a light of {average:g} uA with {swing:g} uApp goes below zero")
    return zero / steps.RESPONSIVITY_UA_PER_MW, one / steps.RESPONSIVITY_UA_PER_MW


def code_range(code, span=CODE_SPAN, codes=steps.DAC_CODES):
    """Every code within span of code, inside the DAC's range."""
    if not 0 <= code < codes:
        raise StartError(f"DAC code {code} is outside 0 to {codes - 1}")
    return list(range(max(0, code - span), min(codes - 1, code + span) + 1))


def plan(front, own_code, overload_code):
    """(deck, light, code) of every point: on the lane's front deck the own light over the codes near its
    code, each neighbour light on the own code and the overload light on the code that cancels it; on the
    pulse deck the own light on the own code and the overload light on its code."""
    points = [(front, OWN_LIGHT, code) for code in code_range(own_code)]
    points += [(front, light, own_code) for light in NEIGHBOUR_LIGHTS]
    points.append((front, OVERLOAD_LIGHT, overload_code))
    points += [("pulse", OWN_LIGHT, own_code), ("pulse", OVERLOAD_LIGHT, overload_code)]
    return points


def light_groups(points):
    """Runs of points on one deck and one light, in order, as (deck, light, codes)."""
    groups = []
    for deck, light, code in points:
        if groups and groups[-1][:2] == (deck, light):
            groups[-1][2].append(code)
        else:
            groups.append((deck, light, [code]))
    return groups


def describe(light):
    average, swing = light
    return f"{average:g} uA" + (f" ({swing:g} uApp)" if swing else " constant")


# Logs
def solved(text, result_path=None):
    """(converged, method, iterations, reason) of one ngspice session that ran one operating point. With
    result_path, the node voltages that wrnodev wrote must all be numbers."""
    lowered = text.lower()
    for marker in FAILED:
        if marker in lowered:
            return False, None, counted(text), f"ngspice reported '{marker}'"
    method = "Newton"
    for marker, name in METHODS:
        if marker in lowered:
            method = name
            break
    if result_path is not None:
        if not os.path.exists(result_path):
            return False, None, counted(text), f"{os.path.basename(result_path)} was not written"
        values = read_nodes(result_path)
        if len(values) < 20:
            return False, None, counted(text), f"only {len(values)} node voltages written"
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            return False, None, counted(text), f"{len(bad)} node voltages are not numbers ({', '.join(bad[:3])})"
    iterations = counted(text)
    if iterations is None:
        return False, None, None, "ngspice printed no counts"
    return True, method, iterations, ""


def counted(text):
    try:
        counts = kit.session_counts(text)
    except kit.KitError:
        return None
    return None if counts is None else counts["iterations"]


def read_nodes(path):
    """Node voltages of a wrnodev file; a line that is not a node voltage makes it unreadable."""
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            match = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", stripped)
            if not match:
                raise StartError(f"{path}: '{stripped[:60]}' is not a node voltage")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                values[match.group(1)] = float("nan")
    return values


def run_session(folder, name, text, raw=False):
    """Runs one deck in its own ngspice session; with raw, into name.raw, which a deck without output
    lines needs in batch mode."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    before = kit.cpu_seconds()
    with open(log_path, "w") as log:
        command = ["ngspice", "-b"] + (["-r", os.path.join(folder, f"{name}.raw")] if raw else []) + [deck]
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as log:
        output = log.read()
    kit.tally(output)
    if result.returncode != 0:
        output += f"\nfatal error: ngspice exited with {result.returncode}\n"
    return output, kit.cpu_seconds() - before


# Lane decks
class LaneDecks:
    """The lane bench's own helper decks of its operating point, at any light and code."""

    def __init__(self, folder, corner):
        self.folder = os.path.join(folder, "lane")
        os.makedirs(self.folder, exist_ok=True)
        self.corner = corner
        self.args = types.SimpleNamespace(standins="", real="", skew=lane.SKEW, shift=lane.SHIFT_RISE,
                                          word=lane.WORD_RISE)
        self.files, self.parents, self.far_end, _, _ = lane.netlist_files(self.args, lane.lane_cells())
        self.header = corner["header"] or lane.write_header(self.folder, corner["name"])
        if corner["header"]:
            kit.write_spiceinit(self.folder)
        count = int((lane.SETTLE_BUDGET_NS + lane.PIPELINE_BUDGET_NS) * 10) + 508 + lane.SPARE_BITS
        self.bits = lm.prbs7(count)

    def lines(self, blocks, light, code, name):
        codes = lm.check_codes(dict(lm.DEFAULT_CODES, dac=code))
        return lane.front_lines(self.args, self.corner, self.folder, self.files, self.parents, self.far_end,
                                self.header, self.bits, codes, blocks=blocks, levels=light_levels(light), name=name)

    def front(self, blocks, light, codes, name):
        """Outcomes of the front deck at one light over codes, solved in one session from scratch each:
        reset re-creates the circuit between points, and the DAC pins' sources are then altered."""
        deck = session_deck([self.lines(blocks, light, code, name) for code in codes], codes)
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(deck) + "\n")
        try:
            pipe = kit.Pipe(path, self.folder, os.path.join(self.folder, f"{name}.log"), "start-front-mark")
        except kit.KitError as problem:
            raise StartError(str(problem))
        outcomes, iterations = [], []
        try:
            pipe.run([])
            for index, code in enumerate(codes):
                result = os.path.join(self.folder, f"{name}_{code}.ic")
                if os.path.exists(result):
                    os.remove(result)
                before = pipe.cpu()
                try:
                    answer = "\n".join(pipe.run(point_commands(index, code, self.corner["vdd"], result)))
                except kit.KitError as problem:
                    answer = f"fatal error: {problem}"
                outcome = solved(answer, result) + (pipe.cpu() - before,)
                outcomes.append(outcome)
                iterations.append(outcome[2])
                if answer.startswith("fatal error"):
                    break
        finally:
            pipe.close()

        # reset clears ngspice's counts, so the pipe tallies the last point that printed them alone
        printed = [count for count in iterations if count is not None]
        kit.add_counts(dict(newton_iterations=sum(printed[:-1]), timepoints=0, ngspice_runs=0, uncounted_runs=0))
        outcomes += [(False, None, None, f"the session stopped, see {name}.log", 0.0)] * (len(codes) - len(outcomes))
        return outcomes


def session_deck(decks_by_code, codes):
    """One front deck for the given codes, with its DAC pins on sources and without its control section.
    The decks of the codes must differ in their lane instance only."""
    positions = dac_positions()
    variants = []
    for lines, code in zip(decks_by_code, codes):
        instance = lane.lane_instance(lm.check_codes(dict(lm.DEFAULT_CODES, dac=code)))
        found = [index for index in range(len(lines)) if lines[index:index + len(instance)] == instance]
        if len(found) != 1:
            raise StartError(f"the front deck at code {code} holds its lane instance {len(found)} times")
        sources = [f"v{pin} {pin} 0 0" for pin in DAC_PINS]
        variant = lines[:found[0]] + sources + pinned(instance, positions) + lines[found[0] + len(instance):]
        variants.append(variant)
    if any(variant != variants[0] for variant in variants[1:]):
        raise StartError("the front decks of the codes differ outside their DAC pins")
    deck = variants[0]
    if ".control" not in deck or ".endc" not in deck:
        raise StartError("the front deck has no control section")
    return deck[:deck.index(".control")] + deck[deck.index(".endc") + 1:]


def dac_positions():
    """Positions of the DAC pins among the lane's nodes, most significant bit first."""
    low = lane.lane_nodes(lm.check_codes(dict(lm.DEFAULT_CODES, dac=0)))
    positions = []
    for bit in range(7, -1, -1):
        nodes = lane.lane_nodes(lm.check_codes(dict(lm.DEFAULT_CODES, dac=1 << bit)))
        changed = [index for index, (before, after) in enumerate(zip(low, nodes)) if before != after]
        if len(changed) != 1:
            raise StartError(f"DAC bit {bit} moves {len(changed)} of the lane's nodes")
        positions += changed
    return positions


def pinned(instance, positions):
    """Lane instance lines with the nodes at the positions replaced by the DAC pins."""
    names = dict(zip(positions, DAC_PINS))
    lines, node = [], 0
    for line in instance:
        tokens = line.split()
        for index in range(1, len(tokens)):
            if node in names:
                tokens[index] = names[node]
            node += 1
        lines.append(" ".join(tokens))
    return lines


def point_commands(index, code, vdd, result):
    """Commands of one point of a front session; every point after the first starts from a reset."""
    commands = ["reset"] if index else []
    for bit, pin in zip(range(7, -1, -1), DAC_PINS):
        commands.append(f"alter v{pin} dc = {vdd if (code >> bit) & 1 else 0}")
    return commands + ["op", f"wrnodev {result}", kit.RUSAGE]


# Model deck
class PulseDeck:
    """The model bench's pulse deck, stopped after its transient's operating point. It runs under KLU and
    is repeated on SPARSE 1.3 where KLU fails, as the model bench does."""

    def __init__(self, folder, corner, signoff):
        self.folder = os.path.join(folder, "pulse")
        os.makedirs(self.folder, exist_ok=True)
        if signoff:
            self.corner = corner
        else:
            self.corner = decks.corner_by_name(corner["name"], self.folder)
        decks.write_spiceinit(self.folder)
        self.files = list(self.corner["netlists"]) + decks.parent_files()
        self.core, self.ports = decks.core_subckt(tied=runs.TIED)
        self.pulses = decks.pulse_plan(model_bench.SKEWS, spacing=model_bench.PULSE_SPACING,
                                       first=model_bench.FIRST_PULSE_BIT, group_spacing=model_bench.GROUP_SPACING)
        last = max(bit for bit, _ in self.pulses)
        self.stop_ps = decks.FIRST_EDGE + decks.UI_PS * (last + decks.POSTCURSORS + decks.TAIL_BITS + 3) + 20
        start = model_bench.CMFB_START
        self.conditions = [f".ic v(xcore.cmfba)={start:.4f} v(xcore.cmfbb)={start:.4f}"]

    def point(self, light, code, name):
        total = 0.0
        for klu in (True, False):
            text = decks.pulse_deck(self.corner, self.files, self.core, self.ports, self.pulses, self.stop_ps,
                                    self.conditions, klu=klu, code=code, levels=light_levels(light))
            lines = text.splitlines()
            stops = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
            if len(stops) != 1:
                raise StartError("the pulse deck does not hold exactly one .tran line")
            lines[stops[0]] = PULSE_STOP
            output, cpu = run_session(self.folder, name if klu else f"{name}_sparse", "\n".join(lines) + "\n",
                                      raw=True)
            total += cpu
            outcome = solved(output)
            if outcome[0]:
                break
        converged, method, iterations, reason = outcome
        if converged and not klu:
            method += " on SPARSE 1.3 after KLU failed"
        return converged, method, iterations, reason, total


# Whole lane
def lane_start(folder, code, corner_name):
    """The lane bench's own start and 300 ps on the code, trims at code 0."""
    command = [sys.executable, os.path.join(ROOT, "benches", "lane.py"), "--dir", os.path.join(folder, "lane_start"),
               "--start-only", "--dac", str(code)]
    if not os.environ.get("SIGNOFF_NETLIST"):
        command += ["--corner", corner_name]
    before = kit.cpu_seconds()
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    cpu = kit.cpu_seconds() - before
    with open(os.path.join(folder, "lane_start.err"), "w") as handle:
        handle.write(result.stderr)
    figures = printed_figures(result.stdout)
    try:
        kit.add_counts(figures)
    except kit.KitError as problem:
        kit.COUNTS["runs"] += 1
        kit.COUNTS["uncounted"] += 1
        return False, None, None, f"{problem}, see {folder}/lane_start.err", cpu
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()[-1:] or ["no message"]
        return False, None, int(figures["newton_iterations"]), f"{last[0]}, see {folder}/lane_start.err", cpu
    method = "second start" if "trying the next start" in result.stderr else "first start"
    return True, method, int(figures["newton_iterations"]), "", cpu


def printed_figures(text):
    """Figures that a child bench printed as 'name = value' lines."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def bench_report(result):
    """Notes one point that the offset or overload bench solved."""
    state = "solved" if result["converged"] else "FAILED"
    note(f"{result['deck']}, {result['light_ua']:g} uA, code {result['code']}: {state} in "
         f"{result['iterations']} iterations, {result['cpu_s']:.1f} CPU s")


PARTS = {"cpu_s": 0.0}


def part_cost(name):
    """Notes the CPU seconds since the last part."""
    now = kit.cpu_seconds()
    note(f"cost of the {name}: {now - PARTS['cpu_s']:.1f} CPU s")
    PARTS["cpu_s"] = now


def report(deck, light, code, outcome):
    converged, method, iterations, reason, cpu = outcome
    light_text = describe(light) if light else "bench light"
    code_text = f"code {code}" if code is not None else ""
    counts = f"{iterations} iterations" if iterations is not None else "no counts"
    if converged:
        note(f"{deck}, {light_text}, {code_text}: solved by {method} in {counts}, {cpu:.1f} CPU s")
    else:
        note(f"{deck}, {light_text}, {code_text}: FAILED ({reason}), {counts}, {cpu:.1f} CPU s")


def main():
    parser = argparse.ArgumentParser(description="operating points from scratch over lights and codes")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    args = parser.parse_args()

    signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    try:
        corner = kit.signoff_corner() or kit.named_corner(args.corner)
    except kit.KitError as problem:
        fail(str(problem))
    corner_name = corner["name"] if signoff else args.corner
    folder = os.environ.get("SIGNOFF_DIR") if signoff else args.dir
    if not folder:
        fail("give a run folder with --dir")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    hot = corner["temp"] > lane.HOT_C

    try:
        # codes that the logic would find, from the DAC alone at the TIA input
        model_corner = corner if signoff else decks.corner_by_name(args.corner, prepare(folder, "steps"))
        currents, _ = steps.dac_transfer(os.path.join(folder, "steps"), model_corner, OWN_LIGHT[0], report=note)
        part_cost("DAC transfer")
        own_code = steps.nearest_code(currents, OWN_LIGHT[0])
        overload_code = steps.nearest_code(currents, OVERLOAD_LIGHT[0])
        note(f"DAC {currents[0]:.2f} uA at code 0, {currents[-1]:.2f} uA at code {len(currents) - 1}: "
             f"code {own_code} for {OWN_LIGHT[0]:g} uA, code {overload_code} for {OVERLOAD_LIGHT[0]:g} uA")

        # helper decks of the start that the lane takes at this corner, and the model's pulse deck
        lanes = LaneDecks(folder, corner)
        pulse = PulseDeck(folder, corner, signoff)
        front = ("hot front", lane.FRONT_BLOCKS) if hot else ("cold front", lane.COLD_FRONT_BLOCKS)
        points = plan(front[0], own_code, overload_code)
        outcomes = []
        for index, (deck, light, codes) in enumerate(light_groups(points)):
            if deck == "pulse":
                results = [pulse.point(light, code, f"pulse{index}_{code}") for code in codes]
            else:
                results = lanes.front(front[1], light, codes, f"front{index}")
            for code, outcome in zip(codes, results):
                report(deck, light, code, outcome)
            outcomes += results
            part_cost(f"{deck} deck at {describe(light)}")

        # the offset and overload benches' own points
        for bench in (offset, overload):
            for result in bench.start_points(os.path.join(folder, bench.__name__), dict(corner), bench_report):
                outcomes.append((result["converged"], "the bench's own start", result["iterations"],
                                 "see the bench's log", result["cpu_s"]))
            part_cost(f"{bench.__name__} bench")

        # the whole lane's start on the own code
        if corner_name == "ss_hot":
            outcome = lane_start(folder, own_code, corner_name)
            report("whole lane start", None, own_code, outcome)
            outcomes.append(outcome)
            part_cost("whole lane start")
    except (StartError, steps.StepError, decks.BenchError, kit.KitError, lm.MeasureError, offset.BenchError,
            overload.BenchError) as problem:
        fail(str(problem))

    print(f"start_failures = {sum(not outcome[0] for outcome in outcomes)}")
    print(f"start_points = {len(outcomes)}")
    print(f"cpu_s = {kit.cpu_seconds():.4g}")
    for line in kit.count_lines():
        print(line)
    reference_figures(folder)


def prepare(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    decks.write_spiceinit(path)
    return path


def reference_figures(folder):
    """Cost of the one fixed reference deck on this machine."""
    try:
        import reference
    except ImportError:
        fail("benches/reference.py is missing, so the reference deck cannot be timed")
    try:
        figures = reference.run(folder)
    except kit.KitError as problem:
        fail(str(problem))
    for key in ("cpu_s", "iterations", "timepoints"):
        if key not in figures:
            fail(f"the reference run returned no {key}")
        print(f"reference_{key} = {figures[key]:.4g}" if key == "cpu_s" else f"reference_{key} = {figures[key]}")


if __name__ == "__main__":
    main()
