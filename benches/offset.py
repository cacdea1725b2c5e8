#!/usr/bin/env python3
"""Slice offset bench"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import lanemeasure as lm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PS = 1e-12
NS = 1e-9
UA = 1e-6

CORNERS = kit.CORNERS

CELLS = ["pad_esd", "tia", "dc_dac", "cherry_hooper", "dc_sense", "gm_stage", "id_array", "cmfb", "trim_dac",
         "cml_latch", "clk_buf", "rst_drv", "bias"]

# photodiode responsivity of the far-end model, A per mW of v(light)
RESPONSIVITY = 0.5e-3

# operating points
HOLD_BELOW_VCC = 0.35
CMFB_LINE = 1.1
CMFB_LINE_STEP = 0.3
CMFB_FLOOR = 0.4
CMFB_CEILING = 0.5
LATCH_PROBE = 2e-3
LIGHT_STEP = 2 * UA
AC_FREQUENCY = 1e9
RESET_DROP = 0.02
# differential step on the held nodes that gives the reset switches' conductance
RESET_PROBE = 1e-3
# sweep steps between two points of a slice sequence, where a DC sweep continues
SLICE_SUBSTEPS = 8
HOLD_RESISTANCE = 1.0
# Corners whose operating points step sources; every other corner steps gmin. From scratch, source
# stepping solved the deck only at ss_cold, and gmin stepping solved it at every locked corner. At tt and
# ff_cold a gmin retry in the same session after a failed source stepping failed too, so the method is
# chosen by corner rather than by fallback.
SOURCE_STEPPING_CORNERS = ("ss_cold",)
# The operating points are the points of one DC sweep of vcount, paused after each and resumed once the
# sources are altered, so that each continues from the one before. A sequence line rides on the count
# with the gain of its substeps, and a line parked below its table, moving down, stands at its first entry.
# Lines parked at -1e6 V made gmin stepping fail at ss_hot.
SWEEP_LIMIT = 100000
PARKED = -100.0
MAXORD = 2
# ngspice's DC sweep allocates its state vectors afresh and starts the points after its first from a state
# vector that no point has written yet, up to the integration order's number of points. The npn13G2 devices
# do not converge from that state at 0 C, so the sweep runs at order 1, which leaves one such point.
CONTINUATION_ORDER = 1

# The effective window is the overlap of open reset and steer less the edges; each ramp prints the node
# difference per photocurrent that it saw beside the figure that this window gives.
WINDOW = 90 * PS

# A trim current keeps flowing after the steer phase falls, until the latch has taken its decision, so
# it counts for more than the gm current. With the trims at zero a ramp at ss_cold sample 1 agreed with
# the operating points within 0.4 uA, but with the trims set it needed about 30 ps more on the trim
# currents at ss_cold and none at ss_hot. The lag is set between the two, and every run prints how far
# its ramp lands from the operating points.
TRIM_LAG = 20 * PS

# clocks at the pins, as the lane drives them
CLOCK_EDGE = 40 * PS
CLOCK_HIGH = 0.1
CLOCK_LOW = -0.7
PHASES = (0, 90, 180, 270)
P0_RISE = 50 * PS

# phases high while slice k integrates (UI k)
INTEGRATING = {0: (0, 270), 1: (0, 90), 2: (90, 180), 3: (180, 270)}
# slices in reset in UI k, whose reset switches the slice sequence of slice k measures
RESETTING = {1: (2, 3), 3: (0, 1)}
STEER = {0: ("k270p", "k270n"), 1: ("k180n", "k180p"), 2: ("k270n", "k270p"), 3: ("k180p", "k180n")}

# calibration
TRIM_BITS = 6
# sweep steps between two codes of the trim sequence, where a DC sweep continues
TRIM_SUBSTEPS = 8
SLICE_LOWERING_SIGN = 1
SENSE_LOWERING_SIGN = 0
SENSE_PASSES = 3
DAC_CODES = 256
DAC_LSB = 1 * UA
# codes either side of the first guess that one DAC sweep covers, and sweep steps from code to code
DAC_REACH = 12
DAC_SUBSTEPS = 4
# A DC loop code or a dc_sense trim changed in one step made ngspice solve the point from scratch at
# ss_cold. A change of a few code lines within a UI moves them over this many points, and a larger DAC
# change runs through the codes.
APPROACH_POINTS = 4
APPROACH_LINES = 3
# sequence lines of the paused sweep and the move of each a point
SEQUENCES = {"slseq": 1 / SLICE_SUBSTEPS, "seq": 1 / TRIM_SUBSTEPS, "dacseq": 1 / DAC_SUBSTEPS}

# ramp
# The light rises from the bottom of its reach at a fixed rate, turns once every slice's decision has
# changed and been repeated, and falls at the same rate until every slice has changed back. The
# transient pauses to read the decisions, so the legs cover only what the slices need and the reach
# costs nothing until it is used. Every resume costs about 0.8 CPU s, because ngspice repeats the
# temperature set-up of the ~220 HBT models whose tf depends on temper, so a pause is placed only
# where the windows of every slice could have completed its leg. The turn sets the light that each
# window meets, and with it where a threshold lands between two windows, so it stays where a pause
# every RAMP_CHECK would have placed it.
RAMP_WARM = 0.5 * NS
RAMP_CHECK = 200 * PS
# room past a leg's reach before a ramp counts as stuck
RAMP_MARGIN = 0.8 * NS
# A confirming ramp, or a ramp that starts again lower, continues the paused transient of the ramp before
# it, because a new transient solves its operating point from scratch (gmin stepping at ss_hot, about
# 3000 Newton iterations). The codes are altered at the pause, the light moves to its new start over
# at least RAMP_SETTLE, and the first ramp's transient runs long enough to leave room for it. After a
# code step of two LSBs the node difference at the window close was within 0.4 mV (0.06 uA) of its
# final value 1.1 ns later, and the confirming ramp starts 2.5 uA (0.8 ns) below its lowest expected
# threshold.
RAMP_SETTLE = 0.5 * NS
RAMP_SPARE = 12 * NS
# decided windows that must follow a slice's change before its leg may end
RAMP_AFTER = 1
# The falling leg's windows repeat the rising leg's node differences, and so the same bracket of the
# latch's sampling offset, where the turn plus the light's delay to the slice nodes falls on a window
# close (windows close 60 ps past every 100 ps, one slice after the other). The turn is placed half a
# slice spacing from there, so that the legs' windows of every slice fall a quarter of a window apart.
SLICE_SPACING = 100 * PS
CLOCK_PERIOD = 4 * SLICE_SPACING
WINDOW_CLOSE = 60 * PS
LIGHT_DELAY = 155 * PS
# least delay of the light to the slice nodes, below the 136 to 170 ps that the ramps' crossings show
LEAST_DELAY = 120 * PS
# The ramp reaches 9 uA either side of the operating-point prediction, because the trims' weight in the
# running slice is known only to about a third (see TRIM_LAG), a latch's offset while it samples differs
# from its tracking offset by up to 9 mV, and the replay misses the running slice by up to 4.7 uA. It
# starts 4.5 uA below the lowest prediction, and again from 9 uA below where a slice sits lower (the
# lowest slice of the sign-off of cbb72a9 sat 3.4 uA below its prediction). Both ramps move 1.2 uA from
# one window of a slice to the next.
RAMP_START = 4.5 * UA
RAMP_BELOW = 9 * UA
RAMP_ABOVE = 9 * UA
RAMP_RATE = 3 * UA / NS
# The confirming ramp starts from the running slice, and only the trims' weight over the codes moved
# is uncertain (up to 1.5 uA in the sign-off of cbb72a9).
CONFIRM_START = 2.5 * UA
CONFIRM_REACH = 5 * UA
CONFIRM_RATE = 3 * UA / NS
RAMP_GUARD = 0.25 * NS
RAMP_STEP = 3 * PS
DECISION_DELAY = 100 * PS
LATCH_LEVEL = 0.1
RAMP_VECTORS = ["light", "cmfba", "cmfbb", "k0p", "k0n", "k90p", "k90n", "k180p", "k180n", "k270p", "k270n"] + \
    [f"s{k}{side}" for k in range(4) for side in "pn"] + [f"l{k}{side}" for k in range(4) for side in "pn"]

# Start points are dark at code 0 and each row's light at the code that cancels it, with 8 codes either
# side where a solve from scratch is cheap. Above 60 C one costs about 16 CPU s, so the ends are left out.
START_LIGHTS = (20 * UA, 200 * UA)
START_SPAN = 8

# A latch load stands for the two track pairs of the demux that the bench leaves out.
DEMUX_INPUT = 20e-15


class BenchError(Exception):
    pass


def note(message):
    print(f"offset: {message}", file=sys.stderr, flush=True)


# Calibration replay
def successive_approximation(decide, lowering_sign, bits=TRIM_BITS):
    """Sign and magnitude search of the calibration logic. decide(sign, magnitude) gives 1 or 0.
    Returns (sign, magnitude, at_end_stop)."""
    start = decide(0, 0)
    sign = lowering_sign if start else 1 - lowering_sign
    magnitude = 0
    for bit in range(bits - 1, -1, -1):
        trial = magnitude | (1 << bit)
        if decide(sign, trial) == start:
            magnitude = trial
    full = (1 << bits) - 1
    return sign, magnitude, magnitude == full and decide(sign, full) == start


class TrimModel:
    """Decision variable of a comparator against its trim code, from measured bit weights. base is the
    value at sign 0 and magnitude 0, sign_step[s] the change from setting sign s at magnitude 0, and
    weights[s][b] the change from bit b at sign s. The variable is positive where the decision is one."""

    def __init__(self, base, sign_step, weights):
        self.base = base
        self.sign_step = sign_step
        self.weights = weights

    def value(self, sign, magnitude):
        total = self.base + self.sign_step[sign]
        for bit, weight in enumerate(self.weights[sign]):
            if magnitude >> bit & 1:
                total += weight
        return total

    def decide(self, sign, magnitude):
        return 1 if self.value(sign, magnitude) > 0 else 0

    def mean_step(self):
        spans = [abs(sum(self.weights[sign])) for sign in (0, 1)]
        return sum(spans) / (2 * ((1 << len(self.weights[0])) - 1))


def running_model(model, shift, scale):
    """The decision variable of a running slice whose threshold sits shift (A) from the model's, with
    scale the variable per ampere of photocurrent."""
    return TrimModel(model.base - shift * scale, model.sign_step, model.weights)


def worst_offset(offsets, dac_step):
    """Largest offset magnitude over the slices at both DAC codes that the DC loop alternates between,
    and the slice that has it."""
    worst, which = -1.0, None
    for k, offset in enumerate(offsets):
        for value in (offset, offset + dac_step):
            if not np.isfinite(value):
                raise BenchError(f"slice {k} has no finite offset")
            if abs(value) > worst:
                worst, which = abs(value), k
    if which is None:
        raise BenchError("no slice offset to judge")
    return worst, which


# Ramp
def ramp_points(low, high, rate, turn=None, start=0.0, warm=RAMP_WARM, present=None):
    """Light ramp as (time, photocurrent) corners: at low through the warm-up from start, then rising at
    rate, past high where turn is not given, or else up to turn and from there back down to low at the
    same rate. A ramp that continues a transient moves from the present light to low over its warm-up."""
    first = (start, low if present is None else present)
    rise = start + warm
    if turn is None:
        end = rise + 2 * (high - low) / rate
        return [first, (rise, low), (end, low + 2 * (high - low))]
    peak = low + (turn - rise) * rate
    return [first, (rise, low), (turn, peak), (turn + (peak - low) / rate, low)]


def turn_time(earliest):
    """First time from earliest at which the legs' windows of every slice fall a quarter of a window
    apart."""
    return earliest + (WINDOW_CLOSE + SLICE_SPACING / 2 - LIGHT_DELAY - earliest) % SLICE_SPACING


def leg_complete(outputs, rising):
    """Whether a leg's latch outputs so far (in time order) hold the change of decision followed by
    RAMP_AFTER decided windows."""
    outputs = np.asarray(outputs, dtype=float)
    if len(outputs) <= RAMP_AFTER:
        return False
    tail, before = outputs[-RAMP_AFTER:], outputs[:-RAMP_AFTER]
    settled = np.all(np.abs(tail) >= LATCH_LEVEL) and np.all((tail > 0) == rising)
    return bool(settled and np.any((before > 0) != rising))


def windows_to_complete(outputs, rising):
    """Fewest further windows after which a leg's latch outputs so far could be complete: none, RAMP_AFTER
    where the leg has changed or can change at its next window, or one more where it has yet to decide
    its starting side."""
    target = 1.0 if rising else -1.0
    for more in range(RAMP_AFTER + 1):
        if leg_complete(list(outputs) + [target] * more, rising):
            return more
    return RAMP_AFTER + 1


def next_check(legs, rising, now, limit, bounds=None):
    """Time of the next pause: the first point of the pause grid at which every slice's leg could be
    complete, given each slice's window closes and latch outputs read so far and the earliest window close
    at which it could complete (bounds, by slice), and no later than limit. Windows of a slice close one
    clock period apart."""
    earliest = now + SLICE_SPACING
    for k, (ends, outputs) in enumerate(legs):
        more = windows_to_complete(outputs, rising)
        if more:
            close = ends[-1] + more * CLOCK_PERIOD if len(ends) else -np.inf
            if bounds is not None:
                close = max(close, bounds[k])
            earliest = max(earliest, close + DECISION_DELAY)
    return grid_time(min(earliest, max(limit, now + SLICE_SPACING)))


def on_check_grid(rise, time, strict):
    """First check of a pause every RAMP_CHECK from the first after the rise at rise that falls at time or,
    where strict, after it."""
    first = grid_time(rise + RAMP_GUARD + RAMP_CHECK)
    count = max(np.ceil((time - first) / RAMP_CHECK - 1e-6), 0.0)
    if strict and first + count * RAMP_CHECK <= time + 1e-15:
        count += 1
    return first + count * RAMP_CHECK


def checked_turn(legs, rise, reach):
    """Turn of a ramp whose rising legs hold the given window closes and latch outputs, placed where a pause
    every RAMP_CHECK would have placed it: after the first such pause that had read every slice's
    completing window, or at which the light had reached its top at reach, and a guard after the last
    window read there."""
    readable = -np.inf
    for ends, outputs in legs:
        done = [n for n in range(len(outputs)) if leg_complete(outputs[:n + 1], True)]
        readable = max(readable, ends[done[0]] + DECISION_DELAY if done else np.inf)
    check = on_check_grid(rise, reach, False)
    if np.isfinite(readable):
        check = min(check, on_check_grid(rise, readable, True))
    last = -np.inf
    for ends, _ in legs:
        if len(ends):
            periods = np.ceil((check - DECISION_DELAY - ends[-1]) / CLOCK_PERIOD - 1e-6) - 1
            last = max(last, ends[-1] + max(periods, 0) * CLOCK_PERIOD)
    return turn_time(max(check, last + RAMP_GUARD))


def settling(start):
    """Time from the pause at start until a continued ramp rises: at least RAMP_SETTLE, and so much more that
    the rise starts a whole number of clock periods after a fresh ramp's, so that the windows meet the same
    light."""
    rise = start + RAMP_SETTLE
    extra = round(((RAMP_WARM - rise) % CLOCK_PERIOD) / PS) * PS
    return RAMP_SETTLE + (0.0 if extra >= CLOCK_PERIOD - PS / 2 else extra)


def grid_time(time):
    """First point of the pause grid from time on. Pauses fall between the clock edges, which fall 30 to 70
    ps past every 100 ps."""
    return float(np.ceil(time / SLICE_SPACING - 1e-6) * SLICE_SPACING)


def light_at(points, times):
    corners_t = np.array([point[0] for point in points])
    corners_i = np.array([point[1] for point in points])
    return np.interp(times, corners_t, corners_i)


def leg_change(light, difference, decisions, rising):
    """Index of the last window before one leg's decisions change. light, difference (end-of-window node
    difference) and decisions are per window in time order."""
    light = np.asarray(light, dtype=float)
    difference = np.asarray(difference, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(light) < 2 or len(difference) != len(light) or len(decisions) != len(light):
        raise BenchError(f"a ramp leg holds {len(light)} windows, too few or of unequal lengths")
    changes = np.nonzero(np.diff(decisions) != 0)[0]
    direction = "rising" if rising else "falling"
    if len(changes) == 0:
        raise BenchError(f"no decision changed over the {direction} leg "
                         f"({light.min() / UA:.2f} to {light.max() / UA:.2f} uA)")
    if len(changes) > 1:
        raise BenchError(f"the decisions changed {len(changes)} times over the {direction} leg")
    n = changes[0]
    expected = 0 if rising else 1
    if decisions[n] != expected:
        raise BenchError(f"the decisions went from {decisions[n]} to {decisions[n + 1]} on the {direction} leg, "
                         "so more light gave fewer ones")
    return n


def leg_threshold(light, difference, decisions, latch_offset, rising):
    """Photocurrent at which one leg's decisions change, placed where the node difference reaches the
    latch offset and kept between the two windows whose decisions differ."""
    n = leg_change(light, difference, decisions, rising)
    light = np.asarray(light, dtype=float)
    difference = np.asarray(difference, dtype=float)
    a, b = light[n], light[n + 1]
    va, vb = difference[n], difference[n + 1]
    estimate = (a + b) / 2 if vb == va else a + (latch_offset - va) * (b - a) / (vb - va)
    return float(min(max(estimate, min(a, b)), max(a, b))), abs(b - a)


def sampling_range(difference, changes, turn, known=None):
    """Node differences between which the clocked latch decides, where both legs' decisions change
    (changes holds the index of the last window before each change), narrowed to the range known from
    an earlier ramp where the two overlap. The range is empty (low above high) where the legs disagree."""
    difference = np.asarray(difference, dtype=float)
    ranges = []
    for start, n in ((0, changes[0]), (turn, changes[1])):
        pair = difference[start + n:start + n + 2]
        ranges.append((min(pair), max(pair)))
    low, high = max(ranges[0][0], ranges[1][0]), min(ranges[0][1], ranges[1][1])
    if known is not None and high >= low and min(high, known[1]) >= max(low, known[0]):
        low, high = max(low, known[0]), min(high, known[1])
    return low, high


def sampling_offset(difference, changes, turn, latch_offset, known=None):
    """Node difference at which the clocked latch decides. The tracking offset stands where it lies in
    the range or where the legs disagree."""
    low, high = sampling_range(difference, changes, turn, known)
    if high < low or low <= latch_offset <= high:
        return latch_offset
    return (low + high) / 2


def ramp_threshold(light, difference, decisions, latch_offset, turn, known=None):
    """Mean of the rising and falling crossings. light holds the ramp's photocurrent at each window's close,
    turn the index of the first window of the falling leg. The crossings are placed at the latch's
    sampling offset, which differs from its tracking offset by up to 9 mV. known is the range of the
    sampling offset from an earlier ramp of the same sample, or None. Returns the threshold, half the
    distance of the crossings, the wider leg's bracket, the sampling offset and its range."""
    changes = (leg_change(light[:turn], difference[:turn], decisions[:turn], True),
               leg_change(light[turn:], difference[turn:], decisions[turn:], False))
    offset = sampling_offset(difference, changes, turn, latch_offset, known)
    up, up_bracket = leg_threshold(light[:turn], difference[:turn], decisions[:turn], offset, True)
    down, down_bracket = leg_threshold(light[turn:], difference[turn:], decisions[turn:], offset, False)
    return (up + down) / 2, (up - down) / 2, max(up_bracket, down_bracket), offset, \
        sampling_range(difference, changes, turn, known)


