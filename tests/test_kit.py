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
