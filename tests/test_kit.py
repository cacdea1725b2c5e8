# Corner and start-point helpers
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
