#!/usr/bin/env python3
"""Deserialiser bench words"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanemeasure as lm  # noqa: E402

PS = 1e-12
READ_DELAY = 1.6e-9
RAW = "deser4.raw"
DECKS = ("run.sp", "deser4.sp")
INSTANCES = [(k, h) for k in range(4) for h in range(2)]
WINDOW = 3.2e-9


def fail(message):
    print(f"deser4: {message}", file=sys.stderr)
    sys.exit(2)


def note(message):
    print(f"deser4: {message}", file=sys.stderr)


# Sent pattern
def sent_bit(stream, k, h, j):
    """Bit in data interval j of slice k, demux output h: word w = (j + 3) // 4, position p = (j + 3) % 4."""
    w, p = divmod(j + 3, 4)
    return int(stream[32 * w + k + 4 * h + 8 * p])


def changes(time, wave, level):
    return np.sort(np.concatenate([lm.crossings(time, wave, level, True), lm.crossings(time, wave, level, False)]))


def last_before(edges, at):
    before = edges[edges < at]
    if len(before) == 0:
        raise lm.MeasureError(f"no edge before {at / PS:.0f} ps")
    return len(before) - 1


# Words against the pattern
def check_words(raw):
    time = lm.vector(raw, "time")
    level = float(np.median(lm.vector(raw, "vdd"))) / 2
    if level < 0.4:
        raise lm.MeasureError(f"vdd sits at {2 * level:.3f} V")

    # bench edges at the pins and at the deserialiser clock inputs
    pins = lm.crossings(time, lm.vector(raw, "shiftp") - lm.vector(raw, "shiftn"), 0.0, True)
    shifts = lm.crossings(time, lm.vector(raw, "sclk"), level, True)
    words = lm.crossings(time, lm.vector(raw, "wclk"), level, True)
    if len(pins) < 8 or len(shifts) < 8:
        raise lm.MeasureError(f"only {len(pins)} shift clock edges at the pins and {len(shifts)} at the flops")
    if len(words) < 2:
        raise lm.MeasureError(f"only {len(words)} W edges")

    # pattern at the bench sources, one bit at each shift edge at the pins
    stream = lm.prbs7(32 * (len(pins) // 4 + 2))
    for k, h in INSTANCES:
        data = lm.vector(raw, f"d{k}{h}p") - lm.vector(raw, f"d{k}{h}n")
        sent = lm.sample(time, data, pins) > 0
        for j, bit in enumerate(sent):
            if int(bit) != sent_bit(stream, k, h, j):
                raise lm.MeasureError(f"data source d{k}{h} does not carry the pattern at shift edge {j}")

    # words read 1.6 ns after W, as the lane reads them
    outputs = [lm.vector(raw, f"word{b}") for b in range(32)]
    errors = bits = read = 0
    for edge in words:
        if edge + READ_DELAY > time[-1] - 50 * PS:
            break
        flop_edge = shifts[last_before(shifts, edge)]
        newest = last_before(pins, flop_edge)
        if newest - 3 < 0:
            continue
        for k, h in INSTANCES:
            for p in range(4):
                bit = k + 4 * h + 8 * p
                got = int(lm.sample(time, outputs[bit], edge + READ_DELAY) > level)
                errors += got != sent_bit(stream, k, h, newest - 3 + p)
                bits += 1
        read += 1
    if bits == 0:
        raise lm.MeasureError("no complete word was read")
    note(f"{read} words read, {errors} bits wrong")
    return errors, bits, level


# Timing at the deserialiser pins
def margins(raw, level):
    time = lm.vector(raw, "time")
    shifts = lm.crossings(time, lm.vector(raw, "sclk"), level, True)
    words = lm.crossings(time, lm.vector(raw, "wclk"), level, True)
    setup = hold = np.inf
    for k, h in INSTANCES:
        moves = changes(time, lm.vector(raw, f"c{k}{h}"), level)
        for edge in shifts:
            before = moves[moves <= edge]
            after = moves[moves > edge]
            if len(before) and len(after):
                setup = min(setup, edge - before[-1])
                hold = min(hold, after[0] - edge)

    # word changes against W at the deserialisers' ckw pin
    moves = np.sort(np.concatenate([changes(time, lm.vector(raw, f"word{b}"), level) for b in range(32)]))
    word_setup = word_hold = read_margin = np.inf
    word_delay = -np.inf
    for index, edge in enumerate(words):
        if edge + WINDOW > time[-1]:
            break
        before = moves[(moves <= edge) & (moves > edge - WINDOW)]
        after = moves[(moves > edge) & (moves < edge + WINDOW)]
        if index and len(before):
            word_setup = min(word_setup, edge - before[-1])
        if len(after):
            word_hold = min(word_hold, after[0] - edge)
            word_delay = max(word_delay, after[-1] - edge)
        near = moves[np.abs(moves - (edge + READ_DELAY)) < WINDOW / 2]
        if len(near):
            read_margin = min(read_margin, float(np.min(np.abs(near - edge - READ_DELAY))))
    found = {"setup_ps": setup, "hold_ps": hold, "word_setup_ps": word_setup, "word_hold_ps": word_hold,
             "word_delay_max_ps": word_delay, "read_margin_ps": read_margin}
    missing = [name for name, value in found.items() if not np.isfinite(value)]
    if missing:
        raise lm.MeasureError("no edge pair for " + ", ".join(missing))
    return {name: value / PS for name, value in found.items()}


# Safe area of the deserialiser devices
def top_instances(deck, subckt):
    instances = []
    inside = False
    with open(deck, errors="replace") as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            head = fields[0].lower()
            if head == ".subckt":
                inside = True
            elif head == ".ends":
                inside = False
            elif not inside and head.startswith("x") and fields[-1].lower() == subckt:
                instances.append((head, [f.lower() for f in fields[1:-1]]))
    return instances


def deser4_devices(deck):
    subckts = lm.read_subckts([deck])
    instances = top_instances(deck, "deser4")
    if len(instances) != len(INSTANCES):
        raise lm.MeasureError(f"{deck} holds {len(instances)} deser4 instances, not {len(INSTANCES)}")
    devices = []
    for name, nodes in instances:
        devices += lm.flatten_devices(subckts, name, "deser4", nodes)
    if not devices:
        raise lm.MeasureError("deser4 holds no kit device")
    return devices


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    decks = [os.path.join(folder, name) for name in DECKS if os.path.exists(os.path.join(folder, name))]
    try:
        if not decks:
            raise lm.MeasureError(f"no deck ({' or '.join(DECKS)}) in {folder}")
        raw = lm.read_raw(os.path.join(folder, RAW))
        errors, bits, level = check_words(raw)
        timing = margins(raw, level)
        devices = deser4_devices(decks[0])
        margin, device, limit = lm.soa_margin(raw, devices)
    except lm.MeasureError as problem:
        fail(str(problem))
    note(f"least safe-area margin at {device}, {limit}, over {len(devices)} devices")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    for name, value in timing.items():
        print(f"{name} = {value:.1f}")
    print(f"soa_margin_mv = {margin * 1000:.1f}")


if __name__ == "__main__":
    main()
