#!/usr/bin/env python3
"""Crossed-corner runs"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import lanemeasure as lm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# Each case sits where the specification's ranges allow (supplies +-5 %, 0 to 105 C), off the locked corners.
CASES = {
    "ss_cold_high": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=0, vdd=1.26, vcc=2.625),
    "ff_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=105, vdd=1.14, vcc=2.375),
    "ss_bcs_hot_low": dict(process="ss", res="bcs", cap="bcs", hbt="bcs", dio="ss", temp=105, vdd=1.14, vcc=2.375),
    "ff_wcs_cold_high": dict(process="ff", res="wcs", cap="wcs", hbt="wcs", dio="ff", temp=0, vdd=1.26, vcc=2.625),
}

# Locked corners, to check the runs against the sign-off figures
LOCKED = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=1.2, vcc=2.5),
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=0, vdd=1.14, vcc=2.375),
    "ss_hot": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=105, vdd=1.14, vcc=2.375),
    "ff_cold": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=0, vdd=1.26, vcc=2.625),
}

DECKS = {"frontend": "frontend.sp", "reset_release": "reset_release.sp", "deser4": "deser4.sp"}
POST = {"deser4": "deser4_words.py"}
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def note(message):
    print(f"crossed: {message}", file=sys.stderr, flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Deck benches
def localise(deck, header):
    """The bench deck with its includes made absolute and the case header included after its title."""
    lines = deck.split("\n")
    out = [lines[0], f".include {header}"]
    for line in lines[1:]:
        match = re.match(r"(?i)^(\.include|\.inc)\s+(\S+)", line.strip())
        if match and not os.path.isabs(match.group(2)):
            line = f"{match.group(1)} {os.path.normpath(os.path.join(BENCHES, match.group(2)))}"
        out.append(line)
    return "\n".join(out)


def run_deck(bench, folder, header):
    with open(os.path.join(BENCHES, DECKS[bench])) as handle:
        deck = localise(handle.read(), header)
    path = os.path.join(folder, DECKS[bench])
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, errors="replace")
    text = result.stdout + "\n" + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)
    problems = [line.strip() for line in text.split("\n")
                if re.search(r"(?i)^\s*error\b|timestep too small|simulation\(s\) aborted", line)]
    if result.returncode != 0 or problems:
        return {}, f"ngspice failed: {(problems or ['exit ' + str(result.returncode)])[0][:160]}"
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if bench in POST:
        post = subprocess.run([sys.executable, os.path.join(BENCHES, POST[bench]), folder], cwd=ROOT,
                              capture_output=True, text=True)
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(post.stdout + "\n" + post.stderr)
        if post.returncode != 0:
            return figures, f"post failed: {post.stderr.strip()[-200:]}"
        figures.update({name: float(value) for name, value in FIGURE.findall(post.stdout)})
    return figures, ""


# DAC steps at DC
DAC_CODES = (1, 128, 200, 255)
TRIM_CODES = ((1, 1), (63, 1), (63, 0))


def circuit(cell):
    return os.path.join(ROOT, "circuits", f"{cell}.spice")


def dacs_deck(header, case):
    lines = ["* DAC and trim steps", f".include {header}"]
    lines += [f".include {circuit(cell)}" for cell in ("bias", "dc_dac", "trim_dac")]
    lines += [
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias",
        "* DAC into the TIA input level, trims into the end-of-window level",
        "vout out 0 0.9",
        "vtp tp 0 {vcc-0.35}",
        "vtn tn 0 {vcc-0.35}",
    ]
    lines += [f"vc{i} c{i} 0 0" for i in range(8)]
    lines += [f"vt{i} t{i} 0 0" for i in range(6)] + ["vts ts 0 0"]
    lines += ["xdac out c7 c6 c5 c4 c3 c2 c1 c0 vdd 0 ib0 dc_dac",
              "xtrim tp tn t5 t4 t3 t2 t1 t0 ts vdd vcc 0 ib1 trim_dac", ".control"]
    vdd = case["vdd"]
    for code in DAC_CODES:
        lines += [f"alter vc{i} dc = {vdd if (code >> i) & 1 else 0}" for i in range(8)]
        lines += ["op", "let sink = -i(vout) * 1e6", f"echo \"dac_code{code}_ua = $&sink\"", f"wrnodev dac{code}.ic"]
    for code, sign in TRIM_CODES:
        lines += [f"alter vt{i} dc = {vdd if (code >> i) & 1 else 0}" for i in range(6)]
        lines += [f"alter vts dc = {vdd if sign else 0}", "op", "let diff = (i(vtp) - i(vtn)) * 1e6",
                  f"echo \"trim_{'p' if sign else 'n'}{code}_ua = $&diff\"", f"wrnodev trim{code}{sign}.ic"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_margin(folder, files, tops, states):
    """Least device margin over operating points written by wrnodev."""
    subckts = lm.read_subckts(files)
    devices = []
    for instance, subckt, nodes in tops:
        devices += lm.flatten_devices(subckts, instance, subckt, nodes)
    worst = (np.inf, None, None)
    for state in states:
        values = {}
        with open(os.path.join(folder, state)) as handle:
            for line in handle:
                match = re.match(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
                if match:
                    values[match.group(1)] = np.array([float(match.group(2))] * 2)
        values["time"] = np.array([0.0, 1.0])
        found = lm.soa_margin(values, devices)
        if found[0] < worst[0]:
            worst = found
    return worst


def run_dacs(case, folder, header):
    path = os.path.join(folder, "dacs.sp")
    with open(path, "w") as handle:
        handle.write(dacs_deck(header, case))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, errors="replace")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + "\n" + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b", result.stdout + result.stderr):
        return {}, "ngspice failed"
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    figures["dac_lsb_ua"] = figures["dac_code255_ua"] / 255
    tops = [("xdac", "dc_dac", "out c7 c6 c5 c4 c3 c2 c1 c0 vdd 0 ib0".split()),
            ("xtrim", "trim_dac", "tp tn t5 t4 t3 t2 t1 t0 ts vdd vcc 0 ib1".split()),
            ("xbias", "bias", "iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0".split())]
    states = [f"dac{code}.ic" for code in DAC_CODES] + [f"trim{code}{sign}.ic" for code, sign in TRIM_CODES]
    margin, device, limit = dc_margin(folder, [circuit(c) for c in ("bias", "dc_dac", "trim_dac")], tops, states)
    figures["soa_margin_mv"] = margin * 1000
    return figures, f"least margin at {device} ({limit})"


# Demultiplexer, converters and DC sense in a short transient
DEMUX_BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1]
SENSE_STEP = 0.002


def pulse_pair(name, node, low, high, period, first_rise, edge):
    """A 50 ohm source pair whose p side rises at first_rise ps (mid-edge)."""
    lines = []
    delay = first_rise - edge / 2
    width = period / 2 - edge
    for side, (start, other) in (("p", (low, high)), ("n", (high, low))):
        lines.append(f"v{name}{side} {node}{side}_src 0 pulse({start} {other} {delay:.1f}p {edge:.1f}p {edge:.1f}p "
                     f"{width:.1f}p {period}p)")
        lines.append(f"r{name}{side} {node}{side}_src {node}{side} 50")
    return lines


def data_pair(bits, vcc, first, period, edge=30):
    """Latch-level data through 50 ohm, one bit each period from first ps."""
    lines = []
    for side, flip in (("p", False), ("n", True)):
        level = lambda bit: vcc if bool(bit) != flip else vcc - 0.29
        points = [(0.0, level(bits[0]))]
        for n in range(1, len(bits)):
            if bits[n] != bits[n - 1]:
                at = first + period * n
                points += [(at - edge / 2, level(bits[n - 1])), (at + edge / 2, level(bits[n]))]
        text = " ".join(f"{t:.1f}p {v:.4f}" for t, v in points)
        lines += [f"vd{side} d{side}_src 0 pwl({text})", f"rd{side} d{side}_src d{side} 50"]
    return lines


def backend_deck(header, case):
    vcc, vdd = case["vcc"], case["vdd"]
    lines = ["* Demultiplexer, converters and DC sense", f".include {header}"]
    lines += [f".include {circuit(cell)}" for cell in ("bias", "clk_buf", "cml_latch", "cml_demux", "cml2cmos", "dc_sense")]
    lines += [
        ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "iref vcc iref 100u",
        "rref vcc iref 1meg",
        "cref vcc iref 0.2p",
        "xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias",
        "* D90 at 1.25 GHz, rising at 650 ps, and slice data changing midway between its edges",
    ]
    lines += pulse_pair("d90", "d90", f"{vcc - 0.7:.4f}", f"{vcc + 0.1:.4f}", 800, 650, 25 / 0.6)
    lines += data_pair(DEMUX_BITS, vcc, 450, 400)
    lines += [
        "xckd d90p d90n ep en vcc 0 ib7 clk_buf",
        "xdemux dp dn ep en m0p m0n m1p m1n vcc 0 ib3 cml_demux",
        "xconv0 m0p m0n c0 vcc vdd 0 ib6 cml2cmos",
        "xconv1 m1p m1n c1 vcc vdd 0 ib6 cml2cmos",
        "cload0 c0 0 5f",
        "cload1 c1 0 5f",
        "* DC sense on both signs of a small input, clocked like W through 50 ohm",
        f"vck ck_src 0 pulse(0 {vdd} 200p 50p 50p 1550p 3200p)",
        "rck ck_src ck 50",
        f"vsp sp 0 {{vcc-1.02+{SENSE_STEP / 2}}}",
        f"vsn sn 0 {{vcc-1.02-{SENSE_STEP / 2}}}",
        "xsensepos sp sn ck 0 0 0 0 0 0 0 outpos vcc vdd 0 ib7 dc_sense",
        "xsenseneg sn sp ck 0 0 0 0 0 0 0 outneg vcc vdd 0 ib7 dc_sense",
        ".tran 2p 10.4n",
        ".save all",
        ".control",
        "run",
        "write backend.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def backend_tops():
    return [
        ("xbias", "bias", "iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0".split()),
        ("xckd", "clk_buf", "d90p d90n ep en vcc 0 ib7".split()),
        ("xdemux", "cml_demux", "dp dn ep en m0p m0n m1p m1n vcc 0 ib3".split()),
        ("xconv0", "cml2cmos", "m0p m0n c0 vcc vdd 0 ib6".split()),
        ("xconv1", "cml2cmos", "m1p m1n c1 vcc vdd 0 ib6".split()),
        ("xsensepos", "dc_sense", "sp sn ck 0 0 0 0 0 0 0 outpos vcc vdd 0 ib7".split()),
        ("xsenseneg", "dc_sense", "sn sp ck 0 0 0 0 0 0 0 outneg vcc vdd 0 ib7".split()),
    ]


def demux_errors(time, wave, level, sent, starts, period=800e-12):
    """Bits read in the middle of each output bit against the sent bits, at the best of a few latencies.
    The output's own transitions, folded onto the output period, give the middle of its bits."""
    moves = np.concatenate([lm.crossings(time, wave, level, True), lm.crossings(time, wave, level, False)])
    moves = moves[moves > starts[0]]
    if len(moves) < 2:
        raise lm.MeasureError("the output does not toggle")
    angle = np.angle(np.mean(np.exp(2j * np.pi * moves / period)))
    phase = (angle / (2 * np.pi) * period) % period
    first = starts[0] + ((phase + period / 2 - starts[0]) % period)
    reads = np.arange(first, time[-1] - period / 4, period)
    read = (lm.sample(time, wave, reads) > level).astype(int)
    best = None
    for lag in range(0, 4):
        count = min(len(read) - lag, len(sent))
        if count < 4:
            continue
        wrong = int(np.count_nonzero(read[lag:lag + count] != sent[:count]))
        if best is None or wrong < best[0]:
            best = (wrong, count)
    if best is None:
        raise lm.MeasureError("too few demultiplexer outputs to compare")
    return best


