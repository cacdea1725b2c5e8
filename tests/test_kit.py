# Corner and start-point helpers
import pytest

import kit
import lane


def test_extraction_substrate_is_not_settable():
    assert not kit.settable("xlane.xid.untied_substrate")
    assert not kit.settable("untied_substrate")
    assert kit.settable("xlane.s0p")
    assert kit.settable("xlane.xid.x15.1")
    assert kit.settable("xlane.untied_substrate_b")


def test_start_holds_skip_the_extraction_substrate():
    lines = lane.start_holds({"xlane.s0p": 2.5, "xlane.xid.untied_substrate": -3e-7, "xlane.s0n": 2.4})
    assert [line.split()[1] for line in lines] == ["xlane.s0n", "xlane.s0p"]
    assert lane.start_holds({"xlane.xid.untied_substrate": 0.0}) == []


def test_held_skips_the_extraction_substrate():
    lines = lane.held({"xlane.s0p": 2.5, "xlane.xid.untied_substrate": -3e-7, "xlane.s0n": 2.4})
    assert lines == [".ic v(xlane.s0n)=2.4 v(xlane.s0p)=2.5"]
    assert lane.held({"xlane.xid.untied_substrate": 0.0}) == []


def write_divider(folder):
    deck = folder / "divider.sp"
    deck.write_text("* divider\nv1 a 0 dc 2\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    return str(deck)


def test_pipe_answers_each_command_and_logs_the_dialogue(tmp_path):
    log = tmp_path / "pipe.log"
    pipe = kit.Pipe(write_divider(tmp_path), str(tmp_path), str(log), "test-mark")
    try:
        pipe.run([])
        lines = pipe.run(["op", "print v(b)"])
        assert any(line.replace(" ", "").startswith("v(b)=1.0") for line in lines), lines
        assert pipe.cpu() >= 0
    finally:
        pipe.close()
    assert "test-mark-2" in log.read_text()


def test_pipe_fails_once_ngspice_has_quit(tmp_path):
    pipe = kit.Pipe(write_divider(tmp_path), str(tmp_path), str(tmp_path / "pipe.log"), "test-mark")
    try:
        with pytest.raises(kit.KitError):
            pipe.run(["quit"])
    finally:
        pipe.close()


# ngspice counts
ACCOUNT = """Total iterations = 1196
Transient iterations = 1178
Transient timepoints = 565
"""


def test_session_counts_take_the_last_cumulative_lines():
    text = ACCOUNT + "Total iterations = 1915\nTransient timepoints = 906\n"
    assert kit.session_counts(text) == {"iterations": 1915, "timepoints": 906}
    assert kit.session_counts("no statistics here") is None
    with pytest.raises(kit.KitError):
        kit.session_counts("Transient timepoints = 5\n")


def test_tally_sums_sessions_and_counts_a_silent_one(monkeypatch):
    monkeypatch.setattr(kit, "COUNTS", {"iterations": 0, "timepoints": 0, "runs": 0, "uncounted": 0})
    kit.tally(ACCOUNT)
    kit.tally("Total iterations = 40\n")
    kit.tally("doAnalyses: TRAN:  Timestep too small")
    assert kit.COUNTS == {"iterations": 1236, "timepoints": 565, "runs": 3, "uncounted": 1}
    kit.add_counts({"newton_iterations": 4, "timepoints": 6.0, "ngspice_runs": 2, "uncounted_runs": 0})
    assert kit.COUNTS["iterations"] == 1240 and kit.COUNTS["runs"] == 5
    assert kit.count_lines()[0] == "newton_iterations = 1240"
    with pytest.raises(kit.KitError):
        kit.add_counts({"newton_iterations": 4, "timepoints": 6, "ngspice_runs": 1})
    with pytest.raises(kit.KitError):
        kit.add_counts({"newton_iterations": 4.5, "timepoints": 6, "ngspice_runs": 1, "uncounted_runs": 0})


def test_pipe_tallies_its_session_on_close(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "COUNTS", {"iterations": 0, "timepoints": 0, "runs": 0, "uncounted": 0})
    pipe = kit.Pipe(write_divider(tmp_path), str(tmp_path), str(tmp_path / "pipe.log"), "test-mark")
    pipe.run(["op"])
    pipe.close()
    assert kit.COUNTS["runs"] == 1 and kit.COUNTS["uncounted"] == 0 and kit.COUNTS["iterations"] > 0


# Reference deck
def test_reference_deck_fails_without_counts(tmp_path, monkeypatch):
    import reference
    deck = tmp_path / "silent.sp"
    deck.write_text("* silent\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(reference, "DECK", str(deck))
    with pytest.raises(kit.KitError, match="no counts"):
        reference.run(str(tmp_path))


def test_reference_deck_fails_on_a_broken_deck(tmp_path, monkeypatch):
    import reference
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nq1 a b c nosuchmodel\n.control\ntran 1n 10n\nrusage all\n.endc\n.end\n")
    monkeypatch.setattr(reference, "DECK", str(deck))
    with pytest.raises(kit.KitError):
        reference.run(str(tmp_path))
