#!/usr/bin/env python3
"""Lane calibration codes from the RTL bring-up around the lane model"""

import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, BENCHES)
sys.path.insert(0, ROOT)


def check_codes(codes):
    """Checks the codes' keys and ranges; returns them in the lane's JSON layout."""
    try:
        dac = codes["dac"]
        trim = [list(pair) for pair in codes["trim"]]
        sense = list(codes["sense"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"codes incomplete: {error}") from error
    if not isinstance(dac, int) or not 0 <= dac <= 255:
        raise ValueError(f"DAC code {dac!r} outside 0 to 255")
    if len(trim) != 4:
        raise ValueError(f"{len(trim)} slice trims, not four")
    for pair in trim + [sense]:
        if len(pair) != 2 or pair[0] not in (0, 1) or not isinstance(pair[1], int) or not 0 <= pair[1] <= 63:
            raise ValueError(f"trim {pair!r} is not [sign, magnitude 0 to 63]")
    return {"dac": dac, "trim": trim, "sense": sense}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True,
                        help="JSON of lane model parameters, iavg_ua and oma_uapp setting the light")
    parser.add_argument("--out", required=True, help="JSON file for the codes")
    parser.add_argument("--seed", type=int, default=None, help="seed of the model's offsets and noise")
    parser.add_argument("--dir", default=None, help="run folder (default: calibrate/ beside --out)")
    args = parser.parse_args()

    out = os.path.abspath(args.out)
    run_dir = os.path.abspath(args.dir or os.path.join(os.path.dirname(out), "calibrate"))
    os.makedirs(run_dir, exist_ok=True)
    try:
        with open(args.params) as handle:
            params = json.load(handle)
        from model.stream import Lane
        Lane(params)
    except (OSError, ValueError, TypeError, AttributeError) as error:
        print(f"calibrate: cannot use parameters {args.params}: {error}", file=sys.stderr)
        return 2

    # Run the bring-up in Icarus
    result_path = os.path.join(run_dir, "bring_up.json")
    if os.path.exists(result_path):
        os.remove(result_path)
    try:
        import logic_env
        runner = logic_env.build(os.path.join(run_dir, "sim_build"))
        print(f"running the bring-up, simulator log in {run_dir}/cocotb.log", flush=True)
        env = {
            "PYTHONPATH": os.pathsep.join([ROOT, BENCHES, os.environ.get("PYTHONPATH", "")]),
            "CALIBRATE_PARAMS": os.path.abspath(args.params),
            "CALIBRATE_RESULT": result_path,
        }
        if args.seed is not None:
            env["CALIBRATE_SEED"] = str(args.seed)
        runner.test(test_module="calibrate_cases", hdl_toplevel=logic_env.TOP, test_dir=run_dir,
                    build_dir=os.path.join(run_dir, "sim_build"),
                    results_xml=os.path.join(run_dir, "results.xml"), extra_env=env,
                    log_file=os.path.join(run_dir, "cocotb.log"))
    except Exception as error:  # the runner raises plain exceptions when a tool fails
        print(f"calibrate: the simulation could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    # Read the outcome
    try:
        with open(result_path) as handle:
            result = json.load(handle)
    except (OSError, ValueError) as error:
        print(f"calibrate: no bring-up result ({error}), see {run_dir}/cocotb.log", file=sys.stderr)
        return 2
    if "error" in result:
        print(f"calibrate: {result['error']} after {result['cycles']} W cycles", file=sys.stderr)
        return 1
    try:
        codes = check_codes(result)
    except ValueError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 2
    with open(out, "w") as handle:
        json.dump(codes, handle)
    print(f"bring-up took {result['cycles']} W cycles")
    print(f"dac {codes['dac']}")
    for k, (sign, magnitude) in enumerate(codes["trim"]):
        print(f"trim{k} sign {sign} magnitude {magnitude}")
    print(f"sense sign {codes['sense'][0]} magnitude {codes['sense'][1]}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