# ngspice output
VALUE = re.compile(r"^([a-z]\([^)]*\)|[\w.#]+)\s*=\s*(\S+)$")
FAILURES = ("error", "timestep too small", "aborted", "doanalyses", "no convergence", "not found")


def parse_values(lines):
    """name = value lines of ngspice's print, real or 're,im'."""
    values = {}
    for line in lines:
        match = VALUE.match(line.strip().lower())
        if not match:
            continue
        name, text = match.groups()
        try:
            parts = [float(part) for part in text.split(",")]
        except ValueError:
            raise BenchError(f"ngspice printed '{line.strip()}', which is not a number")
        if len(parts) == 1:
            value = parts[0]
        elif len(parts) == 2:
            value = complex(parts[0], parts[1])
        else:
            raise BenchError(f"ngspice printed '{line.strip()}', which is not a number")
        if not np.isfinite(abs(value)):
            raise BenchError(f"ngspice printed a non-finite value for {name}")
        values[name] = value
    return values


def check_analysis(lines, what):
    text = "\n".join(lines).lower()
    for marker in FAILURES:
        if marker in text:
            raise BenchError(f"{what}: ngspice reported '{marker}'")
    if "no. of data rows" not in text:
        raise BenchError(f"{what}: ngspice gave no result")


PAUSE_MESSAGES = ("doanalyses: too many iterations without convergence", "doanalyses: pause requested")


def check_stop(lines, what):
    """A paused sweep or transient must have met its stop without a failure on the way. After a point
    that ngspice solved again, from scratch or with a shorter step, it still names the failed Newton
    iteration when it stops, so that message is left alone once the stop was met."""
    lowered = [line.lower() for line in lines]
    stopped = any("condition met: stop" in line for line in lowered)
    text = "\n".join(line for line in lowered if not (stopped and line.startswith(PAUSE_MESSAGES)))
    for marker in FAILURES:
        if marker in text:
            raise BenchError(f"{what}: ngspice reported '{marker}'")
    if not stopped:
        raise BenchError(f"{what}: ngspice did not stop where asked")


