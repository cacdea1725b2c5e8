"""Lane measurements"""

import json
import os
import re

import numpy as np

UI = 100e-12
PRBS7_PERIOD = 127


class MeasureError(Exception):
    pass


# PRBS7, x^7 + x^6 + 1
def prbs7(count, seed=0x7F):
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = np.zeros(count, dtype=np.int8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


# Raw file
def read_raw(path):
    """Reads the transient plot of an ngspice raw file (binary or ASCII) into {name: array}."""
    if not os.path.exists(path):
        raise MeasureError(f"raw file {path} is missing")
    size = os.path.getsize(path)
    if size == 0:
        raise MeasureError(f"raw file {path} is empty")
    with open(path, "rb") as handle:
        blob = handle.read()
    position = 0
    while position < len(blob):
        header, position, kind = _read_header(blob, position, path)
        names = header["names"]
        points = header["points"]
        count = len(names)
        if "complex" in header["flags"]:
            raise MeasureError(f"raw file {path}: complex plot where a transient was expected")
        if kind == "binary":
            # A run started with uic writes its variable list again after each row at time zero; the
            # data proper follows the last copy.
            block = header["block"]
            last = blob.rfind(block, position)
            if last >= 0:
                position = last + len(block)
            # interpolated output repeats rows at breakpoints, so the file may hold more rows than its count
            row = count * 8
            rest = len(blob) - position
            if rest % row:
                raise MeasureError(f"raw file {path} is garbled: {rest} data bytes are not whole rows of {count} vectors")
            rows = rest // row
            if rows < points:
                raise MeasureError(f"raw file {path} is truncated: {rows} rows where {points} points were written")
            data = np.frombuffer(blob, dtype="<f8", count=rows * count, offset=position).reshape(rows, count)
            position = len(blob)
        else:
            data, position = _read_ascii(blob, position, points, count, path)
        if "transient" in header["plotname"].lower():
            result = {}
            for index, name in enumerate(names):
                result[name] = np.array(data[:, index])
            if "time" not in result:
                raise MeasureError(f"raw file {path} has no time vector")
            time = result["time"]
            if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
                raise MeasureError(f"raw file {path} is garbled: time does not increase")
            # keep the last row of each repeated time
            keep = np.append(np.diff(time) > 0, True)
            if np.count_nonzero(keep) < 2:
                raise MeasureError(f"raw file {path} holds fewer than two time points")
            return {name: values[keep] for name, values in result.items()}
    raise MeasureError(f"raw file {path} holds no transient plot")


def _read_header(blob, position, path):
    header = {"flags": "", "plotname": "", "names": [], "points": None}
    variables = None
    start = None
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"raw file {path} is garbled: header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if variables is not None and key not in ("binary", "values"):
            fields = line.split()
            if len(fields) >= 2 and fields[0].isdigit():
                variables.append(_vector_name(fields[1]))
                continue
        if key == "plotname":
            header["plotname"] = value.strip()
        elif key == "flags":
            header["flags"] = value.strip().lower()
        elif key == "no. variables":
            header["count"] = _integer(value, path)
        elif key == "no. points":
            header["points"] = _integer(value, path)
        elif key == "variables":
            variables = []
            start = position
        elif key in ("binary", "values"):
            if variables is None or header["points"] is None:
                raise MeasureError(f"raw file {path} is garbled: no variable list or point count")
            if len(variables) != header.get("count", -1):
                raise MeasureError(f"raw file {path} is garbled: variable count does not match")
            header["names"] = variables
            header["block"] = blob[start:position]
            return header, position, key.replace("values", "ascii")


def _integer(text, path):
    try:
        return int(text.strip())
    except ValueError:
        raise MeasureError(f"raw file {path} is garbled: '{text.strip()}' is not a count")


def _vector_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def _read_ascii(blob, position, points, count, path):
    text = blob[position:].decode("latin-1").split()
    need = points * (count + 1)
    if len(text) < need:
        raise MeasureError(f"raw file {path} is truncated")
    data = np.zeros((points, count))
    index = 0
    try:
        for point in range(points):
            index += 1
            for vector in range(count):
                data[point, vector] = float(text[index].split(",")[0])
                index += 1
    except ValueError:
        raise MeasureError(f"raw file {path} is garbled: bad number in the ASCII data")
    return data, len(blob)


def vector(raw, name):
    key = name.lower()
    if key not in raw:
        raise MeasureError(f"vector {name} is not in the raw file")
    values = raw[key]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"vector {name} holds non-finite values")
    return values


# Waveform helpers
def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    return np.interp(at, time, values)