def run_backend(case, folder, header):
    path = os.path.join(folder, "backend.sp")
    with open(path, "w") as handle:
        handle.write(backend_deck(header, case))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, errors="replace")
    text = result.stdout + "\n" + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small", text):
        return {}, "ngspice failed: " + next((line for line in text.split("\n") if "rror" in line or "imestep" in line), "")[:150]
    return measure_backend(lm.read_raw(os.path.join(folder, "backend.raw")), case["vdd"])


def measure_backend(raw, vdd):
    time = raw["time"]
    figures = {}

    # demultiplexer outputs at the converters
    bits = np.array(DEMUX_BITS)
    edges = 450 + 400 * np.arange(len(bits))
    sent = {0: bits[(edges + 200) % 800 == 650], 1: bits[(edges + 200) % 800 != 650]}
    total = 0
    for h in (0, 1):
        swing = lm.vector(raw, f"m{h}p") - lm.vector(raw, f"m{h}n")
        later = time > 2e-9
        figures[f"demux{h}_swing_mv"] = float(min(np.max(swing[later]), -np.min(swing[later])) * 1000)
        wrong, count = demux_errors(time, lm.vector(raw, f"c{h}"), vdd / 2, sent[h], np.array([1.0e-9]))
        total += wrong
        figures[f"conv{h}_bits"] = count
        wave = lm.vector(raw, f"c{h}")[later]
        figures[f"conv{h}_high_v"] = float(np.percentile(wave, 99))
        figures[f"conv{h}_low_v"] = float(np.percentile(wave, 1))
    figures["demux_errors"] = total

    # DC sense decisions at the end of the last W period
    read = time[-1] - 0.2e-9
    figures["sense_pos"] = float(lm.sample(time, lm.vector(raw, "outpos"), read) > vdd / 2)
    figures["sense_neg"] = float(lm.sample(time, lm.vector(raw, "outneg"), read) > vdd / 2)

    # device margins after the first nanosecond
    files = [circuit(c) for c in ("bias", "clk_buf", "cml_latch", "cml_demux", "cml2cmos", "dc_sense")]
    subckts = lm.read_subckts(files)
    devices = []
    for instance, subckt, nodes in backend_tops():
        devices += lm.flatten_devices(subckts, instance, subckt, nodes)
    margin, device, limit = lm.soa_margin(raw, devices, start=1e-9)
    figures["soa_margin_mv"] = margin * 1000
    return figures, f"least margin at {device} ({limit})"