# Each analysis leaves ngspice's running totals in offset.log, so that its cost can be read there.
COUNTERS = "rusage totiter totanalysis"


class Session:
    """One ngspice process in pipe mode, so that the sample's mismatch holds for every analysis."""

    def __init__(self, deck, folder, log_path):
        try:
            self.pipe = kit.Pipe(deck, folder, log_path, "offset-bench-mark")
        except kit.KitError as problem:
            raise BenchError(str(problem))
        self.sources = {}
        self.retry = None
        self.paused = False
        self.reached = 0
        self.total = 0
        self.restarts = 0

        # A deck that ngspice refuses still ends its session, so that its counts are tallied
        try:
            lines = self.run([])
            if any("error" in line.lower() for line in lines):
                raise BenchError("ngspice could not read the deck: "
                                 + " ".join(line for line in lines if "rror" in line)[:400])
        except BenchError:
            self.close()
            raise

    def run(self, commands):
        try:
            lines = self.pipe.run(commands)
            if COUNTERS in commands:
                self.pipe.log.write(f"ngspice cpu seconds = {self.pipe.cpu():.3f}\n")
        except kit.KitError as problem:
            raise BenchError(str(problem))
        return lines

    def set(self, values):
        """Alters the DC value of each named source that differs from what it holds."""
        commands = []
        for name, value in values.items():
            if self.sources.get(name) != value:
                commands.append(f"alter {name} dc = {value:.9g}")
                self.sources[name] = value
        if commands:
            lines = self.run(commands)
            if any("error" in line.lower() for line in lines):
                raise BenchError("ngspice refused an alter: " + " ".join(lines[-3:]))

    def advance(self, points, what, sequence=None, start=0.0, way=1):
        """Runs the paused sweep on by the given number of points and returns the index of the first. A
        sequence line, if given, stands at start at the first point and moves one substep a point up (way
        1) or down (way -1); every other line stays parked. The first point of a sweep is solved from
        scratch, retried once with gmin stepping at the corners that step sources."""
        first = self.reached if self.paused else 0
        drive = {f"v{name}": PARKED for name in SEQUENCES}
        drive.update({f"v{name}way": -1.0 for name in SEQUENCES})
        if sequence is not None:
            drive[f"v{sequence}"] = start - way * SEQUENCES[sequence] * first
            drive[f"v{sequence}way"] = float(way)
        self.set(drive)
        commands = ["delete all", f"stop after {first + points}"]
        if self.paused:
            commands.append("resume")
        else:
            commands += [f"option maxord={CONTINUATION_ORDER}", f"dc vcount 0 {SWEEP_LIMIT} 1"]
        lines = self.run(commands + [COUNTERS])
        try:
            check_stop(lines, what)
        except BenchError as problem:
            if self.paused:
                note(f"{what}: the continuation failed ({problem}), starting a new sweep")
                self.paused = False
                return self.advance(points, what, sequence, start, way)
            if self.retry is None:
                raise
            note(f"{what}: the first point failed, retrying with gmin stepping")
            lines = self.run(["option gminsteps=1"] + commands + [f"option {self.retry}", COUNTERS])
            check_stop(lines, what)
        self.paused = True
        self.reached = first + points
        self.total += points
        restarts = sum("starting dynamic gmin" in line.lower() or "starting source stepping" in line.lower()
                       for line in lines)
        self.restarts += restarts
        if restarts:
            note(f"{what}: {restarts} of {points} points solved from scratch")
        return first

    def leave(self):
        """Lets the next point start a new sweep."""
        if self.paused:
            self.run(["delete all"])
        self.paused = False

    def finish(self):
        """Leaves the paused sweep with every line parked, so that the analyses that follow run on the
        deck's own settings."""
        self.set({f"v{name}": PARKED for name in SEQUENCES})
        self.set({f"v{name}way": -1.0 for name in SEQUENCES})
        lines = self.run(["delete all", f"option maxord={MAXORD}"])
        if any("error" in line.lower() for line in lines):
            raise BenchError("ngspice refused to leave the operating points: " + " ".join(lines[-3:]))
        self.paused = False

    def read(self, vectors, what, index=None):
        if index is None:
            values = parse_values(self.run(["print " + " ".join(vectors)]))
        elif index == 0 and self.paused and self.reached == 1:
            # ngspice holds a sweep of one point as scalars, which refuse an index
            values = parse_values(self.run(["print " + " ".join(vectors)]))
        else:
            suffix = f"[{index}]"
            lines = self.run(["print " + " ".join(name + suffix for name in vectors)])
            values = parse_values([line.replace(suffix, "", 1) for line in lines])
        missing = [name for name in vectors if name.lower() not in values]
        if missing:
            raise BenchError(f"{what}: ngspice printed no value for {', '.join(missing)}")
        return {name: values[name.lower()] for name in vectors}

    def cpu(self):
        try:
            return self.pipe.cpu()
        except kit.KitError as problem:
            raise BenchError(str(problem))

    def iterations(self):
        """Newton iterations of the session so far."""
        counts = kit.session_counts("\n".join(self.run([COUNTERS])))
        if counts is None:
            raise BenchError("ngspice printed no iteration count")
        return counts["iterations"]

    def close(self):
        self.pipe.close()


# Deck
def corner_settings(args):
    try:
        corner = kit.signoff_corner()
        if corner:
            corner.update(iavg=float(os.environ["SIGNOFF_IAVG"]), seed=os.environ.get("SIGNOFF_SEED", "?"),
                          netlist=corner.pop("netlists"))
            return corner
        corner = kit.named_corner(args.corner)
    except kit.KitError as problem:
        raise BenchError(str(problem))
    except KeyError as missing:
        raise BenchError(f"signoff left {missing} unset")
    netlist = [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in CELLS]
    corner.update(iavg=args.iavg, seed=args.seed, netlist=netlist)
    return corner


def write_header(folder, corner_name, seed, iavg):
    corner = CORNERS[corner_name]
    models = os.path.join(kit.pdk_path(), "libs.tech", "ngspice", "models")
    lines = [
        f"* {corner_name} iavg={iavg:g} sample {seed}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}_mismatch",
        f".lib {models}/cornerRES.lib res_{corner['res']}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}_mismatch",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}_mismatch",
        f".lib {models}/cornerDIO.lib dio_{corner['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vcc={corner['vcc']}",
        f".param iavg={iavg:g}",
    ]
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def clock_pins(theta, vcc):
    """A 50 ohm source pair of one 2.5 GHz phase. The DC values are set for each operating point; the
    pulses start in the middle of UI 3."""
    rise = (P0_RISE + theta / 90 * 100 * PS) % (400 * PS)
    width = 200 * PS - CLOCK_EDGE
    high, low = vcc + CLOCK_HIGH, vcc + CLOCK_LOW
    lines = []
    for side, first, second in (("p", low, high), ("n", high, low)):
        delay = rise - CLOCK_EDGE / 2
        start, other = first, second
        if delay > 200 * PS:
            delay -= 200 * PS
            start, other = second, first
        lines.append(f"vp{theta}{side} p{theta}{side}_src 0 dc {start} pulse({start} {other} {delay / PS:.1f}p "
                     f"{CLOCK_EDGE / PS:.1f}p {CLOCK_EDGE / PS:.1f}p {width / PS:.1f}p 400p)")
        lines.append(f"rp{theta}{side} p{theta}{side}_src p{theta}{side} 50")
    return lines


def clock_levels(slice_index, vcc):
    high, low = vcc + CLOCK_HIGH, vcc + CLOCK_LOW
    levels = {}
    for theta in PHASES:
        on = theta in INTEGRATING[slice_index]
        levels[f"vp{theta}p"] = high if on else low
        levels[f"vp{theta}n"] = low if on else high
    return levels


def slice_sequence(vcc):
    """Points of the slice sequence as (light source, p node rise, n node rise) over the held level:
    dark, lit with the latch probe, every node near VCC for the reset switches, and those nodes moved
    apart by the reset probe."""
    reset = vcc - RESET_DROP - (vcc - HOLD_BELOW_VCC)
    lit = LIGHT_STEP / RESPONSIVITY
    return [(0.0, 0.0, 0.0), (lit, LATCH_PROBE, 0.0), (lit, reset, reset),
            (lit, reset + RESET_PROBE, reset - RESET_PROBE)]


def slice_table(vcc, column):
    points = [point[column] for point in slice_sequence(vcc)]
    corners = [(-1, points[0])] + list(enumerate(points)) + [(len(points), points[-1])]
    return "pwl(v(slseq)," + ",".join(f"{x},{y:.9g}" for x, y in corners) + ")"


def trim_sequence():
    """Codes of the trim sequence: zero, each bit alone at sign 0, sign 1 alone, each bit alone at sign 1."""
    codes = [(0, 0)] + [(0, 1 << bit) for bit in range(TRIM_BITS)]
    return codes + [(1, 0)] + [(1, 1 << bit) for bit in range(TRIM_BITS)]


def sequence_table(line):
    """pwl() of the sequence voltage for one code line (a bit number or 'sign'), 1 where the code at that
    step of the trim sequence sets the line, linear between steps."""
    levels = []
    for sign, magnitude in trim_sequence():
        levels.append(sign if line == "sign" else magnitude >> line & 1)
    corners = [(-1, levels[0])] + list(enumerate(levels)) + [(len(levels), levels[-1])]
    return "pwl(v(seq)," + ",".join(f"{x},{y}" for x, y in corners) + ")"


def dac_bit_expression(bit, sweep="max(v(dacseq),0)"):
    """Expression of DAC bit `bit` against the sequence's code: the bit of the code below, moving linearly
    to the bit of the code above, and code 0 while the sequence is parked below zero."""
    low = f"floor({sweep})"
    fraction = f"({sweep}-{low})"

    def bit_of(code):
        return f"(floor(({code})/{1 << bit})-2*floor(({code})/{2 << bit}))"

    return f"((1-{fraction})*{bit_of(low)}+{fraction}*{bit_of(low + '+1')})"


def sequence_drive(name):
    """Sequence line: its parking source plus the point count of the paused sweep times its gain, up or
    down as its way source says."""
    return [f"v{name} {name}base 0 dc {PARKED:g}", f"v{name}way {name}way 0 dc -1",
            f"b{name} {name} 0 v=v({name}base)+v({name}way)*v(count)*{SEQUENCES[name]:.9g}"]


def dac_code(sources, vdd):
    """DAC code that the eight DAC code sources stand for."""
    return sum(1 << b for b in range(8) if sources[f"vdac{b}"] > vdd / 2)


def gmin_stepping(corner):
    """Whether the corner steps gmin, which is every corner but those of SOURCE_STEPPING_CORNERS."""
    if corner["name"] not in CORNERS:
        raise BenchError(f"unknown corner {corner['name']}, so the bench cannot choose its stepping")
    return corner["name"] not in SOURCE_STEPPING_CORNERS


