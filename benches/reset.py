#!/usr/bin/env python3
"""Logic reset test"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from kit import cpu_seconds  # noqa: E402
from logic_env import TOP, rtl_sources  # noqa: E402

CLOCK = "wclk"
RESET = "rst_n"
HALF_PERIOD_PS = 1600
CHECKS_AFTER_RELEASE = 3
DONE = "reset test done"


class BenchError(Exception):
    pass


def top_ports(run_dir, sources, top):
    """Ports of the top module as {name: (direction, width)}, read by Yosys."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on the PATH")
    path = os.path.join(run_dir, "ports.json")
    script = f"read_slang {' '.join(sources)} --top {top}; hierarchy -top {top}; write_json {path}"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(path):
        raise BenchError(f"yosys could not read the RTL:\n{result.stdout}{result.stderr}")
    with open(path) as handle:
        module = json.load(handle)["modules"][top]
    return {name: (port["direction"], len(port["bits"])) for name, port in module["ports"].items()}


def testbench(ports, top):
    """A testbench that holds every input unknown, then asserts and releases the reset."""
    inputs = [n for n, (d, _) in ports.items() if d == "input" and n not in (CLOCK, RESET)]
    outputs = [n for n, (d, _) in ports.items() if d == "output"]
    if CLOCK not in ports or RESET not in ports:
        raise BenchError(f"the top has no {CLOCK} or {RESET} port")
    lines = ["`timescale 1ps/1ps", "module reset_tb;"]
    lines.append(f"  reg {CLOCK} = 1'bx;")
    lines.append(f"  reg {RESET} = 1'bx;")
    for name in inputs:
        lines.append(f"  reg [{ports[name][1] - 1}:0] {name} = 'x;")
    for name in outputs:
        lines.append(f"  wire [{ports[name][1] - 1}:0] {name};")
        lines.append(f"  reg [{ports[name][1] - 1}:0] {name}_bad = '0;")
    connections = ", ".join(f".{name}({name})" for name in ports)
    lines.append(f"  {top} dut ({connections});")

    # Mark every output bit that is X or Z
    lines.append("  task check;")
    lines.append("    begin")
    for name in outputs:
        width = ports[name][1]
        lines.append(f"      for (int i = 0; i < {width}; i++)")
        lines.append(f"        if ({name}[i] === 1'bx || {name}[i] === 1'bz) {name}_bad[i] = 1'b1;")
    lines.append("    end")
    lines.append("  endtask")

    # Clock unknown at first, then running
    lines.append("  initial begin")
    lines.append(f"    #{4 * HALF_PERIOD_PS};")
    lines.append(f"    {CLOCK} = 1'b0;")
    lines.append(f"    forever #{HALF_PERIOD_PS} {CLOCK} = ~{CLOCK};")
    lines.append("  end")

    lines.append("  initial begin")
    lines.append(f"    repeat (3) @(posedge {CLOCK});")
    lines.append(f"    @(negedge {CLOCK}) {RESET} = 1'b0;")
    lines.append(f"    $display(\"reset asserted with every input unknown\");")
    lines.append(f"    repeat (4) @(posedge {CLOCK});")
    lines.append("    #100 check;")
    lines.append(f"    @(negedge {CLOCK}) {RESET} = 1'b1;")
    lines.append(f"    $display(\"reset released, inputs still unknown\");")
    lines.append(f"    repeat ({CHECKS_AFTER_RELEASE}) begin")
    lines.append(f"      @(posedge {CLOCK});")
    lines.append("      #100 check;")
    lines.append("    end")
    for name in outputs:
        lines.append(f"    $display(\"output {name} %0d %0d\", {ports[name][1]}, $countones({name}_bad));")
    lines.append(f"    $display(\"{DONE}\");")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read_log(text, outputs):
    """Unknown and checked output bits from the simulator's log; every output must be reported."""
    if DONE not in text:
        raise BenchError("the reset test did not finish")
    found = {}
    for line in text.splitlines():
        if not line.startswith("output "):
            continue
        match = re.fullmatch(r"output (\w+) (\d+) (\d+)", line.strip())
        if not match:
            raise BenchError(f"unreadable line in the reset log: {line!r}")
        name, width, unknown = match.group(1), int(match.group(2)), int(match.group(3))
        if unknown > width:
            raise BenchError(f"{name} reports {unknown} unknown bits of {width}")
        found[name] = (width, unknown)
    missing = sorted(set(outputs) - set(found))
    if missing:
        raise BenchError(f"no result for outputs {', '.join(missing)}")
    extra = sorted(set(found) - set(outputs))
    if extra:
        raise BenchError(f"results for outputs that the top does not have: {', '.join(extra)}")
    for name in outputs:
        if found[name][0] != outputs[name]:
            raise BenchError(f"{name} reported {found[name][0]} bits, the top has {outputs[name]}")
    return found


def run(run_dir, sources=None, top=TOP):
    sources = sources or rtl_sources()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    os.makedirs(run_dir, exist_ok=True)

    # Write the testbench from the top's own ports
    print("reading the top's ports with yosys", flush=True)
    ports = top_ports(run_dir, sources, top)
    tb = os.path.join(run_dir, "reset_tb.sv")
    with open(tb, "w") as handle:
        handle.write(testbench(ports, top))

    # Compile and run in Icarus
    print(f"compiling {top} and the reset testbench", flush=True)
    image = os.path.join(run_dir, "reset_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, tb, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=run_dir)
    with open(os.path.join(run_dir, "reset.log"), "w") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed:\n{simulated.stdout}{simulated.stderr}")
    outputs = {n: w for n, (d, w) in ports.items() if d == "output"}
    return read_log(simulated.stdout, outputs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "reset")))
    args = parser.parse_args()
    try:
        found = run(os.path.abspath(args.dir))
    except BenchError as error:
        print(f"reset test error: {error}", file=sys.stderr)
        return 2

    # Report every output
    for name, (width, unknown) in found.items():
        print(f"output {name}: {width} bits, {unknown} unknown")
    print(f"unknown_bits = {sum(u for _, u in found.values())}")
    print(f"checked_bits = {sum(w for w, _ in found.values())}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
