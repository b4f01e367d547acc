import pytest

from junctions import deck_body, droop_figure, own_junctions

NETLIST = """.subckt cell vgn vgp azb vss
X1 vgn azb vgn vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=3.1336 ps=24.48 w=0.5 l=0.5
X2 mid gb vgn vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X3 vgp az vgp vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.0 as=9.5 ps=70.1 w=0.5 l=0.5
C1 vgn vss 1.2e-15
.ends cell
"""


def test_shorted_device_gets_its_own_share_back():
    fixed = own_junctions(NETLIST).splitlines()
    assert fixed[1].endswith("ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5")
    assert fixed[3].endswith("ad=0.2 pd=2.0 as=0.2 ps=2.0 w=0.5 l=0.5")


def test_other_lines_are_kept():
    fixed = own_junctions(NETLIST).splitlines()
    original = NETLIST.splitlines()
    assert [fixed[i] for i in (0, 2, 4, 5)] == [original[i] for i in (0, 2, 4, 5)]


def test_shorted_device_without_junctions_fails():
    with pytest.raises(SystemExit):
        own_junctions("X1 vgn azb vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5\n")


def test_deck_keeps_the_bench_with_absolute_includes():
    body = deck_body("Title\n.include cells/top.sp\n.include benches/parts.sp\n.control\necho\n.endc\n.end\n", "/root")
    assert body.splitlines() == [".include /root/cells/top.sp", ".include /root/benches/parts.sp",
                                 ".control", "echo", ".endc", ".end"]


def test_deck_without_control_fails():
    with pytest.raises(SystemExit):
        deck_body("Title\n.include cells/top.sp\n.end\n", "/root")


def test_droop_figure_needs_exactly_one_line():
    assert droop_figure("note\ndroop_mv = 19.0734\n") == pytest.approx(19.0734)
    with pytest.raises(SystemExit):
        droop_figure("droop_mv = \n")
    with pytest.raises(SystemExit):
        droop_figure("droop_mv = 1\ndroop_mv = 2\n")
