#!/usr/bin/env python3
"""Lane on calibrated codes"""

import argparse
import ast
import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)
import kit  # noqa: E402
import lanemeasure as lm  # noqa: E402

LANE = os.path.join(BENCHES, "lane.py")
CALIBRATE = os.path.join(BENCHES, "calibrate.py")

# light of the lane bench
IAVG_UA = 75.0
OMA_UAPP = 50.0

LANE_FIGURES = ("errors", "bits", "eye_mv", "energy_pj", "soa_margin_mv", "settle_ns", "front_offset_mv")
COUNT_FIGURES = ("newton_iterations", "timepoints", "ngspice_runs", "uncounted_runs")
CODE_KEYS = {"dac", "trim", "sense"}
LANE_PACKAGE = os.path.join(ROOT, "rtl", "lane_pkg.sv")
DC_WINDOW = 256
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def note(message):
    print(f"lane_bench: {message}", file=sys.stderr, flush=True)


# Lane bench's own skew
def lane_skew(script=None):
    """Default of the lane bench's --skew option, read from its argument parser."""
    script = script or LANE
    try:
        with open(script) as handle:
            tree = ast.parse(handle.read(), script)
    except (OSError, SyntaxError) as error:
        raise BenchError(f"cannot read {script}: {error}")
    constants = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            constants[node.targets[0].id] = node.value
    for node in ast.walk(tree):
        if not (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                and node.func.attr == "add_argument" and node.args
                and isinstance(node.args[0], ast.Constant) and node.args[0].value == "--skew"):
            continue
        for keyword in node.keywords:
            if keyword.arg != "default":
                continue
            value = keyword.value
            if isinstance(value, ast.Name) and value.id in constants:
                value = constants[value.id]
            try:
                skew = float(ast.literal_eval(value))
            except (ValueError, TypeError):
                break
            if not math.isfinite(skew):
                break
            return skew
        raise BenchError(f"the --skew option of {script} has no plain numeric default")
    raise BenchError(f"{script} has no --skew option")


def lane_has_codes_option(script=None):
    script = script or LANE
    result = subprocess.run([sys.executable, script, "--help"], cwd=ROOT, capture_output=True, text=True)
    return result.returncode == 0 and "--codes" in result.stdout


# Model parameters
def finite_list(values, count, what):
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError):
        raise BenchError(f"{what} is not a list of numbers")
    if len(values) != count or not all(math.isfinite(v) for v in values):
        raise BenchError(f"{what} must hold {count} finite numbers, not {values}")
    return values


def trim_transfer(trim, what):
    try:
        zero = finite_list(trim["zero"], 2, f"{what} zero")
        bits = [finite_list(row, 6, f"{what} bits") for row in trim["bits"]]
    except (KeyError, TypeError):
        raise BenchError(f"{what} is not a trim transfer")
    if len(bits) != 2:
        raise BenchError(f"{what} needs bit weights for both signs")
    return zero, bits


def stream_params(prepared):
    """Word-level model parameters from the model's figures at the lane's skew.

    The word-level model decides on gain x (light - DAC) + offset + trim + noise, all in uA, so every
    term is referred to the input through the mean slice gain. The offsets are those of the dark input,
    and the DAC and the trims are the transfers measured at the corner."""
    gains = finite_list(prepared.get("gain_mv_per_ua"), 4, "gain_mv_per_ua")
    offsets = finite_list(prepared.get("dark_offset_ua"), 4, "dark_offset_ua")
    noise_mv = finite_list([prepared.get("noise_mv")], 1, "noise_mv")[0]
    dac = finite_list(prepared.get("dac_ua"), 256, "dac_ua")
    trims = prepared.get("slice_trims")
    if not isinstance(trims, list) or len(trims) != 4:
        raise BenchError("slice_trims must hold four trim transfers")
    if min(gains) <= 0:
        raise BenchError(f"a slice gain is not positive: {gains} mV/uA")
    if noise_mv <= 0:
        raise BenchError(f"the noise at the slice is not positive: {noise_mv} mV")
    if dac[-1] <= dac[0]:
        raise BenchError("the DAC's current does not rise from code 0 to code 255")
    reference = sum(gains) / len(gains)
    scaled = []
    for k, (trim, gain) in enumerate(zip(trims, gains)):
        zero, bits = trim_transfer(trim, f"slice {k} trim")
        scale = gain / reference
        scaled.append({"zero": [z * scale for z in zero], "bits": [[w * scale for w in row] for row in bits]})
    return {
        "iavg_ua": IAVG_UA,
        "oma_uapp": OMA_UAPP,
        "slice_gain": [g / reference for g in gains],
        "slice_offset_ua": [o * g / reference for o, g in zip(offsets, gains)],
        "noise_ua_rms": noise_mv / reference,
        "dac_ua": dac,
        "slice_trims": scaled,
    }


