"""Reference deck of the cost table"""

import os
import subprocess

import kit

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "reference.sp")


def run(folder):
    """Runs the reference deck at the kit's typical corner in folder/reference and returns its CPU seconds
    with ngspice's Newton iterations and time points."""
    folder = os.path.join(os.path.abspath(folder), "reference")
    os.makedirs(folder, exist_ok=True)
    kit.write_spiceinit(folder)
    header = kit.write_header(folder, "tt", extra=[f".include {kit.stdcell_path()}"])
    deck = os.path.join(folder, "reference.sp")
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    with open(deck, "w") as handle:
        handle.write("\n".join(lines[:1] + [f".include {header}"] + lines[1:]) + "\n")

    # Time the ngspice process alone
    log_path = os.path.join(folder, "reference.log")
    before = kit.cpu_seconds()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = kit.cpu_seconds() - before
    with open(log_path, errors="replace") as log:
        text = log.read()
    if result.returncode != 0 or "timestep too small" in text.lower():
        raise kit.KitError(f"the reference deck failed (exit {result.returncode}), see {log_path}")
    counts = kit.session_counts(text)
    if counts is None or counts["timepoints"] == 0:
        raise kit.KitError(f"the reference deck printed no counts, see {log_path}")
    return {"cpu_s": cpu, "iterations": counts["iterations"], "timepoints": counts["timepoints"]}
