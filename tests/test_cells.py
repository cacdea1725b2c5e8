"""Block files: ports and kit devices only"""

import os
import re
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = {
    "pad_esd": "pad core vcc vss",
    "tia": "in out vcc vss ibias",
    "dc_dac": "out code7 code6 code5 code4 code3 code2 code1 code0 vdd vss ibias",
    "cherry_hooper": "inp inn outp outn vcc vss ibias",
    "dc_sense": "inp inn ck code5 code4 code3 code2 code1 code0 sign out vcc vdd vss ibias",
    "gm_stage": "inp inn cka ckb ena enb oap oan obp obn cmfb vcc vss ibias",
    "id_array": "s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc",
    "cmfb": "ap an bp bn out vcc vss ibias",
    "trim_dac": "outp outn code5 code4 code3 code2 code1 code0 sign vdd vcc vss ibias",
    "cml_latch": "dp dn ck ckb qp qn vcc vss ibias",
    "cml_demux": "dp dn ck ckb q0p q0n q1p q1n vcc vss ibias",
    "clk_buf": "inp inn outp outn vcc vss ibias",
    "rst_drv": "inp inn outp outn vcc vss ibias",
    "cml2cmos": "inp inn out vcc vdd vss ibias",
    "clk2cmos": "inp inn out vcc vdd vss ibias",
    "deser4": "d ck ckw q3 q2 q1 q0 vdd vss",
    "bias": "iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc vss",
}

KIT = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim", "diodevdd_2kv", "diodevss_2kv"}
IDEAL = {"e": "controlled source", "f": "controlled source", "g": "controlled source", "h": "controlled source",
         "s": "switch", "w": "switch", "a": "XSPICE model", "b": "behavioural source", "v": "voltage source",
         "i": "current source", "r": "ideal resistor", "l": "ideal inductor", "c": "ideal capacitor"}


def library_cells():
    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def statements(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    return lines


def test_every_cell_has_a_port_list():
    cells = library_cells()
    print(len(cells), "cells")
    assert sorted(cells) == sorted(PORTS)


def subckt_ports(path, cell):
    heads = [line for line in statements(path) if line.lower().startswith(".subckt")]
    names = [line.split()[1].lower() for line in heads]
    assert cell in names, f"{path} does not define {cell}"
    return [f.lower() for f in heads[names.index(cell)].split()[2:] if "=" not in f]


def disallowed(path, cell):
    """Elements of a block file that are not kit devices, allowed wire loads, other lane cells or
    subcircuits of the same file (whose own elements are checked with the rest)."""
    found = []
    devices = 0
    local = {line.split()[1].lower() for line in statements(path) if line.lower().startswith(".subckt")}
    for line in statements(path):
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("."):
            if name in (".include", ".inc", ".lib", ".model", ".param"):
                found.append(f"{fields[0]} line")
            continue
        devices += 1
        kind = name[0]
        if kind == "x":
            plain = [f.lower() for f in fields[1:] if "=" not in f]
            target = plain[-1]
            if target in KIT or target in PORTS or target in local or (cell == "deser4" and target.startswith("sg13g2_")):
                continue
            found.append(f"{fields[0]} instantiates {target}")
        elif kind == "c" and (name.startswith("cw_") or (cell == "pad_esd" and "pad" in name)):
            continue
        else:
            found.append(f"{fields[0]} is {IDEAL.get(kind, 'a bare element')}")
    return devices, found


@pytest.mark.parametrize("cell", library_cells())
def test_cell_defines_its_ports(cell):
    path = os.path.join(ROOT, "circuits", f"{cell}.spice")
    assert os.path.exists(path), f"circuits/{cell}.spice is missing"
    ports = subckt_ports(path, cell)
    print(cell, " ".join(ports))
    assert ports == PORTS[cell].split()


@pytest.mark.parametrize("cell", library_cells())
def test_cell_has_kit_devices_only(cell):
    path = os.path.join(ROOT, "circuits", f"{cell}.spice")
    assert os.path.exists(path), f"circuits/{cell}.spice is missing"
    devices, found = disallowed(path, cell)
    print(f"{cell}: {devices} devices, {len(found)} not allowed")
    assert devices > 0
    assert not found, "; ".join(found)


@pytest.mark.parametrize("cell", library_cells())
def test_stand_in_matches_and_is_flagged(cell):
    path = os.path.join(ROOT, "behavioural", f"{cell}.spice")
    assert os.path.exists(path), f"behavioural/{cell}.spice is missing"
    assert subckt_ports(path, cell) == PORTS[cell].split()
    devices, found = disallowed(path, cell)
    print(f"stand-in {cell}: {len(found)} ideal elements, first: {found[:1]}")
    assert found
