"""Start bench points, logs and time-zero states"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
import lanemeasure as lm  # noqa: E402
import start  # noqa: E402
from model import decks  # noqa: E402

VCC, VDD = 2.375, 1.14
COUNTS = "Total iterations = 2701\nTransient timepoints = 0\n"


def lane_clocks(shift=lane.SHIFT_RISE, word=lane.WORD_RISE):
    args = type("Args", (), dict(shift=shift, word=word))
    return {name: decks.high_at_zero(period, rise) for name, period, rise in lane.bench_clocks(args)}


def lane_states(pairs, levels=None, **options):
    ports, _ = decks.lane_instances()
    connections = dict(zip(ports, lane.lane_nodes(lm.DEFAULT_CODES)))
    known = dict(decks.pair_levels(pairs), **(levels or {}))
    return decks.lane_states(known, VCC, VDD, connections=connections, **options)


# Clock levels at time zero
def test_clock_levels_at_the_lanes_time_zero():
    pairs = lane_clocks()
    print("clock levels at time zero:", pairs)
    assert [pairs[f"p{theta}"] for theta in (0, 90, 180, 270)] == [False, False, True, True]
    assert [pairs[f"d{theta}"] for theta in (90, 135, 180, 225)] == [True, True, False, False]
    assert not pairs["word"]

    # the shift edge falls within half a ramp of time zero, so it counts as done
    assert pairs["shift"]


def test_clock_level_follows_the_edge_either_way():
    assert decks.high_at_zero(400, 300) and not decks.high_at_zero(400, 100)

    # a rising edge 10 ps after time zero is within half a ramp, 30 ps is not
    assert decks.high_at_zero(800, 810) and not decks.high_at_zero(800, 830)


# States of the whole lane
def test_holding_latches_get_states_and_tracking_latches_none():
    states, held = lane_states(lane_clocks())
    print(f"{len(held)} holding cells, {len(states)} nodes")
    for k in (1, 2):
        assert f"xlane.xlatch{k}" in held
        assert states[f"xlane.l{k}p"] == pytest.approx(VCC - decks.CML_SWING)
        assert states[f"xlane.l{k}n"] == pytest.approx(VCC)
    for k in (0, 3):
        assert f"xlane.xlatch{k}" not in held
        assert f"xlane.l{k}p" not in states


def test_latches_swap_with_the_clocks():
    pairs = {name: (not high if name.startswith("p") else high) for name, high in lane_clocks().items()}
    _, held = lane_states(pairs)
    assert "xlane.xlatch0" in held and "xlane.xlatch3" in held
    assert "xlane.xlatch1" not in held and "xlane.xlatch2" not in held


def test_word_clock_comparator_and_demux_states():
    states, held = lane_states(lane_clocks())

    # W low: clk2cmos low, dc_sense holds its last decision, taken as zero
    assert states["wclk"] == 0.0 and states["xlane.xword.ampb"] == VDD
    assert states["xlane.sclk"] == VDD
    assert (states["xlane.xsense.qa"], states["xlane.xsense.qb"]) == (0.0, VDD)

    # D90 high: the even master, the align latch and the odd slave of demux 0 hold
    assert {"xlane.xdemux0.xmaster0", "xlane.xdemux0.xalign0", "xlane.xdemux0.xslave1"} <= set(held)
    assert "xlane.xdemux0.xslave0" not in held and "xlane.xdemux0.xmaster1" not in held

    # D180 low: the even slave and the odd master of demux 2 hold
    assert {"xlane.xdemux2.xslave0", "xlane.xdemux2.xmaster1"} <= set(held)


def test_deserialiser_words_follow_a_held_input():
    for level in (False, True):
        nodes = {f"xlane.c{k}{h}": level for k in range(4) for h in range(2)}
        nodes.update({"xlane.sclk": True, "wclk": False})
        states, held = lane_states(lane_clocks(), keep=("xdeser",), levels=nodes, driven=nodes)
        word = VDD if level else 0.0
        print(f"converters {'high' if level else 'low'}: word bits", {states[f"word{b}"] for b in range(32)})
        assert all(states[f"word{b}"] == word for b in range(32))

        # shift clock high: masters and word latches hold, slaves track
        assert "xlane.xdeser00.xm0" in held and "xlane.xdeser00.xq3" in held
        assert "xlane.xdeser00.xs0" not in held and "xlane.xdeser00.xw0" not in held
        assert not set(nodes) & set(states)


def test_cml_latch_takes_its_known_input():
    bodies = decks.subckt_bodies(decks.circuit_files())
    cells = decks.state_cells(bodies, [("xl", ["dp", "dn", "ck", "ckb", "qp", "qn", "vcc", "0", "ib"], "cml_latch")],
                              "", {})
    for level in (True, False):
        states, held = decks.logic_states(cells, {"ck": False, "ckb": True, "dp": level}, VCC, VDD)
        assert held == ["xl"]
        assert states["qp"] == pytest.approx(VCC if level else VCC - decks.CML_SWING)
        assert states["qn"] == pytest.approx(VCC - decks.CML_SWING if level else VCC)


def test_unset_cells_pass_levels_on_without_states():
    states, held = lane_states(lane_clocks(), drop=("xdeser",), unset=decks.CML_LATCHES)
    assert "xlane.xlatch1" not in held and "xlane.l1p" not in states
    assert states["xlane.c10"] == 0.0


def test_undefined_cell_and_wrong_port_count_fail():
    bodies = decks.subckt_bodies(decks.circuit_files())
    with pytest.raises(decks.BenchError, match="no netlist defines"):
        decks.state_cells(bodies, [("xq", ["a", "b"], "no_such_cell")], "", {})
    with pytest.raises(decks.BenchError, match="ports"):
        decks.state_cells(bodies, [("xl", ["dp", "dn", "ck"], "cml_latch")], "", {})


# Points
def test_light_levels():
    assert start.light_levels((75.0, 50.0)) == pytest.approx((0.1, 0.2))
    assert start.light_levels((200.0, 400.0)) == pytest.approx((0.0, 0.8))
    assert start.light_levels((100.0, 0.0)) == pytest.approx((0.2, 0.2))
    with pytest.raises(start.StartError):
        start.light_levels((50.0, 200.0))


def test_code_range_is_clipped_to_the_dac():
    assert start.code_range(80) == list(range(72, 89))
    assert start.code_range(3) == list(range(0, 12))
    assert start.code_range(250) == list(range(242, 256))
    with pytest.raises(start.StartError):
        start.code_range(256)


def test_plan_holds_every_code_light_and_deck():
    points = start.plan("hot front", 80, 210)
    front = [point for point in points if point[0] == "hot front"]
    pulse = [point for point in points if point[0] == "pulse"]
    assert len(front) == 17 + 2 + 1
    assert sorted(code for _, light, code in front if light == start.OWN_LIGHT) == list(range(72, 89))
    assert {(light, code) for _, light, code in front if light != start.OWN_LIGHT} == {
        ((100.0, 0.0), 80), ((50.0, 0.0), 80), (start.OVERLOAD_LIGHT, 210)}
    assert pulse == [("pulse", start.OWN_LIGHT, 80), ("pulse", start.OVERLOAD_LIGHT, 210)]
    low = start.plan("cold front", 2, 200)
    assert [code for deck, _, code in low if deck == "pulse"] == [2, 200]


def test_light_groups_keep_runs_of_one_deck_and_light_in_order():
    groups = start.light_groups(start.plan("hot front", 80, 210))
    assert [(deck, light, len(codes)) for deck, light, codes in groups] == [
        ("hot front", start.OWN_LIGHT, 17), ("hot front", (100.0, 0.0), 1), ("hot front", (50.0, 0.0), 1),
        ("hot front", start.OVERLOAD_LIGHT, 1), ("pulse", start.OWN_LIGHT, 1), ("pulse", start.OVERLOAD_LIGHT, 1)]
    assert groups[0][2] == list(range(72, 89))
    assert start.light_groups([("a", 1, 5), ("b", 1, 6), ("a", 1, 7)]) == [("a", 1, [5]), ("b", 1, [6]), ("a", 1, [7])]


# Front session
def front_deck(code, extra=()):
    instance = lane.lane_instance(lm.check_codes(dict(lm.DEFAULT_CODES, dac=code)))
    return ["* front", "vvcc vcc_supply 0 2.375"] + instance + list(extra) + [
        ".control", "op", "wrnodev front.ic", "rusage all", ".endc", ".end"]


def test_dac_pins_are_the_lanes_code_pins():
    assert start.dac_positions() == list(range(23, 31))
    nodes = " ".join(start.pinned(lane.lane_instance(lm.DEFAULT_CODES), start.dac_positions())).split()
    assert nodes[0] == "xlane" and nodes[-1] == "rx_lane"
    tokens = [token for token in nodes[1:-1] if token != "+"]
    assert tokens[23:31] == start.DAC_PINS and tokens[:23] == lane.lane_nodes(lm.DEFAULT_CODES)[:23]


def test_session_deck_puts_the_codes_on_sources_and_drops_the_control():
    deck = start.session_deck([front_deck(code) for code in (72, 200)], [72, 200])
    print(*deck, sep="\n")
    assert ".control" not in deck and deck[-1] == ".end"
    assert [line for line in deck if line.startswith("vdacpin")] == [f"v{pin} {pin} 0 0" for pin in start.DAC_PINS]
    assert "+ dacpin7 dacpin6 dacpin5 dacpin4 dacpin3 dacpin2 dacpin1 dacpin0" in " ".join(deck)


def test_session_deck_refuses_decks_that_differ_elsewhere():
    with pytest.raises(start.StartError, match="differ"):
        start.session_deck([front_deck(72), front_deck(73, [".nodeset v(a)=1"])], [72, 73])
    with pytest.raises(start.StartError, match="lane instance"):
        start.session_deck([front_deck(72)], [73])
    with pytest.raises(start.StartError, match="control"):
        start.session_deck([front_deck(72)[:-5]], [72])


def test_point_commands_reset_after_the_first_point():
    first = start.point_commands(0, 129, 1.14, "a.ic")
    later = start.point_commands(3, 129, 1.14, "a.ic")
    assert "reset" not in first and later[0] == "reset" and later[1:] == first
    assert first[:8] == ["alter vdacpin7 dc = 1.14"] + [f"alter vdacpin{bit} dc = 0" for bit in range(6, 0, -1)] + [
        "alter vdacpin0 dc = 1.14"]
    assert first[8:] == ["op", "wrnodev a.ic", "rusage all"]


def test_front_session_solves_each_code_and_counts_every_point(monkeypatch, tmp_path):
    class FakePipe:
        def __init__(self, deck, folder, log_path, mark):
            self.seconds, self.closed = 0.0, False
            sessions.append(self)

        def run(self, commands):
            if not commands:
                return []
            code = sum(1 << (7 - index) for index, command in enumerate(commands[-11:-3]) if "= 0" not in command)
            self.seconds += 2.0
            result = commands[-2].split()[1]
            with open(result, "w") as handle:
                handle.write("".join(f".ic v(n{i}) = 1.0\n" for i in range(30)))
            if code == 74:
                return ["Error: The operating point could not be simulated successfully.",
                        f"Total iterations = {1000 + code}"]
            return ["Note: True gmin stepping completed", f"Total iterations = {1000 + code}"]

        def cpu(self):
            return self.seconds

        def close(self):
            self.closed = True
            start.kit.COUNTS["iterations"] += 1000 + 75
            start.kit.COUNTS["runs"] += 1

    sessions = []
    decks = start.LaneDecks.__new__(start.LaneDecks)
    decks.folder, decks.corner = str(tmp_path), dict(vdd=1.14)
    decks.lines = lambda blocks, light, code, name: front_deck(code)
    monkeypatch.setattr(start.kit, "Pipe", FakePipe)
    monkeypatch.setattr(start.kit, "COUNTS", dict(iterations=0, timepoints=0, runs=0, uncounted=0))
    outcomes = decks.front(None, start.OWN_LIGHT, [73, 74, 75], "front0")
    for outcome in outcomes:
        print(outcome)
    assert [outcome[:3] for outcome in outcomes] == [(True, "true gmin stepping", 1073), (False, None, 1074),
                                                     (True, "true gmin stepping", 1075)]
    assert all(outcome[4] == 2.0 for outcome in outcomes) and sessions[0].closed
    assert start.kit.COUNTS == dict(iterations=1073 + 1074 + 1075, timepoints=0, runs=1, uncounted=0)


def test_front_session_that_stops_fails_its_remaining_points(monkeypatch, tmp_path):
    class StoppedPipe:
        def __init__(self, deck, folder, log_path, mark):
            pass

        def run(self, commands):
            if commands:
                raise start.kit.KitError("ngspice stopped")
            return []

        def cpu(self):
            return 0.0

        def close(self):
            pass

    decks = start.LaneDecks.__new__(start.LaneDecks)
    decks.folder, decks.corner = str(tmp_path), dict(vdd=1.14)
    decks.lines = lambda blocks, light, code, name: front_deck(code)
    monkeypatch.setattr(start.kit, "Pipe", StoppedPipe)
    monkeypatch.setattr(start.kit, "COUNTS", dict(iterations=0, timepoints=0, runs=0, uncounted=0))
    outcomes = decks.front(None, start.OWN_LIGHT, [73, 74, 75], "front0")
    assert len(outcomes) == 3 and not any(outcome[0] for outcome in outcomes)
    assert start.kit.COUNTS["uncounted"] == 0


# Logs
def write_nodes(tmp_path, lines):
    path = tmp_path / "front.ic"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_solved_log_with_method_and_counts(tmp_path):
    result = write_nodes(tmp_path, [f".ic v(n{i}) = {0.1 * i}" for i in range(30)])
    text = "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + COUNTS
    assert start.solved(text, result) == (True, "true gmin stepping", 2701, "")
    assert start.solved("Newton only\n" + COUNTS, result)[:3] == (True, "Newton", 2701)


def test_failed_logs(tmp_path):
    good = write_nodes(tmp_path, [f".ic v(n{i}) = 1.0" for i in range(30)])
    for marker in ("Error: Transient op failed, timestep too small", "DC solution failed -",
                   "Error: The operating point could not be simulated successfully."):
        converged, _, iterations, reason = start.solved(marker + "\n" + COUNTS, good)
        print(f"'{marker}': {reason}")
        assert not converged and iterations == 2701
    assert not start.solved("no counts at all\n", good)[0]
    assert not start.solved(COUNTS, str(tmp_path / "missing.ic"))[0]


def test_nodes_that_are_not_numbers_fail(tmp_path):
    result = write_nodes(tmp_path, [f".ic v(n{i}) = 1.0" for i in range(29)] + [".ic v(iref) = -nan"])
    converged, _, _, reason = start.solved(COUNTS, result)
    assert not converged and "not numbers" in reason
    short = write_nodes(tmp_path, [".ic v(a) = 1.0"])
    assert not start.solved(COUNTS, short)[0]


def test_garbled_node_file_fails(tmp_path):
    path = write_nodes(tmp_path, [".ic v(a) = 1.0", "garbage here"])
    with pytest.raises(start.StartError, match="not a node voltage"):
        start.read_nodes(path)