# Integration windows
def window_samples(time, steer, waves, pin_times, early=20e-12, late=200e-12):
    """Samples each wave where the steer difference falls through zero, once for each pin edge in pin_times,
    taking the first fall within [pin - early, pin + late). Stops at the first pin edge with no fall."""
    falls = crossings(time, steer, 0.0, rising=False)
    ends = []
    for pin in pin_times:
        found = falls[(falls >= pin - early) & (falls < pin + late)]
        if len(found) == 0:
            break
        ends.append(found[0])
    ends = np.array(ends)
    return ends, [sample(time, wave, ends) for wave in waves]


# Word clock and words
def sample_words(time, wclk, bit_waves, threshold, delay=1.6e-9, after=0.0, least_gap=2.4e-9):
    """Words read at delay after each rising edge of the word clock; bit_waves[b] is word bit b. Edges
    before after, and edges closer than least_gap to the edge kept before them, are glitches."""
    edges = []
    for edge in crossings(time, wclk, threshold, rising=True):
        if edge >= after and (not edges or edge - edges[-1] >= least_gap):
            edges.append(edge)
    edges = np.array(edges)
    edges = edges[edges + delay < time[-1]]
    words = np.zeros((len(edges), len(bit_waves)), dtype=np.int8)
    for b, wave in enumerate(bit_waves):
        words[:, b] = sample(time, wave, edges + delay) > threshold
    return edges, words


# Words and alignment
def words_to_stream(words):
    """Word bits (one row a word, column b) in arrival order; bit b of word w is stream bit 32 w + b."""
    words = np.asarray(words)
    return words.reshape(-1)


def slice_bits_to_words(slice_bits):
    """Builds words from per-output bit arrays: slice_bits[k][h][p] is the bit of slice k, demux output h,
    deserialiser position p, each an array over words. Bit index b = k + 4h + 8p."""
    count = len(slice_bits[0][0][0])
    words = np.zeros((count, 32), dtype=np.asarray(slice_bits[0][0][0]).dtype)
    for k in range(4):
        for h in range(2):
            for p in range(4):
                words[:, k + 4 * h + 8 * p] = slice_bits[k][h][p]
    return words


def count_errors(stream, sent, offset, first, last):
    """Compares stream bit j with sent bit j + offset for sent bits first <= n < last."""
    stream = np.asarray(stream)
    sent = np.asarray(sent)
    n = np.arange(len(stream)) + offset
    use = (n >= max(first, 0)) & (n < min(last, len(sent)))
    compared = int(np.count_nonzero(use))
    errors = int(np.count_nonzero(stream[use] != sent[n[use]]))
    return errors, compared


def find_offset(stream, sent, offsets, first, last, least_bits=64):
    """Searches the bounded offsets for the one with the fewest errors; returns offset, errors, bits."""
    best = None
    for offset in offsets:
        errors, compared = count_errors(stream, sent, offset, first, last)
        if compared < least_bits:
            continue
        rate = errors / compared
        if best is None or rate < best[0]:
            best = (rate, offset, errors, compared)
    if best is None:
        raise MeasureError("no offset in the search range leaves enough bits to compare")
    return best[1], best[2], best[3]


# Eye
def slice_eyes(samples, labels):
    """Eye of each slice: least sample of a '1' less the greatest of a '0'. samples[k], labels[k] per slice."""
    eyes = []
    for k, (values, bits) in enumerate(zip(samples, labels)):
        values = np.asarray(values, dtype=float)
        bits = np.asarray(bits)
        ones = values[bits == 1]
        zeros = values[bits == 0]
        if len(ones) == 0 or len(zeros) == 0:
            raise MeasureError(f"slice {k} has no '1' or no '0' sample in the compared window")
        eyes.append(float(ones.min() - zeros.max()))
    return eyes


def worst_eye(samples, labels):
    eyes = slice_eyes(samples, labels)
    worst = int(np.argmin(eyes))
    return eyes[worst], worst, eyes