def build_deck(corner, frontend, far_end):
    vcc = corner["vcc"]
    stepping = "gminsteps=1" if gmin_stepping(corner) else "gminsteps=0"
    hold = vcc - HOLD_BELOW_VCC
    lines = [f"* Slice offset, {corner['name']} sample {corner['seed']}", f".include {corner['header']}"]
    lines += [f".include {path}" for path in corner["netlist"] + [frontend, far_end]]
    lines += [
        "* Operating points skip plain Newton, which never converges on this deck. Source stepping takes a",
        "* quarter of the time of gmin stepping but solves this deck only at ss_cold, so the other corners use",
        "* gmin stepping. rshunt gives the emitters behind open code switches a path.",
        f".options noopiter {stepping} rshunt=1e9 reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear "
        f"maxord={MAXORD} itl4=50",
        "",
        "* supplies and reference",
        "vvcc vcc_supply 0 {vcc}",
        "vvdd vdd_supply 0 {vdd}",
        "iref vcc_supply iref 100u",
        "rref vcc_supply iref 1meg",
        "cref vcc_supply iref 0.2p",
        "",
        "* light and the dark dummy",
        "vlight light lightseq dc 0 pwl(0 0 1n 0)",
        "xfar light pad vcc_supply 0 far_end",
        "vdark dark 0 0",
        "xfardummy dark dummy vcc_supply 0 far_end",
        "",
        "* bias and front end",
        "xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc_supply 0 bias",
        "xfront pad dummy chp chn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vcc_supply vdd_supply 0 ib0 frontend",
        "",
        "* clocks",
    ]
    for theta in PHASES:
        lines += clock_pins(theta, vcc)
    lines += [
        "xck0 p0p p0n k0p k0n vcc_supply 0 ib4 clk_buf",
        "xck90 p90p p90n k90p k90n vcc_supply 0 ib4 clk_buf",
        "xck180 p180p p180n k180p k180n vcc_supply 0 ib4 clk_buf",
        "xck270 p270p p270n k270p k270n vcc_supply 0 ib4 clk_buf",
        "",
        "* slices",
        "xgma chp chn k270p k270n k0p k0n s0p s0n s2p s2n cmfba vcc_supply 0 ib1 gm_stage",
        "xgmb chp chn k180n k180p k90p k90n s1p s1n s3p s3n cmfbb vcc_supply 0 ib1 gm_stage",
        "xcmfba s0p s0n s2p s2n cmfba vcc_supply 0 ib1 cmfb",
        "xcmfbb s1p s1n s3p s3n cmfbb vcc_supply 0 ib1 cmfb",
        "xid s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc_supply id_array",
        "xrsta k0p k0n rst0 rst2 vcc_supply 0 ib5 rst_drv",
        "xrstb k90p k90n rst1 rst3 vcc_supply 0 ib5 rst_drv",
    ]
    for k in range(4):
        trims = " ".join(f"trim{k}_{b}" for b in range(TRIM_BITS - 1, -1, -1))
        lines.append(f"xtrim{k} s{k}p s{k}n {trims} trim{k}_sign vdd_supply vcc_supply 0 ib1 trim_dac")
    latch_clocks = {0: "k270p k270n", 1: "k0p k0n", 2: "k90p k90n", 3: "k180p k180n"}
    for k in range(4):
        lines.append(f"xlatch{k} s{k}p s{k}n {latch_clocks[k]} l{k}p l{k}n vcc_supply 0 ib2 cml_latch")
        lines.append(f"cload{k}p l{k}p 0 {DEMUX_INPUT}")
        lines.append(f"cload{k}n l{k}n 0 {DEMUX_INPUT}")
    senses = " ".join(f"sense{b}" for b in range(TRIM_BITS - 1, -1, -1))
    lines += [
        "",
        "* dc_sense with its clock held low",
        "vsenseck senseck 0 0",
        f"xsense chp chn senseck {senses} sense_sign dcout vcc_supply vdd_supply 0 ib7 dc_sense",
        "cdcout dcout 0 3f",
        "",
        "* point count of the paused sweep that carries the operating points",
        "vcount count 0 dc 0",
        "rcount count 0 1",
        "",
        "* codes",
    ]
    lines += ["* The DAC code lines stand on lines that follow a code sequence, linear from code to code and zero",
              "* while the sequence is parked."]
    lines += sequence_drive("dacseq")
    for b in range(8):
        lines.append(f"bdacseq{b} dacseq{b} 0 v={{vdd}}*{dac_bit_expression(b)}")
        lines.append(f"vdac{b} dac{b} dacseq{b} dc 0")
    lines += ["* Every trim code line stands on a sequence line, which is zero while the trim sequence is parked.",
              "* The sequence steps all five trims through the same codes by continuation."]
    lines += sequence_drive("seq")
    for b in range(TRIM_BITS):
        lines.append(f"bseq{b} seq{b} 0 v={{vdd}}*{sequence_table(b)}")
    lines.append(f"bseqsign seqsign 0 v={{vdd}}*{sequence_table('sign')}")
    for k in range(4):
        lines += [f"vtrim{k}_{b} trim{k}_{b} seq{b} dc 0" for b in range(TRIM_BITS)]
        lines.append(f"vtrim{k}_sign trim{k}_sign seqsign dc 0")
    lines += [f"vsense{b} sense{b} seq{b} dc 0" for b in range(TRIM_BITS)]
    lines.append("vsense_sign sense_sign seqsign dc 0")
    lines += ["", "* hold sources, 1 ohm for the operating points and open for the ramp"]
    for k in range(4):
        for side, phase in (("p", 0), ("n", 180)):
            lines.append(f"vhold{k}{side} hold{k}{side} hold{side} dc {hold:.6g} ac 1 {phase}")
            lines.append(f"rhold{k}{side} hold{k}{side} s{k}{side} {HOLD_RESISTANCE:g}")
    lines += ["* The light and the held nodes stand on lines that follow the slice sequence (see slice_sequence),",
              "* zero while it is parked."]
    lines += sequence_drive("slseq")
    for node, column in (("lightseq", 0), ("holdp", 1), ("holdn", 2)):
        lines.append(f"b{node} {node} 0 v={slice_table(vcc, column)}")
    lines += ["* The CMFB lines are held through the ramp's transient operating point and let go 1 ps later."]
    lines.append("vholdgate holdgate 0 dc 1 pwl(0 1 1p 0)")
    lines += ["* Line b is given against line a, so that one sweep moves both lines."]
    for pair, reference, value in (("a", "0", CMFB_LINE), ("b", "holdcma", 0.0)):
        lines.append(f"vholdcm{pair} holdcm{pair} {reference} dc {value}")
    for pair in "ab":
        lines.append(f"bholdcm{pair} holdcm{pair} cmfb{pair} i=(v(holdcm{pair})-v(cmfb{pair}))*v(holdgate)")
    lines += [
        "",
        "* ramp start: slices 0 and 1 in reset, 3 half way through its window, 2 holding",
        f".ic v(s0p)={vcc} v(s0n)={vcc} v(s1p)={vcc} v(s1n)={vcc}",
        f".ic v(s3p)={vcc - 0.17:.4f} v(s3n)={vcc - 0.17:.4f} v(s2p)={hold:.4f} v(s2n)={hold:.4f}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Offsets from operating points
#
# A slice integrates the differential current of its nodes for one window, and its latch takes the
# sign of the node difference at the window's end. The gm stage dumps its current while the slice is
# in reset, but a trim current flows all the time and leaves a drop across the closed reset switch, so
# for constant currents the node difference at the window's end is
#     v(skp) - v(skn) = (In - Ip) * T / C + (Int - Ipt) * Ron
# with Ip and In the currents drawn from the two nodes, Ipt and Int the trim's share of them, T the
# effective window, C the node capacitance and Ron the reset switch. The slice decides one when this
# exceeds the latch's input offset Vos.
# Each operating point holds the phase clocks at their levels in UI k, so that gm steers into slice k,
# its reset is open and its latch tracks, and it holds every slice node at the end-of-window common
# mode through 1 ohm. The holding sources give Ip and In. The tracking latch's output, with equal nodes
# and with the p node raised, gives Vos. An AC analysis of the held nodes gives C, and the current of
# held nodes moved apart by 1 mV with the reset closed gives Ron. The trims and the DAC only add to Ip
# and In, so each of their codes is one operating point, and a second light level refers every figure to
# the photocurrent.
#
# Every analysis command solves its first operating point from scratch, which takes gmin stepping at
# ss_hot (2000 to 6000 Newton iterations) because Newton from ngspice's default start runs the
# npn13G2 devices into NaN there, and source stepping at ss_cold (600 to 900 iterations once a
# continuation has failed). So the operating points after the AC analysis are points of a DC sweep of a
# dummy source, paused after each point, altered and resumed, and each continues from the one before.
# Lines that follow a table of a sequence voltage (slice sequence, trim sequence, DAC codes) ride on the
# sweep's point count, so that one resume runs a whole sequence in substeps. A change of UI still takes a
# solve from scratch, because the latches meet a fork there, and so do larger code changes. At ss_cold one
# sweep carries every point. At the gmin-stepping corners each sequence starts a new sweep, and so does
# each step that the sweep cannot lead to (see Bench).
#
# dc_sense is judged on the difference of its filter nodes, which is linear in its trim and its input,
# less the offset of its preamplifiers, read near the code found. The StrongARM behind them is left
# out, and its offset reaches the input divided by the preamplifiers' gain (about 10).
#
# A ramp of light up and back down then gives each slice's threshold at its latch with the codes
# found. The front end delays the light, which moves the two crossings apart in opposite directions,
# so their mean is the threshold. The running slice can sit several uA from its operating points, and
# the logic calibrates the running slice, so the slice searches are replayed once more with the shift
# that the ramp shows, and a second ramp confirms the codes where any moved.

# Measurement
class Bench:
    def __init__(self, session, corner):
        self.session = session
        # At the gmin-stepping corners a continuation that fails costs as much as a new sweep, and the trim
        # sequence failed more often when continued. So each sequence starts a new sweep there, and so does
        # each step in another UI or with more code lines moved than an approach takes.
        self.renew = gmin_stepping(corner)
        self.vcc = corner["vcc"]
        self.vdd = corner["vdd"]
        self.hold = self.vcc - HOLD_BELOW_VCC
        self.codes = {"dac": 0, "sense": (0, 0)}
        self.codes.update({k: (0, 0) for k in range(4)})
        # sources that reproduce the last point with every sequence parked
        self.stood = None
        # paused transient of the last ramp as (time, end), and its light's corners
        self.transient = None
        self.light = None
        self.vectors = ["v(xsense.bp)", "v(xsense.bn)", "v(xsense.af)", "v(xsense.bf)", "v(chp)", "v(chn)"]
        self.vectors += [f"v(xcmfb{pair}.{node})" for pair in "ab" for node in ("ref", "sum")]
        for k in range(4):
            self.vectors += [f"i(vhold{k}p)", f"i(vhold{k}n)", f"v(l{k}p)", f"v(l{k}n)"]

    def code_sources(self):
        values = {}
        for b in range(8):
            values[f"vdac{b}"] = self.vdd if self.codes["dac"] >> b & 1 else 0.0
        for k in range(4):
            sign, magnitude = self.codes[k]
            values[f"vtrim{k}_sign"] = self.vdd if sign else 0.0
            for b in range(TRIM_BITS):
                values[f"vtrim{k}_{b}"] = self.vdd if magnitude >> b & 1 else 0.0
        sign, magnitude = self.codes["sense"]
        values["vsense_sign"] = self.vdd if sign else 0.0
        for b in range(TRIM_BITS):
            values[f"vsense{b}"] = self.vdd if magnitude >> b & 1 else 0.0
        return values

    def line_sources(self):
        """Sources that hold both CMFB lines at bench.lines while a fresh transient finds its operating
        point."""
        return dict(vholdcma=self.lines["a"], vholdcmb=self.lines["b"] - self.lines["a"])

    def settings(self, slice_index, light, line):
        values = clock_levels(slice_index, self.vcc)
        values["vholdcma"] = line
        values["vholdcmb"] = 0.0
        values.update(self.code_sources())
        values["vlight"] = light / RESPONSIVITY
        for k in range(4):
            values[f"vhold{k}p"] = self.hold
            values[f"vhold{k}n"] = self.hold
        return values

    def point(self, slice_index, light, what, line=CMFB_LINE, renew=False):
        """Operating point in UI slice_index, with every slice node held, reached from the one before
        unless renew is given at a corner that renews its sweeps."""
        target = self.settings(slice_index, light, line)
        if renew and self.renew and not self.continues(target):
            self.session.leave()
        self.approach(target, what)
        self.session.set(target)
        index = self.session.advance(1, what)
        self.stood = target
        return self.figures(slice_index, self.session.read(self.vectors, what, index=index))

    def moved_codes(self, target):
        """Code lines that differ between the last point and target, or None where the sweep is not
        paused, no point stands or the UI differs."""
        stood = self.stood
        if not self.session.paused or stood is None:
            return None
        if any(stood[name] != target[name] for name in clock_levels(0, self.vcc)):
            return None
        return [name for name in target
                if name.startswith(("vdac", "vtrim", "vsense")) and stood[name] != target[name]]

    def continues(self, target):
        """Whether the paused sweep can lead to target: the same UI, and at most APPROACH_LINES code lines
        moved or a DAC code change alone."""
        codes = self.moved_codes(target)
        return codes is not None and (len(codes) <= APPROACH_LINES or all(name.startswith("vdac") for name in codes))

    def approach(self, target, what):
        """Leads the lines from where the last point stood toward the target. A DAC code change alone runs
        through the codes on the DAC sequence. A change of at most APPROACH_LINES code lines, or of the
        light by more than the light step, moves every source linearly over APPROACH_POINTS points. Larger
        code changes and a change of UI take a solve from scratch whichever way, so they are left alone."""
        stood = self.stood
        codes = self.moved_codes(target)
        if codes is None:
            return
        if len(codes) > APPROACH_LINES and all(name.startswith("vdac") for name in codes):
            values = dict(target)
            values.update({f"vdac{b}": 0.0 for b in range(8)})
            self.session.set(values)
            self.sequence("dacseq", dac_code(stood, self.vdd), dac_code(target, self.vdd), DAC_SUBSTEPS, [],
                          f"{what}, through the DAC codes", fresh=False)
            return
        if len(codes) > APPROACH_LINES:
            return
        if not codes and abs(target["vlight"] - stood["vlight"]) <= LIGHT_STEP / RESPONSIVITY:
            return
        for j in range(1, APPROACH_POINTS):
            self.session.set({name: stood[name] + (target[name] - stood[name]) * j / APPROACH_POINTS
                              for name in target})
            self.session.advance(1, f"{what}, on the way {j}")

    def sequence(self, name, start, stop, substeps, vectors, what, fresh=True):
        """Values at every whole step of a sequence line from start to stop, up or down, with substeps
        points between steps, as a list. Where fresh is cleared, the sequence continues the paused sweep
        at every corner."""
        steps = int(round(stop - start))
        way = 1 if steps >= 0 else -1
        if self.renew and fresh:
            self.session.leave()
        first = self.session.advance(abs(steps) * substeps + 1, what, sequence=name, start=start, way=way)
        if not vectors:
            return []
        return [self.session.read(vectors, what, index=first + n * substeps) for n in range(abs(steps) + 1)]

    def step(self, slice_index, start, stop, what):
        """Two operating points in UI slice_index with the codes unchanged, start and stop each given as
        (light, line)."""
        first = self.point(slice_index, start[0], what, line=start[1], renew=True)
        return first, self.point(slice_index, stop[0], what, line=stop[1])

    def slice_points(self, slice_index, count, what):
        """The first count points of the slice sequence in UI slice_index, codes at zero. Returns the
        figures of each point and the raw currents of every held node."""
        for target in (0, 1, 2, 3, "sense"):
            self.codes[target] = (0, 0)
        self.codes["dac"] = 0
        self.session.set(self.settings(slice_index, 0.0, CMFB_LINE))
        wanted = slice_sequence(self.vcc)[:count]
        reads = self.vectors + ["v(lightseq)", "v(holdp)", "v(holdn)"]
        reads += [name for name in (f"i(vhold{k}{side})" for k in range(4) for side in "pn") if name not in reads]
        raw = self.sequence("slseq", 0.0, float(count - 1), SLICE_SUBSTEPS, reads, what)
        light, rise_p, rise_n = wanted[-1]
        self.stood = self.settings(slice_index, light * RESPONSIVITY, CMFB_LINE)
        for k in range(4):
            self.stood[f"vhold{k}p"] = self.hold + rise_p
            self.stood[f"vhold{k}n"] = self.hold + rise_n
        for n, (values, point) in enumerate(zip(raw, wanted)):
            stood = (values["v(lightseq)"], values["v(holdp)"], values["v(holdn)"])
            if any(abs(a - b) > 1e-9 for a, b in zip(stood, point)):
                raise BenchError(f"{what}: point {n} of the slice sequence stood at "
                                 + ", ".join(f"{value * 1e3:.4f}" for value in stood) + " mV, not "
                                 + ", ".join(f"{value * 1e3:.4f}" for value in point) + " mV")
        return [self.figures(slice_index, values) for values in raw], raw

    def trim_sweep(self, what):
        """Operating points in UI 0, dark, at every code of the trim sequence, set on all five trims at once
        through the sequence lines. Returns a list in the order of trim_sequence()."""
        for target in (0, 1, 2, 3, "sense"):
            self.codes[target] = (0, 0)
        self.session.set(self.settings(0, 0.0, CMFB_LINE))
        count = len(trim_sequence())
        raw = self.sequence("seq", 0.0, float(count - 1), TRIM_SUBSTEPS, self.vectors, what)
        codes = {target: self.codes[target] for target in (0, 1, 2, 3, "sense")}
        self.codes.update({target: trim_sequence()[-1] for target in codes})
        self.stood = self.settings(0, 0.0, CMFB_LINE)
        self.codes.update(codes)
        return [self.figures(0, values) for values in raw]

    def dac_sweep(self, light, low, high, what):
        """Operating points in UI 0 at the given light for every DAC code from low to high, with the other
        codes as they stand, reached through the DAC sequence lines. Returns a dict by code."""
        dac = self.codes["dac"]
        self.codes["dac"] = low
        self.approach(self.settings(0, light, CMFB_LINE), what)
        self.codes["dac"] = 0
        self.session.set(self.settings(0, light, CMFB_LINE))
        raw = self.sequence("dacseq", float(low), float(high), DAC_SUBSTEPS, self.vectors, what)
        self.codes["dac"] = high
        self.stood = self.settings(0, light, CMFB_LINE)
        self.codes["dac"] = dac
        return {low + n: self.figures(0, values) for n, values in enumerate(raw)}

    def figures(self, slice_index, raw):
        k = slice_index
        return dict(
            sense=raw["v(xsense.bp)"] - raw["v(xsense.bn)"],
            filtered=raw["v(xsense.af)"] - raw["v(xsense.bf)"],
            front=raw["v(chp)"] - raw["v(chn)"],
            current=raw[f"i(vhold{k}p)"] - raw[f"i(vhold{k}n)"],
            latch=raw[f"v(l{k}p)"] - raw[f"v(l{k}n)"],
            currents=[raw[f"i(vhold{j}p)"] - raw[f"i(vhold{j}n)"] for j in range(4)],
            common=-(raw[f"i(vhold{k}p)"] + raw[f"i(vhold{k}n)"]) / 2,
            reference={pair: raw[f"v(xcmfb{pair}.ref)"] for pair in "ab"},
            sensed={pair: raw[f"v(xcmfb{pair}.sum)"] for pair in "ab"},
        )

    def admittance(self, ui, frequency, hold, slices, what):
        """Differential-mode current into the nodes of the given slices for 1 V on each node, in UI ui. An AC
        analysis solves its own operating point from scratch and ends the paused sweep."""
        if self.session.paused:
            self.session.finish()
        values = clock_levels(ui, self.vcc)
        values["vlight"] = LIGHT_STEP / RESPONSIVITY
        for k in range(4):
            values[f"vhold{k}p"] = hold
            values[f"vhold{k}n"] = hold
        self.session.set(values)
        lines = self.session.run([f"ac lin 1 {frequency:g} {frequency:g}", COUNTERS])
        check_analysis(lines, what)
        names = [f"i(vhold{k}{side})" for k in slices for side in "pn"]
        raw = self.session.read(names, what)
        return {k: (-complex(raw[f"i(vhold{k}p)"]) + complex(raw[f"i(vhold{k}n)"])) / 2 for k in slices}


def reset_conductance(base, probed, slice_index, step):
    """Differential conductance into the held nodes of one slice, from the hold currents before and after
    its p node was raised and its n node lowered by step."""
    def differential(raw):
        return (-raw[f"i(vhold{slice_index}p)"] + raw[f"i(vhold{slice_index}n)"]) / 2

    return (differential(probed) - differential(base)) / step


def node_capacitance(bench):
    """Capacitance of a slice node, from the AC analysis of slice 0. It runs ahead of the paused sweep,
    because an AC analysis would end it."""
    admittance = bench.admittance(0, AC_FREQUENCY, bench.hold, [0], "AC of slice 0")
    capacitance = admittance[0].imag / (2 * np.pi * AC_FREQUENCY)
    if capacitance <= 0:
        raise BenchError(f"the AC analysis gave a node capacitance of {capacitance * 1e15:.1f} fF")
    return capacitance


def node_resistance(capacitance, conductances):
    """Window over capacitance, and the reset switches' resistance, in ohms, from the switch conductances
    that the slice sequences gave. AC analyses at 1 MHz with the reset closed give the same within 1e-5."""
    switches = {}
    for k in range(4):
        if k not in conductances:
            raise BenchError(f"slice {k}: no slice sequence measured its reset switch")
        if conductances[k] <= 0:
            raise BenchError(f"slice {k}: the reset switch shows a conductance of {conductances[k]:.3g} S")
        switches[k] = 1 / conductances[k] - HOLD_RESISTANCE
    note(f"node capacitance {capacitance * 1e15:.1f} fF, window {WINDOW / PS:.0f} ps, reset switches "
         + " ".join(f"{switches[k]:.0f}" for k in range(4)) + " ohm")
    return WINDOW / capacitance, capacitance, switches


def cmfb_lines(bench, light, window_resistance, switches, trim_currents):
    """CMFB line of each pair at which the cycle average of its slice nodes meets the loop's reference.
    The trim's common-mode current t flows through the closed switch in both reset UIs, the node then
    falls by I T / C over its window, with I the steered current including t, and by t T / C over the
    hold UI:
        average drop = (4 t Ron + 1.5 I T / C + 0.5 t T / C) / 4.
    I is read from the held nodes at two line voltages and interpolated."""
    lines = {}
    for pair, members in (("a", (0, 2)), ("b", (1, 3))):
        measured = members[0]
        weight = 1.5 * window_resistance
        trims = sum(trim_currents[k] / 2 * (4 * switches[k] + 2 * window_resistance) for k in members) / 2

        # secant on the line voltage, from two starting points swept in one go
        tried = []
        starts = bench.step(measured, (light, CMFB_LINE), (light, CMFB_LINE - CMFB_LINE_STEP),
                            f"CMFB line {pair} at {CMFB_LINE:.3f} and {CMFB_LINE - CMFB_LINE_STEP:.3f} V")
        for line, point in ((CMFB_LINE, starts[0]), (CMFB_LINE - CMFB_LINE_STEP, starts[1]), (None, None)):
            if line is None:
                (l1, e1), (l2, e2) = tried[-2:]
                if e1 == e2:
                    raise BenchError(f"CMFB line {pair}: the common-mode current does not move with the line")
                line = min(max(l2 - e2 * (l2 - l1) / (e2 - e1), CMFB_FLOOR), bench.vcc - CMFB_CEILING)
                point = bench.point(measured, light, f"CMFB line {pair} at {line:.3f} V", line=line)
            ratio = point["sensed"][pair] / bench.hold
            drop = bench.vcc - point["reference"][pair] / ratio
            wanted = (4 * drop - trims) / weight
            tried.append((line, point["common"] - trim_currents[measured] / 2 - wanted))
        lines[pair] = tried[-1][0]
        note(f"CMFB line {pair}: average drop {drop * 1e3:.0f} mV wanted, {wanted * 1e3:.3f} mA a node untrimmed, "
             f"line {lines[pair]:.3f} V ({tried[-1][1] * 1e6:+.1f} uA left)")

    # Leave the operating points for the ramps
    bench.session.finish()
    note(f"operating points: {bench.session.total} points of the paused sweep, "
         f"{bench.session.restarts} solved from scratch")
    return lines


def trim_steps(values):
    """Sign and bit steps of every trim, from the decision variables measured at each code of
    trim_sequence(), one dict of variables (one for each trim) a code."""
    codes = trim_sequence()
    if len(values) != len(codes):
        raise BenchError(f"the trim sequence gave {len(values)} points, not {len(codes)}")
    at = dict(zip(codes, values))
    steps = {}
    for target in values[0]:
        sign_step = [at[(sign, 0)][target] - at[(0, 0)][target] for sign in (0, 1)]
        weights = [[at[(sign, 1 << bit)][target] - at[(sign, 0)][target] for bit in range(TRIM_BITS)]
                   for sign in (0, 1)]
        steps[target] = (sign_step, weights)
    return steps


def measure_sample(session, corner, folder):
    bench = Bench(session, corner)
    iavg = corner["iavg"]
    figures = {}

    # Measure the node capacitance first
    capacitance = node_capacitance(bench)

    # Measure each slice in its own UI
    # The sequences in UI 1 and UI 3 go on to the reset switches of the slices that are in reset there.
    # Slice 0 goes last, so that the trim steps that follow in UI 0 need no change of UI, which the paused
    # sweep can only take by a solve from scratch.
    latch_offset, slopes, dark, conductances = {}, {}, {}, {}
    for k in (1, 2, 3, 0):
        resetting = RESETTING.get(k, ())
        points, raw = bench.slice_points(k, 4 if resetting else 2, f"slice {k} sequence")
        dark[k], lit = points[0], points[1]
        for j in resetting:
            conductances[j] = reset_conductance(raw[2], raw[3], j, RESET_PROBE)
        gain = (lit["latch"] - dark[k]["latch"]) / LATCH_PROBE
        if gain <= 0.5:
            raise BenchError(f"slice {k}: the tracking latch shows a gain of {gain:.3g} from its input")
        latch_offset[k] = -dark[k]["latch"] / gain
        slopes[k] = (lit["current"] - dark[k]["current"]) / LIGHT_STEP
        if k == 0:
            front_slope = (lit["filtered"] - dark[0]["filtered"]) / LIGHT_STEP
        note(f"slice {k}: latch gain {gain:.2f}, latch offset {latch_offset[k] * 1e3:+.2f} mV, "
             f"gm current {slopes[k]:.3g} A/A of photocurrent")
    note(f"front end {front_slope:.4g} V/A at the dc_sense filter")
    if front_slope <= 0:
        raise BenchError(f"more light lowers the dc_sense input ({front_slope:.3g} V/A)")
    for k in range(4):
        if slopes[k] <= 0:
            raise BenchError(f"slice {k}: more light draws less current from its n node ({slopes[k]:.3g} A/A)")
    window, capacitance, switches = node_resistance(capacitance, conductances)

    def slice_variable(point, k):
        return point["current"] * window - latch_offset[k]

    def referred(value, k):
        return value / (slopes[k] * window)

    # Refer the untrimmed offsets to the input
    base = {k: slice_variable(dark[k], k) for k in range(4)}
    untrimmed = {k: -referred(base[k], k) for k in range(4)}
    note("untrimmed, dark: slices " + " ".join(f"{untrimmed[k] / UA:+.2f}" for k in range(4)) + " uA")
    figures["untrimmed_ua"] = max(abs(value) for value in untrimmed.values()) / UA

    # Measure every trim's steps at once, dark
    # dc_sense's trim current also passes through the Cherry-Hooper's output resistance, which moves the
    # slices' steps by a few nA input-referred.
    def trim_variables(point):
        values = {k: point["currents"][k] * (window + TRIM_LAG / capacitance + switches[k]) for k in range(4)}
        values["sense"] = point["filtered"]
        return values

    steps = trim_steps([trim_variables(point) for point in bench.trim_sweep("trim sequence")])
    models = {k: TrimModel(base[k], *steps[k]) for k in range(4)}
    sense_steps = TrimModel(dark[0]["filtered"], *steps["sense"])
    note("dc_sense trim steps, uA: " + ", ".join(
        f"sign {s} " + " ".join(f"{w / front_slope / UA:+.3f}" for w in sense_steps.weights[s]) for s in (0, 1)))
    for k in range(4):
        note(f"slice {k} trim steps, uA: " + ", ".join(
            f"sign {s} " + " ".join(f"{referred(w, k) / UA:+.3f}" for w in models[k].weights[s]) for s in (0, 1)))
    figures["sense_step_ua"] = sense_steps.mean_step() / front_slope / UA

    # Replay the dc_sense search on the filter input, which is linear in the trim, less the preamplifiers'
    # offset. Their output saturates far from balance, so the offset is read near the code found.
    preamplifier_offset = 0.0
    for attempt in range(SENSE_PASSES):
        shifted = TrimModel(sense_steps.base - preamplifier_offset, sense_steps.sign_step, sense_steps.weights)
        sign, magnitude, end_stop = successive_approximation(shifted.decide, SENSE_LOWERING_SIGN)
        if end_stop:
            raise BenchError(f"dc_sense: the trim search ended at its end stop (sign {sign}, magnitude 63)")
        if attempt and (sign, magnitude) == bench.codes["sense"]:
            break
        bench.codes["sense"] = (sign, magnitude)
        final, step = bench.step(0, (0.0, CMFB_LINE), (LIGHT_STEP / 4, CMFB_LINE),
                                 f"dc_sense trim {sign} {magnitude}, dark and lit")
        gain = (step["sense"] - final["sense"]) / (step["filtered"] - final["filtered"])
        if gain <= 0:
            raise BenchError(f"dc_sense: its preamplifiers show a gain of {gain:.3g} near code {sign} {magnitude}")
        preamplifier_offset = final["filtered"] - final["sense"] / gain
    sense_residual = -(sense_steps.value(sign, magnitude) - preamplifier_offset) / front_slope
    sense_untrimmed = -(dark[0]["filtered"] - preamplifier_offset) / front_slope
    note(f"dc_sense: offset {sense_untrimmed / UA:+.2f} uA untrimmed, trim sign {sign} magnitude {magnitude}, "
         f"residual {sense_residual / UA:+.3f} uA dark, preamplifier gain {gain:.1f}, "
         f"preamplifier offset {preamplifier_offset * 1e3:+.2f} mV")

    # Replay each slice's search
    residual = {}
    for k in range(4):
        sign, magnitude, end_stop = successive_approximation(models[k].decide, SLICE_LOWERING_SIGN)
        if end_stop:
            raise BenchError(f"slice {k}: the trim search ended at its end stop (sign {sign}, magnitude 63) "
                             f"with an offset of {untrimmed[k] / UA:+.2f} uA")
        bench.codes[k] = (sign, magnitude)
        residual[k] = -referred(models[k].value(sign, magnitude), k)
        note(f"slice {k} trim sign {sign} magnitude {magnitude}, residual {residual[k] / UA:+.3f} uA dark")

    # Step the DAC until dc_sense changes its decision at iavg
    sense_at = {}

    def loop_decides(code):
        if code not in sense_at:
            low, high = max(code - DAC_REACH, 0), min(code + DAC_REACH, DAC_CODES - 1)
            sense_at.update(bench.dac_sweep(iavg, low, high, f"dc_sense at DAC codes {low} to {high}"))
        return sense_at[code]["sense"] > 0

    code = min(max(int(round(iavg / DAC_LSB)), 0), DAC_CODES - 1)
    loop_decides(code)
    above = (sense_at[code]["filtered"] - preamplifier_offset) / front_slope
    code = min(max(code + int(round(above / DAC_LSB)), 0), DAC_CODES - 1)
    start = loop_decides(code)
    for _ in range(DAC_CODES):
        following = code + 1 if start else code - 1
        if following < 0 or following >= DAC_CODES:
            raise BenchError(f"the DAC reached its end stop at code {code} at {iavg / UA:g} uA")
        if loop_decides(following) != start:
            break
        code = following
    low_code = min(code, following)
    dac_step = (sense_at[low_code]["filtered"] - sense_at[low_code + 1]["filtered"]) / front_slope
    margin = (sense_at[low_code]["filtered"] - preamplifier_offset) / front_slope
    note(f"DC loop at {iavg / UA:g} uA: dc_sense changes between DAC codes {low_code} and {low_code + 1}, "
         f"a step of {dac_step / UA:.3f} uA, {margin / UA:.3f} uA above balance at {low_code}")
    if dac_step <= 0:
        raise BenchError(f"the DAC step from code {low_code} to {low_code + 1} is {dac_step / UA:.3f} uA")

    # Predict each slice's threshold from the operating points
    # A slice flips a residual above the DAC's current, and dc_sense leaves that current a margin below
    # iavg less its own residual.
    predicted = {k: residual[k] - sense_residual - margin for k in range(4)}
    note(f"operating-point offsets at {iavg / UA:g} uA and DAC code {low_code}: "
         + " ".join(f"{predicted[k] / UA:+.3f}" for k in range(4)) + " uA")

    # Start the ramp with the CMFB lines where the trims leave them
    bench.codes["dac"] = low_code
    trim_currents = {k: abs(models[k].value(*bench.codes[k]) - models[k].value(0, 0))
                     / (window + TRIM_LAG / capacitance + switches[k]) for k in range(4)}
    bench.lines = cmfb_lines(bench, iavg, window, switches, trim_currents)

    # Find where each running slice stands with one ramp at the replayed codes
    centres = [iavg + predicted[k] for k in range(4)]
    starts = (min(centres) - RAMP_START, min(centres) - RAMP_BELOW)
    thresholds, ranges, settled = ramp(bench, folder, starts, max(centres) + RAMP_ABOVE, RAMP_RATE, latch_offset,
                                       slopes, window)
    offsets = [thresholds[k] - iavg for k in range(4)]
    for k in range(4):
        shift = offsets[k] - predicted[k]
        note(f"slice {k}: threshold {offsets[k] / UA:+.3f} uA from the ramp at trim {bench.codes[k][0]} "
             f"{bench.codes[k][1]}, {shift / UA:+.3f} uA from the operating points")

    # Redo each slice's search on the running slice
    # The logic decides on the running slice, whose threshold can sit several uA from what the held
    # nodes show (a charge of the steered current that no operating point has). The search is replayed
    # once more on the operating-point steps moved by the shift that the ramp found.
    expected, replayed = {}, dict(bench.codes)
    for k in range(4):
        moved = running_model(models[k], offsets[k] - predicted[k], slopes[k] * window)
        sign, magnitude, end_stop = successive_approximation(moved.decide, SLICE_LOWERING_SIGN)
        if end_stop:
            raise BenchError(f"slice {k}: the search on the running slice ended at its end stop "
                             f"(sign {sign}, magnitude 63)")
        step = models[k].value(sign, magnitude) - models[k].value(*bench.codes[k])
        expected[k] = offsets[k] - referred(step, k)
        if (sign, magnitude) != bench.codes[k]:
            note(f"slice {k}: trim sign {sign} magnitude {magnitude} on the running slice, "
                 f"{expected[k] / UA:+.3f} uA expected")
        bench.codes[k] = (sign, magnitude)

    # Confirm with a second ramp where a code moved
    # It continues the first ramp's transient, so its CMFB lines start where the first ramp left them,
    # nearer to where the loop settles than the estimate from the held nodes (about 0.3 V high). Each
    # latch keeps the range of its sampling offset from the first ramp, widened by the trim current that
    # flows after its window, which moves that offset where the code moved.
    if any(bench.codes[k] != replayed[k] for k in range(4)):
        centres = [iavg + expected[k] for k in range(4)]
        starts = (min(centres) - CONFIRM_START, min(centres) - CONFIRM_REACH)
        bench.lines = settled
        lag = TRIM_LAG / capacitance
        known = {}
        for k in range(4):
            moved = abs(models[k].value(*bench.codes[k]) - models[k].value(*replayed[k]))
            known[k] = widened(ranges[k], moved * lag / (window + lag + switches[k]))
        thresholds, ranges, settled = ramp(bench, folder, starts, max(centres) + CONFIRM_REACH, CONFIRM_RATE,
                                           latch_offset, slopes, window, known)
        offsets = [thresholds[k] - iavg for k in range(4)]
    for k in range(4):
        note(f"slice {k}: threshold {offsets[k] / UA:+.3f} uA at DAC code {low_code} "
             f"(expected {expected[k] / UA:+.3f} uA), {(offsets[k] + dac_step) / UA:+.3f} uA at code {low_code + 1}")
    worst, slice_index = worst_offset(offsets, dac_step)
    note(f"worst residual {worst / UA:.3f} uA on slice {slice_index}")
    figures["trimmed_ua"] = worst / UA
    return figures


def widened(span, margin):
    """A range of the sampling offset widened by margin on both sides, or None where it is empty."""
    low, high = span
    return None if high < low else (low - margin, high + margin)


def ramp(bench, folder, starts, high, rate, latch_offset, slopes, window, known=None):
    """Each slice's threshold and the range of its latch's sampling offset from one ramp of light, and the
    CMFB lines where the ramp left them. The ramp starts from the first of starts and again from the
    second where a slice already decided one at the first, rises at most to high and falls back at most
    to where it started. known holds ranges of an earlier ramp by slice, or None. Where the transient of
    an earlier ramp is paused with room left, the ramp continues it."""
    session = bench.session
    values = bench.code_sources()
    fresh = bench.transient is None
    if fresh:
        values.update(bench.line_sources())
    session.set(values)
    if fresh:
        lines = session.run([f"alter rhold{k}{side} = 1e12" for k in range(4) for side in "pn"])
        if any("error" in line.lower() for line in lines):
            raise BenchError("ngspice refused to let go of the held nodes: " + " ".join(lines[-3:]))
    raw_path = os.path.join(folder, "ramp.raw")
    for attempt, low in enumerate(starts):
        raw, points, stop = ramp_run(bench, raw_path, low, high, rate, attempt + 1 < len(starts))
        if raw is not None:
            break
        note(f"ramp: a slice decided one at {low / UA:.2f} uA, starting again from {starts[attempt + 1] / UA:.2f} uA")
    note(f"ramp from {points[1][1] / UA:.2f} uA at {rate / UA * NS:.1f} uA/ns from {points[0][0] / NS:.2f} ns turned "
         f"at {points[2][0] / NS:.2f} ns and {points[2][1] / UA:.2f} uA, stopped at {stop / NS:.2f} ns and "
         f"{light_at(points, [stop])[0] / UA:.2f} uA")

    # Read the windows back
    thresholds, ranges = ramp_thresholds(raw, points, latch_offset, slopes, window, known)
    try:
        settled = {pair: float(lm.vector(raw, f"cmfb{pair}")[-1]) for pair in "ab"}
    except lm.MeasureError as problem:
        raise BenchError(str(problem))
    return thresholds, ranges, settled


def ramp_run(bench, raw_path, low, high, rate, may_restart):
    """Runs one ramp from low, paused wherever every slice's leg could have become complete. It turns once
    every rising leg is complete or the light reaches high, and stops once every falling leg is complete
    or the light is back at low. The ramp continues the paused transient in bench.transient, as (time,
    end), where it has room, and leaves its own there. Returns the raw file, the light's corners and the
    stop time, or no raw file where may_restart is set and a slice decided one at the first window
    counted."""
    session = bench.session
    span = 2 * (high - low) / rate + RAMP_MARGIN
    if bench.transient is not None:
        start, end = bench.transient
        warm, present = settling(start), light_at(bench.light, [start])[0]
        if start + warm + span > end:
            note(f"ramp: {(warm + span) / NS:.2f} ns needed, {(end - start) / NS:.2f} ns left in the transient, "
                 "starting a new one")
            bench.transient = None
            session.set(bench.line_sources())
    if bench.transient is None:
        start, warm, present = 0.0, RAMP_WARM, None
        end = RAMP_WARM + span + RAMP_SPARE
    longest = start + warm + span
    counted = start + warm + RAMP_GUARD
    points = ramp_points(low, high, rate, start=start, warm=warm, present=present)
    lines = session.run([light_program(points)])
    if any("error" in line.lower() for line in lines):
        raise BenchError("ngspice refused the ramp's light: " + " ".join(lines[-3:]))

    # The first pause comes where every slice has closed the windows that a complete leg needs
    now = grid_time(counted + (RAMP_AFTER + 1) * CLOCK_PERIOD + DECISION_DELAY)
    command = "resume" if bench.transient is not None else f"tran {RAMP_STEP / PS:g}p {end / PS:.0f}p"
    lines = session.run(["delete all", f"stop when time = {now / PS:.1f}p", command, COUNTERS])
    bench.transient = None
    turn = None
    while True:
        check_stop(lines, f"ramp before {now / NS:.2f} ns")
        raw = write_ramp(session, raw_path)
        bench.transient, bench.light = (now, end), points
        if turn is None:
            outputs = [leg_outputs(raw, k, counted, now) for k in range(4)]
            if may_restart and any(len(out) and out[0] >= LATCH_LEVEL for _, out in outputs):
                return None, points, now
            reach = points[1][0] + (high - low) / rate
            if all(leg_complete(out, True) for _, out in outputs) or now >= reach:
                turn = max(checked_turn(outputs, points[1][0], reach), turn_time(now))
                points = ramp_points(low, high, rate, turn, start=start, warm=warm, present=present)
                bench.light = points
                lines = session.run([light_program(points)])
                if any("error" in line.lower() for line in lines):
                    raise BenchError("ngspice refused the turn of the ramp: " + " ".join(lines[-3:]))

                # Skip the falling leg's pauses before every slice can have changed back
                bounds = falling_bounds(points, outputs, turn, rate)
                now = grid_time(min(max(bounds) + DECISION_DELAY, points[3][0]))
            else:
                now = next_check(outputs, True, now, reach)
        else:
            outputs = [leg_outputs(raw, k, turn + RAMP_GUARD, now) for k in range(4)]
            if all(leg_complete(out, False) for _, out in outputs) or now >= points[3][0]:
                return raw, points, now
            now = next_check(outputs, False, now, points[3][0], bounds)
        if now > longest:
            raise BenchError(f"the ramp ran past {longest / NS:.2f} ns without its decisions changing back")
        lines = session.run(["delete all", f"stop when time = {now / PS:.1f}p", "resume", COUNTERS])


def falling_bounds(points, legs, turn, rate):
    """Close of the earliest window at which each slice's falling leg could be complete, from the window
    closes and latch outputs of its rising leg. A falling leg needs RAMP_AFTER + 1 windows after the guard,
    and a slice cannot decide zero again at a window whose light is above the lowest light at which it
    decided one on the rising leg, less the light that the delay to the slice nodes puts between the two
    legs."""
    bounds = []
    for ends, outputs in legs:
        if len(ends) == 0:
            bounds.append(turn + RAMP_GUARD + (RAMP_AFTER + 1) * CLOCK_PERIOD)
            continue
        count = int((points[3][0] - ends[-1]) / CLOCK_PERIOD) + RAMP_AFTER + 2
        closes = ends[-1] + CLOCK_PERIOD * np.arange(1, count + 1)
        closes = closes[closes > turn + RAMP_GUARD]
        bound = closes[RAMP_AFTER]
        lowest = first_one(points, ends, outputs)
        if np.isfinite(lowest):
            below = closes[(light_at(points, closes) < lowest - 2 * rate * LEAST_DELAY) & (closes < points[3][0])]
            bound = max(bound, below[0]) if len(below) else points[3][0]
        bounds.append(bound)
    return bounds


def first_one(points, ends, outputs):
    """Light at the close of the first window of a rising leg that decided one after a window that decided
    zero, or minus infinity where there is none."""
    zero = np.flatnonzero(np.asarray(outputs) <= -LATCH_LEVEL)
    if len(zero) == 0:
        return -np.inf
    ones = [i for i in range(zero[0] + 1, len(outputs)) if outputs[i] >= LATCH_LEVEL]
    return light_at(points, [ends[ones[0]]])[0] if ones else -np.inf


def light_program(points):
    pwl = " ".join(f"{t / PS:.1f}p {i / RESPONSIVITY:.6g}" for t, i in points)
    return f"alter @vlight[pwl] = [ {pwl} ]"


def write_ramp(session, raw_path):
    if os.path.exists(raw_path):
        os.remove(raw_path)
    session.run([f"write {raw_path} " + " ".join(f"v({name})" for name in RAMP_VECTORS)])
    try:
        return lm.read_raw(raw_path)
    except lm.MeasureError as problem:
        raise BenchError(str(problem))


def leg_outputs(raw, slice_index, start, until):
    """Close times and latch outputs of one slice's windows that closed after start and whose decisions
    were read by until."""
    plus, minus = STEER[slice_index]
    try:
        time = lm.vector(raw, "time")
        ends = lm.crossings(time, lm.vector(raw, plus) - lm.vector(raw, minus), 0.0, rising=False)
        ends = ends[(ends > start) & (ends + DECISION_DELAY < min(until, time[-1]))]
        outputs = lm.sample(time, lm.vector(raw, f"l{slice_index}p") - lm.vector(raw, f"l{slice_index}n"),
                            ends + DECISION_DELAY)
    except lm.MeasureError as problem:
        raise BenchError(str(problem))
    return ends, outputs


def decided_windows(outputs, turn, slice_index):
    """Mask of the windows whose latch had decided when it was read. A window whose latch output is still
    small sits at the threshold, so it is left out where its two neighbours on the same leg decided
    opposite ways. Anywhere else a small output fails the sample."""
    decided = np.abs(outputs) >= LATCH_LEVEL
    for index in np.flatnonzero(~decided):
        before, after = index - 1, index + 1
        same_leg = before >= 0 and after < len(outputs) and (before < turn) == (index < turn) == (after < turn)
        if not (same_leg and decided[before] and decided[after] and (outputs[before] > 0) != (outputs[after] > 0)):
            raise BenchError(f"slice {slice_index}: a latch output was only {abs(outputs[index]) * 1e3:.0f} mV "
                             "when its decision was read")
        note(f"slice {slice_index}: window {index} of the ramp left undecided, its latch output "
             f"{outputs[index] * 1e3:+.0f} mV between opposite decisions")
    return decided


def ramp_thresholds(raw, points, latch_offset, slopes, window, known=None):
    """Each slice's threshold and the range of its latch's sampling offset from the ramp's raw file, with
    the ranges known from an earlier ramp of the sample, if any."""
    try:
        time = lm.vector(raw, "time")
        turn_time = points[2][0]
        note(f"CMFB lines at the end of the ramp {lm.vector(raw, 'cmfba')[-1]:.3f} and {lm.vector(raw, 'cmfbb')[-1]:.3f} V")
        thresholds, ranges = {}, {}
        for k in range(4):
            ends, outputs = leg_outputs(raw, k, points[1][0] + RAMP_GUARD, time[-1])
            away = np.abs(ends - turn_time) > RAMP_GUARD
            ends, outputs = ends[away], outputs[away]
            if len(ends) < 2 * (RAMP_AFTER + 1):
                raise BenchError(f"slice {k}: only {len(ends)} windows closed within the ramp")
            difference = lm.sample(time, lm.vector(raw, f"s{k}p") - lm.vector(raw, f"s{k}n"), ends)
            turn = int(np.searchsorted(ends, turn_time))
            decided = decided_windows(outputs, turn, k)
            ends, difference, outputs = ends[decided], difference[decided], outputs[decided]
            turn = int(np.searchsorted(ends, turn_time))
            decisions = (outputs > 0).astype(int)
            light = light_at(points, ends)
            try:
                threshold, skew, bracket, sampling, (least, most) = ramp_threshold(
                    light, difference, decisions, latch_offset[k], turn, known.get(k) if known else None)
            except BenchError as problem:
                raise BenchError(f"slice {k}: {problem}")
            fit = np.polyfit(light[turn:], difference[turn:], 1)[0]
            note(f"slice {k}: crossings {skew / UA:.3f} uA either side of {threshold / UA:.3f} uA, decisions "
                 f"{bracket / UA:.2f} uA apart, latch deciding at {sampling * 1e3:+.2f} mV (tracking "
                 f"{latch_offset[k] * 1e3:+.2f} mV, range {least * 1e3:+.2f} to {most * 1e3:+.2f} mV), "
                 f"node difference {fit * UA * 1e3:.2f} mV/uA on the falling leg "
                 f"({fit / slopes[k]:.0f} ohm against {window:.0f} from the operating points)")
            thresholds[k] = threshold
            ranges[k] = (least, most)
    except lm.MeasureError as problem:
        raise BenchError(str(problem))
    return thresholds, ranges


# Start points
def start_codes(corner):
    """(light, DAC code) of each start point: dark at code 0, then each row's light at the code that
    cancels it at the DAC's nominal step, with the ends of the span where solves from scratch are cheap."""
    spans = (0,) if gmin_stepping(corner) else (-START_SPAN, 0, START_SPAN)
    points = [(0.0, 0)]
    for light in START_LIGHTS:
        centre = int(round(light / DAC_LSB))
        points += [(light, min(max(centre + offset, 0), DAC_CODES - 1)) for offset in spans]
    return points


def start_points(folder, corner, report):
    """Solves the bench's operating points in UI 0 from scratch, each as the first point of a new sweep, on
    the corner's own header (no mismatch). corner holds name,
    temp, vdd, vcc, header (or None) and netlists (or none for the schematics). Each point is reported
    through report as it ends. Returns one dict a point with deck, light_ua, code, converged, iterations
    and cpu_s."""
    os.makedirs(folder, exist_ok=True)
    kit.write_spiceinit(folder, keep=True)
    header = corner.get("header") or kit.write_header(folder, corner["name"], conditions=True)
    netlist = corner.get("netlists") or [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in CELLS]
    setting = dict(corner, header=header, netlist=list(netlist), seed="without mismatch")
    frontend = os.path.join(ROOT, "circuits", "frontend.spice")
    far_end = os.path.join(ROOT, "benches", "far_end.spice")
    for path in setting["netlist"] + [frontend, far_end, header]:
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing")
    deck = os.path.join(folder, "offset_start.sp")
    with open(deck, "w") as handle:
        handle.write(build_deck(setting, frontend, far_end))

    session = Session(deck, folder, os.path.join(folder, "offset_start.log"))
    if not gmin_stepping(setting):
        session.retry = "gminsteps=0"
    bench = Bench(session, setting)
    results = []
    try:
        for light, code in start_codes(setting):
            session.leave()
            bench.codes["dac"] = code
            session.set(bench.settings(0, light, CMFB_LINE))
            iterations, cpu = session.iterations(), session.cpu()
            what = f"offset start at {light / UA:g} uA and DAC code {code}"
            try:
                session.advance(1, what)
                converged = True
            except BenchError as problem:
                note(f"{what}: {problem}")
                converged = False
            result = dict(deck="offset", light_ua=light / UA, code=code, converged=converged,
                          iterations=session.iterations() - iterations, cpu_s=session.cpu() - cpu)
            report(result)
            results.append(result)
    finally:
        session.close()
    return results


def main():
    parser = argparse.ArgumentParser(description="Slice offsets with fixed-seed mismatch")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--corner", default="ss_cold", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int, default=1, help="mismatch sample")
    parser.add_argument("--iavg", type=float, default=20e-6, help="average photocurrent, A")
    args = parser.parse_args()

    start = kit.cpu_seconds()
    signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    try:
        corner = corner_settings(args)
        folder = os.environ.get("SIGNOFF_DIR") if signoff else args.dir
        if not folder:
            raise BenchError("give a run folder with --dir")
        folder = os.path.abspath(folder)
        os.makedirs(folder, exist_ok=True)
        if not corner["header"]:
            corner["header"] = write_header(folder, args.corner, args.seed, args.iavg)
        kit.write_spiceinit(folder)
        frontend = os.path.join(ROOT, "circuits", "frontend.spice")
        far_end = os.path.join(ROOT, "benches", "far_end.spice")
        for path in corner["netlist"] + [frontend, far_end, corner["header"]]:
            if not os.path.exists(path):
                raise BenchError(f"{path} is missing")
        deck = os.path.join(folder, "offset.sp")
        with open(deck, "w") as handle:
            handle.write(build_deck(corner, frontend, far_end))
        note(f"{corner['name']} sample {corner['seed']} at {corner['iavg'] / UA:g} uA, deck {deck}")
        session = Session(deck, folder, os.path.join(folder, "offset.log"))
        if not gmin_stepping(corner):
            session.retry = "gminsteps=0"
        try:
            figures = measure_sample(session, corner, folder)
        finally:
            session.close()
    except BenchError as problem:
        note(f"failed: {problem}")
        sys.exit(2)

    figures["cpu_s"] = kit.cpu_seconds() - start
    for name in ("trimmed_ua", "untrimmed_ua", "sense_step_ua", "cpu_s"):
        print(f"{name} = {figures[name]:.4g}")
    print("\n".join(kit.count_lines()))


if __name__ == "__main__":
    main()
