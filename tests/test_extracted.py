import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from extracted import simulation_copy  # noqa: E402

NETLIST = """.subckt core avdd vss vbg e
X1 c1 vbg e1 vss npn13g2 nx=1
X2 vss vss vss vss npn13g2 nx=1
X3 vss vss vss rsil l=64u w=1u
X4 vbg vbg e vss npn13g2 nx=1
X5 e vss vss rsil l=64u w=1u
Cw1 vss vss 1f
.ends core
"""


def test_only_the_shorted_dummies_are_dropped():
    kept, count = simulation_copy(NETLIST)
    assert count == 2
    assert [line.replace(" selft=0", "") for line in kept.splitlines()] == [
        line for line in NETLIST.splitlines() if not line.startswith(("X2", "X3"))]


def test_every_hbt_left_has_its_self_heating_off():
    kept, _ = simulation_copy(NETLIST)
    lines = kept.splitlines()
    assert lines[1] == "X1 c1 vbg e1 vss npn13g2 nx=1 selft=0"
    assert lines[2] == "X4 vbg vbg e vss npn13g2 nx=1 selft=0"
    assert "selft" not in lines[3]


def test_dropping_twice_drops_nothing_more():
    once, _ = simulation_copy(NETLIST)
    twice, count = simulation_copy(once)
    assert twice == once and count == 0