# Cherry-Hooper offset against the dark offset
def dead_band_counts(path=None):
    """Reset value of the DC loop's dead band, in ones of its 256-sample window."""
    path = path or LANE_PACKAGE
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    match = re.search(r"\bDEAD_BAND_RESET\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
    if not match:
        raise BenchError(f"{path} gives no DEAD_BAND_RESET")
    return int(match.group(1))


def dead_band_ua(counts, spread_ua):
    """Input current that moves the ones density of the dc_sense decisions by the dead band, through
    the density's slope at balance, 1 / (sqrt(2 pi) x spread)."""
    if counts < 0 or not spread_ua > 0:
        raise BenchError(f"a dead band of {counts} counts on a spread of {spread_ua} uA has no meaning")
    return counts / DC_WINDOW * math.sqrt(2 * math.pi) * spread_ua


def front_offset_check(front_offset_mv, front, dac_step_ua, sense_step_ua, band_ua):
    """The lane's Cherry-Hooper offset and its limit against the front end's dark offset, uA at the input:
    the DC loop ends within one DAC step, one dc_sense step and its dead band of the level that the
    dark dc_sense trim nulled."""
    slope = float(front["slope_mv_per_ua"])
    if not math.isfinite(slope) or slope == 0:
        raise BenchError(f"the front end's slope of {slope} mV/uA cannot refer its offset")
    lane_ua = float(front_offset_mv) / slope
    dark_ua = float(front["dark_mv"]) / slope
    return dict(lane_ua=lane_ua, dark_ua=dark_ua, difference_ua=lane_ua - dark_ua,
                limit_ua=dac_step_ua + sense_step_ua + band_ua)


def eye_error_pct(model_eye_mv, lane_eye_mv):
    model_eye_mv, lane_eye_mv = float(model_eye_mv), float(lane_eye_mv)
    if not (math.isfinite(model_eye_mv) and math.isfinite(lane_eye_mv)):
        raise BenchError(f"eye not finite: model {model_eye_mv} mV, lane {lane_eye_mv} mV")
    if lane_eye_mv <= 0:
        raise BenchError(f"the lane's eye is closed ({lane_eye_mv:.4g} mV), so the eye error has no meaning")
    return 100.0 * abs(model_eye_mv - lane_eye_mv) / lane_eye_mv


# Codes and figures
def read_codes(path):
    """Codes that calibrate.py wrote, every key present."""
    try:
        with open(path) as handle:
            given = json.load(handle)
    except OSError as error:
        raise BenchError(f"no codes file {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise BenchError(f"codes file {path} is not JSON: {error.msg}")
    if not isinstance(given, dict) or set(given) != CODE_KEYS:
        raise BenchError(f"codes file {path} must hold exactly the keys dac, trim and sense")
    try:
        return lm.check_codes(given)
    except lm.MeasureError as error:
        raise BenchError(f"codes file {path}: {error}")


def parse_figures(text):
    """Figure lines of the lane bench, kept as printed; any other line is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line from the lane bench: {line.strip()!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"lane figure {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise BenchError(f"lane figure {name} is not finite: {value}")
        figures[name] = (number, line.strip())
    missing = [name for name in LANE_FIGURES + COUNT_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the lane bench printed no {', '.join(missing)}")
    return figures


def spiceinit_source(folder):
    """signoff names its start-up file's folder in SPICE_USERINIT_DIR; a hand run keeps it in the run folder."""
    return os.path.join(os.environ.get("SPICE_USERINIT_DIR") or folder, ".spiceinit")


def copy_spiceinit(folder, target):
    source = spiceinit_source(folder)
    if os.path.exists(source):
        shutil.copy(source, os.path.join(target, ".spiceinit"))


# Steps
def prepare_model(folder, header, netlists, corner, skew_ps):
    from model import decks, link, noise, pulse, steps
    from model.lane import prepare
    try:
        return prepare(folder, header, netlists, corner, skew_ps, report=note)
    except (decks.BenchError, pulse.PulseError, noise.NoiseError, link.LinkError, lm.MeasureError,
            steps.StepError) as error:
        raise BenchError(f"model at {skew_ps:g} ps: {error}")


def run_calibration(folder, params_path, codes_path):
    if os.path.exists(codes_path):
        os.remove(codes_path)
    command = [sys.executable, CALIBRATE, "--params", params_path, "--out", codes_path,
               "--dir", os.path.join(folder, "calibrate")]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in result.stdout.splitlines():
        note(f"calibrate: {line}")
    if result.returncode == 1:
        raise BenchError("the RTL calibration around the model failed, so the lane has no codes")
    if result.returncode != 0:
        raise BenchError(f"calibrate.py could not run (exit {result.returncode})")
    return read_codes(codes_path)


def start_levels(prepared):
    """The model's CMFB integrator levels and the slices' common modes at the lane's time zero, where the
    lane starts its own."""
    lines = finite_list(prepared.get("cmfb_lines"), 2, "cmfb_lines")
    slices = finite_list(prepared.get("slice_start"), 4, "slice_start")
    if not all(0.3 < level < 2.7 for level in lines + slices):
        raise BenchError(f"the model's CMFB lines {lines} V or slice levels {slices} V are not plausible")
    return {"cmfb": lines, "slices": slices}


def trimmed_levels(folder, header, netlists, corner, codes, lines):
    """CMFB integrator levels and slice common modes on the lane's own codes, from the model's core."""
    from model import decks, pulse, runs
    settings = dict(corner, header=header, netlists=list(netlists))
    try:
        found = runs.trimmed_start(folder, settings, codes, lines, report=note)
    except (decks.BenchError, pulse.PulseError) as error:
        raise BenchError(f"start levels on the lane's codes: {error}")
    return start_levels({"cmfb_lines": found["cmfb"], "slice_start": found["slices"]})


def run_lane(folder, codes_path, skew_ps, corner_name, signoff, start=None):
    command = [sys.executable, LANE, "--codes", codes_path, "--skew", f"{skew_ps:g}"]
    if start is not None:
        command += ["--cmfb"] + [f"{level:.4f}" for level in start["cmfb"]]
        command += ["--slices"] + [f"{level:.4f}" for level in start["slices"]]
    environment = dict(os.environ)
    if signoff:
        environment["SIGNOFF_DIR"] = folder
    else:
        command += ["--dir", folder, "--corner", corner_name]
    note("running " + " ".join(os.path.relpath(part, ROOT) if part.startswith(ROOT) else part for part in command))
    result = subprocess.run(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, text=True)
    for line in result.stdout.splitlines():
        note(f"lane: {line}")
    if result.returncode != 0:
        raise BenchError(f"the lane bench failed (exit {result.returncode})")
    return parse_figures(result.stdout)


def main(argv=None):
    import lane as transistor_lane

    parser = argparse.ArgumentParser(description="Model, RTL calibration and transistor lane at one corner")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--skew", type=float, default=None, help="ps by which the light leads the clock grid "
                        "(default: the lane bench's own)")
    parser.add_argument("--codes-only", action="store_true", help="stop after the calibration (development only)")
    args = parser.parse_args(argv)

    signoff = bool(os.environ.get("SIGNOFF_NETLIST"))
    try:
        if signoff and (args.codes_only or args.skew is not None):
            raise BenchError("--codes-only and --skew are for development runs only")
        folder = os.environ.get("SIGNOFF_DIR") if signoff else args.dir
        if not folder:
            raise BenchError("give a run folder with --dir")
        folder = os.path.abspath(folder)
        os.makedirs(folder, exist_ok=True)
        skew = args.skew if args.skew is not None else lane_skew()
        if not args.codes_only and not lane_has_codes_option():
            raise BenchError("benches/lane.py has no --codes option, so the lane cannot run on calibrated codes")

        # Set up the corner
        if signoff:
            if not os.path.exists(spiceinit_source(folder)):
                raise BenchError(f"signoff left no .spiceinit in {os.path.dirname(spiceinit_source(folder))}")
            try:
                corner = kit.signoff_corner()
            except kit.KitError as problem:
                raise BenchError(str(problem))
            header, netlists = corner.pop("header"), corner.pop("netlists")
        else:
            header = transistor_lane.write_header(folder, args.corner)
            corner = dict(kit.CORNERS[args.corner], name=args.corner)
            netlists = [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in transistor_lane.lane_cells()]
        note(f"corner {corner['name']}, skew {skew:g} ps, run folder {folder}")

        # Run the model at the lane's skew
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        copy_spiceinit(folder, model_folder)
        prepared = prepare_model(model_folder, header, netlists, corner, skew)
        with open(os.path.join(model_folder, "prepared.json"), "w") as handle:
            json.dump(prepared, handle, indent=1)
        model_eye = float(prepared["eye_mv"])
        note("model eye " + ", ".join(f"{e:.1f}" for e in prepared["slice_eye_mv"]) + f" mV, worst {model_eye:.1f} mV")
        front = prepared.get("front")
        if not isinstance(front, dict):
            raise BenchError("the model gave no front-end operating points")
        lit_mv, dark_mv, slope = finite_list([front.get(key) for key in ("lit_mv", "dark_mv", "slope_mv_per_ua")], 3,
                                             "the front end's lit and dark outputs and slope")
        trim_steps = finite_list(prepared.get("trim_step_ua"), 4, "trim_step_ua")
        note("trim steps " + ", ".join(f"{step:.3f}" for step in trim_steps) + " uA a code; slice offsets lit "
             + ", ".join(f"{o:+.2f}" for o in finite_list(prepared.get("offset_ua"), 4, "offset_ua")) + " uA, dark "
             + ", ".join(f"{o:+.2f}" for o in finite_list(prepared.get("dark_offset_ua"), 4, "dark_offset_ua"))
             + " uA")
        note(f"Cherry-Hooper output {lit_mv:+.2f} mV lit, {dark_mv:+.2f} mV dark, {slope:.3f} mV/uA")

        # Map onto the word-level model
        params = stream_params(prepared)
        start = start_levels(prepared)
        params_path = os.path.join(folder, "params.json")
        with open(params_path, "w") as handle:
            json.dump(params, handle, indent=1)
        note("word-level model: gain " + ", ".join(f"{g:.3f}" for g in params["slice_gain"])
             + ", offset " + ", ".join(f"{o:+.2f}" for o in params["slice_offset_ua"])
             + f" uA, noise {params['noise_ua_rms']:.2f} uA rms")

        # Calibrate in the RTL
        codes_path = os.path.join(folder, "codes.json")
        codes = run_calibration(folder, params_path, codes_path)
        note("codes from the RTL around the model: " + lm.describe_codes(codes))
        from model import steps
        dac_step = steps.dac_step_near(params["dac_ua"], codes["dac"])
        note(f"DAC step {dac_step:.3f} uA near code {codes['dac']}, which sinks "
             f"{params['dac_ua'][codes['dac']]:.2f} uA")
        if args.codes_only:
            note(f"stopped after the calibration, {kit.cpu_seconds():.1f} CPU s, "
                 + ", ".join(kit.count_lines()))
            return 0

        # Find the hot start's levels on those codes
        # The model's lines have every trim at code 0, which at ss_hot put the CMFB integrators 110 mV
        # above the lane's working level and set its settling time.
        if corner["temp"] > transistor_lane.HOT_C:
            trimmed_folder = os.path.join(folder, "trimmed")
            os.makedirs(trimmed_folder, exist_ok=True)
            copy_spiceinit(folder, trimmed_folder)
            start = trimmed_levels(trimmed_folder, header, netlists, corner, codes, start["cmfb"])
            note("start on the lane's codes: CMFB " + ", ".join(f"{level:.4f}" for level in start["cmfb"])
                 + " V, slices " + ", ".join(f"{level:.4f}" for level in start["slices"]) + " V")

        # Run the transistor lane on those codes
        lane_folder = os.path.join(folder, "lane")
        os.makedirs(lane_folder, exist_ok=True)
        copy_spiceinit(folder, lane_folder)
        figures = run_lane(lane_folder, codes_path, skew, args.corner, signoff, start)
        error = eye_error_pct(model_eye, figures["eye_mv"][0])
        try:
            kit.add_counts({name: figures[name][0] for name in COUNT_FIGURES})
        except kit.KitError as problem:
            raise BenchError(str(problem))

        # Hold the Cherry-Hooper offset against the dark offset
        from model.stream import Lane
        word_model = Lane(params)
        band = dead_band_ua(dead_band_counts(), word_model.sense_spread_ua())
        # The loop dithers across the step beside its code, which the carries make uneven
        dither = steps.dac_dither_step(params["dac_ua"], codes["dac"])
        check = front_offset_check(figures["front_offset_mv"][0], front, dither, word_model.p["sense_trim_lsb_ua"],
                                   band)
        inside = abs(check["difference_ua"]) <= check["limit_ua"]
        note(f"Cherry-Hooper offset {check['lane_ua']:+.2f} uA at the input against {check['dark_ua']:+.2f} uA "
             f"dark, {check['difference_ua']:+.2f} uA apart, {'within' if inside else 'OUTSIDE'} the "
             f"{check['limit_ua']:.2f} uA of the DAC step beside the code ({dither:.3f} uA), a dc_sense step and the "
             f"dead band ({band:.3f} uA)")
    except BenchError as problem:
        note(str(problem))
        return 2

    for name in LANE_FIGURES:
        print(figures[name][1])
    print(f"eye_error_pct = {error:.4g}")
    print(f"front_offset_ua = {check['difference_ua']:.4g}")
    print(f"front_offset_limit_ua = {check['limit_ua']:.4g}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    for line in kit.count_lines():
        print(line)
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