def run_overload(name, case, folder, header):
    command = [sys.executable, os.path.join(BENCHES, "overload.py"), "--dir", folder, "--header", header,
               "--name", name, "--temp", str(case["temp"]), "--vdd", str(case["vdd"]), "--vcc", str(case["vcc"])]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + "\n" + result.stderr)
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    if result.returncode != 0:
        return figures, result.stderr.strip().split("\n")[-1][:200]
    worst = [line for line in result.stderr.split("\n") if line.startswith("least margin")]
    return figures, worst[0] if worst else ""


def main():
    parser = argparse.ArgumentParser(description="benches at the crossed corners, outside sign-off")
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "crossed"))
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--benches", default="frontend,reset_release,deser4,dacs,backend,overload")
    args = parser.parse_args()

    results = []
    for name in args.cases.split(","):
        case = CASES.get(name) or LOCKED[name]
        for bench in args.benches.split(","):
            folder = os.path.abspath(os.path.join(args.dir, name, bench))
            os.makedirs(folder, exist_ok=True)
            header = kit.write_header(folder, case, conditions=True)
            kit.write_spiceinit(folder)
            before = child_cpu()
            note(f"{name} {bench} in {folder}")
            if bench == "overload":
                figures, remark = run_overload(name, case, folder, header)
            elif bench == "dacs":
                figures, remark = run_dacs(case, folder, header)
            elif bench == "backend":
                figures, remark = run_backend(case, folder, header)
            else:
                figures, remark = run_deck(bench, folder, header)
            cpu = child_cpu() - before
            note(f"{name} {bench}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items())
                 + (f" ({remark})" if remark else "") + f", {cpu:.0f} CPU s")
            results.append(dict(case=name, bench=bench, settings=case, figures=figures, remark=remark, cpu_s=cpu))
            with open(os.path.join(args.dir, "results.json"), "w") as handle:
                json.dump(results, handle, indent=1)


if __name__ == "__main__":
    main()
