import pytest

from norcab.spice import SimulationError, instances

NETLIST = """* two views of one mirror
.subckt core avdd vss g da pa vcp
xma da g avdd avdd sg13_hv_pmos w=32u l=10u ng=4
xmca pa vcp da avdd sg13_hv_pmos
+ w=16u l=0.5u
.ends core
.subckt drawn avdd vss g da pa vcp
X5 avdd g da avdd sg13_hv_pmos w=8u l=10u
X7 da g avdd avdd sg13_hv_pmos w=8u l=10u
X9 pa vcp da avdd sg13_hv_pmos w=8u l=0.5u
X3 da g avdd vss sg13_hv_nmos w=8u l=10u
.ends drawn
"""


def test_instances_by_connection_in_either_order():
    assert instances(NETLIST, "core", "sg13_hv_pmos", "g", ("da", "avdd")) == ["xma"]
    assert instances(NETLIST, "core", "sg13_hv_pmos", "vcp", ("pa", "da")) == ["xmca"]
    assert instances(NETLIST, "drawn", "sg13_hv_pmos", "g", ("da", "avdd")) == ["x5", "x7"]
    assert instances(NETLIST, "drawn", "sg13_hv_nmos", "g", ("avdd", "da")) == ["x3"]


def test_instances_fail_on_a_missing_device_or_block():
    with pytest.raises(SimulationError):
        instances(NETLIST, "core", "sg13_hv_pmos", "g", ("db", "avdd"))
    with pytest.raises(SimulationError):
        instances(NETLIST, "driver", "sg13_hv_pmos", "x", ("vbg", "sl"))
    with pytest.raises(SimulationError):
        instances("", "core", "sg13_hv_pmos", "g", ("da", "avdd"))
