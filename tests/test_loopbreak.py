"""Known-answer cases for the loop break by nets (benches/loopbreak.py) and the margin reader of
the feedback-loop benches (benches/fbloop.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import fbloop  # noqa: E402
import loopbreak  # noqa: E402
from loopbreak import LoopBreakError  # noqa: E402

CELL = """* a cell with its feedback resistor between fa and xa (names as extraction leaves them)
.subckt cell ip op vcs vdd gnd
X17 xa ip t1 gnd npn13G2 nx=1
X3 fa xa gnd rppd w=2e-6
+ l=9.07e-6
X4 vdd xa gnd rppd w=2e-6 l=2.72e-6 ; load
C9 fa xa 0.2f
X5 op xa t2 gnd npn13G2 nx=4
X6 vdd op fa gnd npn13G2 nx=1
X7 t2 vcs et gnd npn13G2 nx=1
.ends cell
"""

PARENT = """.subckt top a b vdd gnd
Xone a m vcs vdd gnd cell
Xtwo m b vcs vdd gnd cell
Xbias vcs vdd gnd bias
.ends top
"""


def body_of(text, name):
    return loopbreak.find_subckt(loopbreak.logical_lines(text), name)[1]


def test_resistor_found_by_nets_and_moved_with_its_capacitor():
    text, placed, extra = loopbreak.break_cell(CELL, "cell", [("fa", "xa", {"resistor": 1})])
    body = body_of(text, "cell_brk")
    assert "X3 fa_brk xa gnd rppd w=2e-6 l=9.07e-6" in body
    assert "C9 fa_brk xa 0.2f" in body               # across the same nets: moves with it
    assert "X6 vdd op fa gnd npn13G2 nx=1" in body    # the driving side keeps fa
    assert placed == [("fa", "fa_brk", ["X3", "C9"])]
    assert extra == ["fa", "fa_brk"]
    assert text.splitlines()[0] == ".subckt cell_brk ip op vcs vdd gnd fa fa_brk"


def test_no_device_across_the_nets_fails():
    with pytest.raises(LoopBreakError, match="no device"):
        loopbreak.break_cell(CELL, "cell", [("fa", "ip", {"resistor": 1})])


def test_two_devices_where_one_is_expected_fails():
    two = CELL.replace("C9 fa xa 0.2f", "X8 fa xa gnd rppd w=2e-6 l=9e-6")
    with pytest.raises(LoopBreakError, match="resistor': 2"):
        loopbreak.break_cell(two, "cell", [("fa", "xa", {"resistor": 1})])


def test_a_device_of_another_kind_across_the_nets_fails():
    diode = CELL.replace("C9 fa xa 0.2f", "X8 xa fa gnd schottky_nbl1 l=3e-6 w=3e-7")
    with pytest.raises(LoopBreakError):
        loopbreak.break_cell(diode, "cell", [("fa", "xa", {"resistor": 1})])
    text, placed, _ = loopbreak.break_cell(diode, "cell", [("fa", "xa", {"resistor": 1, "diode": 1})])
    assert "X8 xa fa_brk gnd schottky_nbl1 l=3e-6 w=3e-7" in body_of(text, "cell_brk")


def test_pieces_of_an_rc_extraction_count_as_their_net():
    rc = CELL.replace("X3 fa xa", "X3 fa__2 xa__1").replace("C9 fa xa", "C9 fa__2 xa")
    text, placed, extra = loopbreak.break_cell(rc, "cell", [("fa", "xa", {"resistor": 1})])
    assert placed[0][0] == "fa__2" and extra == ["fa__2", "fa_brk"]
    assert "X3 fa_brk xa__1 gnd rppd w=2e-6 l=9.07e-6" in body_of(text, "cell_brk")


def test_missing_or_doubled_subckt_fails():
    with pytest.raises(LoopBreakError, match="found 0"):
        loopbreak.break_cell(CELL, "nocell", [("fa", "xa", {"resistor": 1})])
    with pytest.raises(LoopBreakError, match="found 2"):
        loopbreak.break_cell(CELL + CELL, "cell", [("fa", "xa", {"resistor": 1})])


def test_break_at_a_port_brings_out_the_new_net_only():
    text, placed, extra = loopbreak.break_cell(CELL, "cell", [("vcs", "et", {"bjt": 1})])
    assert "X7 t2 vcs_brk et gnd npn13G2 nx=1" in body_of(text, "cell_brk")
    assert extra == ["vcs_brk"]
    parent, nets, outs = loopbreak.rewire_parent(PARENT, "top", "cell", extra,
                                                 ["ip", "op", "vcs", "vdd", "gnd"], ["vcs"])
    assert nets["xone"]["vcs"] == "vcs" and nets["xone"]["vcs_brk"] == "xone_vcs_brk"
    assert parent.splitlines()[0] == ".subckt top_brk a b vdd gnd xone_vcs_brk vcs xtwo_vcs_brk"


def test_parent_rewired_instance_by_instance():
    _, _, extra = loopbreak.break_cell(CELL, "cell", [("fa", "xa", {"resistor": 1})])
    parent, nets, outs = loopbreak.rewire_parent(PARENT, "top", "cell", extra, ["ip", "op", "vcs", "vdd", "gnd"])
    body = body_of(parent, "top_brk")
    assert "Xone a m vcs vdd gnd xone_fa xone_fa_brk cell_brk" in body
    assert "Xtwo m b vcs vdd gnd xtwo_fa xtwo_fa_brk cell_brk" in body
    assert "Xbias vcs vdd gnd bias" in body
    assert outs == ["xone_fa", "xone_fa_brk", "xtwo_fa", "xtwo_fa_brk"]
    with pytest.raises(LoopBreakError, match="no instance"):
        loopbreak.rewire_parent(PARENT, "top", "other", extra, [])


def one_pole_loop(t0, poles):
    f = np.logspace(6, 12, 241)
    t = t0 * np.ones_like(f, dtype=complex)
    for p in poles:
        t = t / (1 + 1j * f / p)
    return f, t


def test_two_pole_margin():
    # T = 100 / (1 + s/p1)(1 + s/p2), p2 = 100 p1: the margin against its arctangents
    f, t = one_pole_loop(100, [1e8, 1e10])
    tmax, fmax, cross, gm = fbloop.margins(f, t)
    assert tmax == pytest.approx(40, abs=0.01) and gm is None
    (fc, pm), = cross
    w = np.abs(100 / ((1 + 1j * fc / 1e8) * (1 + 1j * fc / 1e10)))
    assert w == pytest.approx(1, rel=0.02)
    expect = 180 - np.degrees(np.arctan(fc / 1e8) + np.arctan(fc / 1e10))
    assert pm == pytest.approx(expect, abs=0.5)
    assert 50 < pm < 55


def test_no_crossover_and_positive_feedback():
    f, t = one_pole_loop(0.5, [1e9, 1e10, 1e11])
    tmax, _, cross, gm = fbloop.margins(f, t)
    assert cross == [] and tmax == pytest.approx(-6.02, abs=0.01) and gm > 6
    with pytest.raises(SystemExit, match="not negative feedback"):
        fbloop.margins(f, -t)


def test_loop_gain_above_unity_over_the_whole_sweep_fails():
    # |T| from 40 dB down to only about 20 dB at 1 THz: no crossover, and no margin of 180 deg either
    f, t = one_pole_loop(100, [1e11])
    with pytest.raises(SystemExit, match="never falls through"):
        fbloop.margins(f, t)


def test_leading_phase_at_crossover_is_no_more_than_180_deg():
    # T = 1.2 e^(j 60 deg) / (1 + s/p): |T| = 1 where f = 0.663 p, phase +26.4 deg there; its
    # distance from -1 is 153.6 deg (leading), not 180 + 26.4 = 206.4
    f, t = one_pole_loop(1.2, [1e9])
    t = t * np.exp(1j * np.radians(60))
    _, _, cross, _ = fbloop.margins(f, t)
    (fc, pm), = cross
    lead = 60 - np.degrees(np.arctan(fc / 1e9))
    assert lead > 0
    assert pm == pytest.approx(180 - lead, abs=0.5)


def test_lagging_past_minus_180_is_a_negative_margin():
    # three equal poles and a gain of 20: the phase at |T| = 1 is past -180 deg, so the margin is negative
    f, t = one_pole_loop(20, [1e8, 1e8, 1e8])
    _, _, cross, _ = fbloop.margins(f, t)
    (fc, pm), = cross
    assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(fc / 1e8)), abs=0.5)
    assert pm < 0
