"""RTL lint and read-in"""

import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from logic_env import RTL, TOP  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def test_every_rtl_file_is_listed():
    on_disk = sorted(f"rtl/{name}" for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
    print("RTL files", on_disk)
    assert sorted(RTL) == on_disk


def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *RTL],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_yosys_reads_the_rtl_with_slang():
    script = f"read_slang {' '.join(RTL)} --top {TOP}; hierarchy -check -top {TOP}"
    result = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log[-2000:])
    assert result.returncode == 0
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert "ERROR" not in log and "Warning" not in log


# Inputs from the analog side
ANALOG_INPUTS = ["bias_ready", "dc_sense"]
FLOPS = {"$dff", "$adff", "$aldff"}


def elaborate(tmp_path):
    """The flattened design after proc, as Yosys JSON."""
    path = tmp_path / "design.json"
    script = (f"read_slang {' '.join(RTL)} --top {TOP}; hierarchy -check -top {TOP}; proc; flatten; "
              f"opt_clean; write_json {path}")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:] + result.stderr[-2000:])
    assert result.returncode == 0 and path.exists(), "yosys could not elaborate the RTL"
    with open(path) as handle:
        return json.load(handle)["modules"][TOP]


def loads(module, bit):
    """Every cell input bit and top output bit that the bit drives, as (cell, type, port, index)."""
    found = []
    for name, cell in module["cells"].items():
        for port, bits in cell["connections"].items():
            if cell["port_directions"][port] == "input":
                found += [(name, cell["type"], port, index) for index, b in enumerate(bits) if b == bit]
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            found += [(name, "output", name, index) for index, b in enumerate(port["bits"]) if b == bit]
    return found


def synchroniser_stages(module, port):
    """Follows the port through flops that each drive exactly one flop's D pin; returns the depth."""
    clock = module["ports"]["wclk"]["bits"][0]
    bits = module["ports"][port]["bits"]
    assert len(bits) == 1, f"{port} is not one bit"
    bit, depth = bits[0], 0
    while True:
        driven = loads(module, bit)
        print(f"{port} stage {depth}: drives {driven}")
        if len(driven) != 1:
            return depth
        name, kind, pin, index = driven[0]
        cell = module["cells"].get(name)
        if kind not in FLOPS or pin != "D" or cell["connections"]["CLK"] != [clock]:
            return depth
        depth += 1
        bit = cell["connections"]["Q"][index]
        if depth == 2:
            return depth


@pytest.mark.parametrize("port", ANALOG_INPUTS)
def test_analog_input_passes_a_two_flop_synchroniser(port, tmp_path):
    depth = synchroniser_stages(elaborate(tmp_path), port)
    assert depth == 2, f"{port} reaches logic or a second load after {depth} flops, not 2"


def test_synchroniser_check_finds_logic_on_an_input(tmp_path):
    source = tmp_path / "leaky_sync.sv"
    source.write_text(
        "module leaky_sync (input logic wclk, input logic level, output logic [1:0] q);\n"
        "  logic meta;\n"
        "  always_ff @(posedge wclk) begin\n"
        "    meta <= level;\n"
        "    q <= {meta, meta};\n"
        "  end\n"
        "endmodule\n")
    path = tmp_path / "leaky.json"
    script = f"read_slang {source} --top leaky_sync; proc; opt_clean; write_json {path}"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    with open(path) as handle:
        module = json.load(handle)["modules"]["leaky_sync"]
    assert synchroniser_stages(module, "level") == 1
