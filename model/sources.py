"""Bench sources without breakpoints.

A PULSE or PWL source gives ngspice a breakpoint at every corner of its waveform. At each one the
time step is cut to a tenth and the integration order drops to one. The lane has twenty clock sources
and a light pattern, so a corner falls every few picoseconds: on a 2 ns stretch of the tt lane the
breakpoints took the run from 409 to 646 time points and from 32 to 57 CPU s, and at ss_hot the
transient stopped with 'timestep too small' on a Cherry-Hooper device at a light corner. A behavioural
source of time with the same piecewise-linear points sets no breakpoints, and the time-step control
then follows the circuit. The waveform is the same at every time point."""

PER_LINE = 6
HOLD_PS = 1e9


def source_lines(name, plus, minus, points):
    """A breakpoint-free voltage source through the (time ps, volts) points; flat after the last one."""
    if len(points) < 2:
        raise ValueError(f"source {name} needs at least two points")
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise ValueError(f"source {name}: time {t1} ps does not follow {t0} ps")
    # ngspice extrapolates pwl() past its last point along the last segment, so the level is held
    # to a point far beyond any run
    held = list(points) + [(points[-1][0] + HOLD_PS, points[-1][1])]
    pairs = [f"{float(t) * 1e-12:.6e}, {float(v):.6g}" for t, v in held]
    lines = [f"b{name} {plus} {minus} v=pwl(time,"]
    for start in range(0, len(pairs), PER_LINE):
        chunk = ", ".join(pairs[start:start + PER_LINE])
        last = start + PER_LINE >= len(pairs)
        lines.append(f"+ {chunk}{')' if last else ','}")
    return lines


def clock_points(period, rise, edge, vlow, vhigh, stop, inverted=False):
    """Points of one side of a clock of the given period (ps) whose rising mid-edge is at rise (mod
    period), with ramps of edge ps, from time zero to past stop. Each side starts at the level that the
    running clock has at time zero; an edge within half a ramp of time zero is taken as done there."""
    phase = rise % period
    high_at_zero = phase >= period / 2
    first = (phase + period / 2) % period if high_at_zero else phase
    delay = first - edge / 2
    if delay < 0:
        high_at_zero = not high_at_zero
        delay += period / 2
    level = high_at_zero != inverted
    high, low = (vhigh, vlow)
    points = [(0.0, high if level else low)]
    start = delay
    while start <= stop + period:
        if start > 0:
            points.append((start, high if level else low))
        level = not level
        points.append((start + edge, high if level else low))
        start += period / 2
    return points


def clock_pair(name, node, period, rise, edge, vlow, vhigh, stop, impedance=50):
    """Both sides of one differential clock through their source impedance."""
    lines = []
    for side, inverted in (("p", False), ("n", True)):
        points = clock_points(period, rise, edge, vlow, vhigh, stop, inverted)
        lines += source_lines(f"{name}{side}", f"{node}{side}_src", "0", points)
        lines.append(f"r{name}{side} {node}{side}_src {node}{side} {impedance}")
    return lines


def light_lines(points):
    """The light source, one volt a milliwatt, through its (time ps, mW) points."""
    return source_lines("light", "light", "0", points)