# Settling
def settle_time(times, values, tolerance, average=1):
    """Time after which the moving average of values, stamped at its centre, stays within tolerance of its
    final value."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) < average + 16:
        raise MeasureError("too few samples to judge settling")
    if average > 1:
        kernel = np.ones(average) / average
        values = np.convolve(values, kernel, mode="valid")
        times = times[(average - 1) // 2:(average - 1) // 2 + len(values)]
    final = values[-max(4, min(average, len(values) // 4)):].mean()
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0]), float(final)
    last = outside[-1]
    if last + 1 >= len(values):
        raise MeasureError("a common mode never settles")
    return float(times[last + 1]), float(final)


# Safe operating area
NPN_VCE = 1.5
NPN_VEB = 1.0
MOS_PAIR = 1.32


def soa_margin(raw, devices, start=0.0):
    """Least margin (V) from time start on. devices: (kind, name, nodes) with npn nodes (c, b, e) and MOS
    (d, g, s, b). Returns margin, device name and which limit."""
    worst = (np.inf, None, None)
    keep = raw["time"] >= start
    ground = np.zeros(np.count_nonzero(keep))
    for kind, name, nodes in devices:
        waves = []
        for node in nodes:
            if node in ("0", "gnd"):
                waves.append(ground)
            else:
                waves.append(vector(raw, node)[keep])
        if kind == "npn":
            c, b, e = waves[:3]
            margin = NPN_VCE - float(np.max(c - e))
            if margin < worst[0]:
                worst = (margin, name, "VCE")
            margin = NPN_VEB - float(np.max(e - b))
            if margin < worst[0]:
                worst = (margin, name, "reverse VBE")
        elif kind == "mos":
            for i in range(4):
                for j in range(i + 1, 4):
                    margin = MOS_PAIR - float(np.max(np.abs(waves[i] - waves[j])))
                    if margin < worst[0]:
                        worst = (margin, name, "terminal pair %s-%s" % ("dgsb"[i], "dgsb"[j]))
        else:
            raise MeasureError(f"unknown device kind {kind}")
    if worst[1] is None:
        raise MeasureError("no device to judge")
    return worst


# Netlist flattening for the device list
DEVICE_KINDS = {"npn13g2": "npn", "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos"}


def read_subckts(paths):
    """Subcircuit definitions from SPICE files and the files they include:
    {name: (ports, [(instance, nodes, subckt)])}."""
    subckts = {}
    pending = list(paths)
    seen = set()
    while pending:
        path = os.path.abspath(pending.pop(0))
        if path in seen:
            continue
        seen.add(path)
        lines = _logical_lines(path)
        current = None
        for line in lines:
            fields = line.split()
            head = fields[0].lower()
            if head in (".include", ".inc") and len(fields) > 1:
                name = fields[1].strip("'\"")
                pending.append(name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name))
            elif head == ".subckt":
                ports = [f.lower() for f in fields[2:] if "=" not in f and f.lower() != "params:"]
                current = (fields[1].lower(), ports, [])
            elif head == ".ends":
                if current is not None:
                    subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and head.startswith("x"):
                tokens = [f.lower() for f in fields[1:]]
                plain = []
                for token in tokens:
                    if "=" in token or token == "params:":
                        break
                    plain.append(token)
                if plain:
                    current[2].append((head, plain[:-1], plain[-1]))
    return subckts


def _logical_lines(path):
    result = []
    with open(path, errors="replace") as handle:
        for raw in handle:
            line = raw.split(";")[0].split("$ ")[0].rstrip()
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if result:
                    result[-1] += " " + stripped[1:]
                continue
            result.append(stripped)
    # a parameter 'a = b' with spaces is joined so that the instance parser sees one token
    return [re.sub(r"\s*=\s*", "=", line) for line in result]


def flatten_devices(subckts, top_instance, top_subckt, top_nodes):
    """Walks the hierarchy from one instance and lists (kind, name, nodes) for every kit device, with node
    names as ngspice gives them (instance path, a dot, local name)."""
    devices = []

    def walk(path, subckt, mapping):
        if subckt not in subckts:
            raise MeasureError(f"subcircuit {subckt} is not defined in the netlist")
        ports, instances = subckts[subckt]
        for instance, nodes, child in instances:
            resolved = [mapping.get(node, node if node in ("0", "gnd") else f"{path}.{node}") for node in nodes]
            name = f"{path}.{instance}"
            kind = DEVICE_KINDS.get(child)
            if kind == "npn":
                devices.append((kind, name, resolved[:3]))
            elif kind == "mos":
                devices.append((kind, name, resolved[:4]))
            elif child in subckts:
                child_ports = subckts[child][0]
                if len(child_ports) != len(resolved):
                    raise MeasureError(f"{name}: {len(resolved)} nodes for {child} with {len(child_ports)} ports")
                walk(name, child, dict(zip(child_ports, resolved)))

    ports = subckts[top_subckt][0]
    if len(ports) != len(top_nodes):
        raise MeasureError(f"{top_instance}: {len(top_nodes)} nodes for {top_subckt} with {len(ports)} ports")
    walk(top_instance, top_subckt, dict(zip(ports, top_nodes)))
    return devices


# Codes
DEFAULT_CODES = {"dac": 75, "trim": [[0, 0], [0, 0], [0, 0], [0, 0]], "sense": [0, 0]}


def _sign_magnitude(value, what):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise MeasureError(f"{what} must be [sign, magnitude]")
    sign, magnitude = value
    if not isinstance(sign, int) or isinstance(sign, bool) or sign not in (0, 1):
        raise MeasureError(f"{what}: sign must be 0 or 1, not {sign!r}")
    if not isinstance(magnitude, int) or isinstance(magnitude, bool) or not 0 <= magnitude <= 63:
        raise MeasureError(f"{what}: magnitude must be an integer from 0 to 63, not {magnitude!r}")
    return [sign, magnitude]


def check_codes(codes):
    """Validates a code set {dac, trim, sense} and returns a clean copy."""
    unknown = set(codes) - set(DEFAULT_CODES)
    if unknown:
        raise MeasureError(f"unknown code keys: {', '.join(sorted(unknown))}")
    dac = codes.get("dac")
    if not isinstance(dac, int) or isinstance(dac, bool) or not 0 <= dac <= 255:
        raise MeasureError(f"dac must be an integer from 0 to 255, not {dac!r}")
    trims = codes.get("trim")
    if not isinstance(trims, (list, tuple)) or len(trims) != 4:
        raise MeasureError("trim must hold four [sign, magnitude] pairs")
    return {"dac": dac,
            "trim": [_sign_magnitude(trim, f"trim {k}") for k, trim in enumerate(trims)],
            "sense": _sign_magnitude(codes.get("sense"), "sense")}


def read_codes(path):
    """Codes from a JSON file; keys left out keep their defaults."""
    try:
        with open(path) as handle:
            given = json.load(handle)
    except OSError as problem:
        raise MeasureError(f"codes file {path}: {problem.strerror}")
    except json.JSONDecodeError as problem:
        raise MeasureError(f"codes file {path} is not JSON: {problem.msg}")
    if not isinstance(given, dict):
        raise MeasureError(f"codes file {path} must hold one object")
    codes = {key: value for key, value in DEFAULT_CODES.items()}
    codes.update(given)
    return check_codes(codes)


def code_levels(codes, high="vdd_supply", low="0"):
    """Nodes for the rx_lane code pins: dac7..dac0, then trim k as bits 5..0 and sign, then the sense trim."""
    def bits(value, count):
        return [high if (value >> i) & 1 else low for i in range(count - 1, -1, -1)]

    pins = bits(codes["dac"], 8)
    for sign, magnitude in codes["trim"] + [codes["sense"]]:
        pins += bits(magnitude, 6) + [high if sign else low]
    return pins


def describe_codes(codes):
    trims = " ".join(f"[{sign}, {magnitude}]" for sign, magnitude in codes["trim"])
    sign, magnitude = codes["sense"]
    return f"dac {codes['dac']}, slice trims {trims}, sense trim [{sign}, {magnitude}]"


# Stage errors
def stage_errors(stream, sent, first, last, least_bits=32):
    """Errors of one stage output against the bits it should carry. stream holds the decisions read at the
    stage's own clock, in order; sent the bits that output carries, in order. The latency is searched over
    one PRBS7 period of offsets, because every subsequence of PRBS7 repeats after 127 of its bits.
    Returns errors, bits, offset."""
    stream = np.asarray(stream)
    sent = np.asarray(sent)
    if len(stream) == 0:
        raise MeasureError("no decision read at this stage")
    offsets = range(-(PRBS7_PERIOD // 2), PRBS7_PERIOD // 2 + 1)
    offset, errors, compared = find_offset(stream, sent, offsets, first, last, least_bits=least_bits)
    return errors, compared, offset


# Run statistics
ACCOUNTS = {
    "total_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "iterations": "Total iterations",
    "transient_iterations": "Transient iterations",
    "timepoints": "Transient timepoints",
}


def run_statistics(text):
    """CPU seconds and Newton iterations of a transient's operating point and of the transient itself, from
    the statistics that ngspice prints with '.options acct'."""
    found = {}
    for key, label in ACCOUNTS.items():
        matches = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if len(matches) != 1:
            raise MeasureError(f"ngspice log holds {len(matches)} lines '{label}', not one")
        try:
            found[key] = float(matches[0])
        except ValueError:
            raise MeasureError(f"'{label}' is not a number: {matches[0]!r}")
    operating_s = found["total_s"] - found["transient_s"]
    operating_iterations = found["iterations"] - found["transient_iterations"]
    if operating_s < 0 or operating_iterations < 0 or found["transient_s"] < 0:
        raise MeasureError("the transient's statistics exceed the run's totals")
    return {"operating_s": operating_s, "operating_iterations": int(operating_iterations),
            "transient_s": found["transient_s"], "transient_iterations": int(found["transient_iterations"]),
            "timepoints": int(found["timepoints"])}
