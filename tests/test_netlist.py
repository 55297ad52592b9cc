import os

import numpy as np
import pytest

from conftest import CASES
from pegarx import netlist


def test_every_device_below_top_is_found():
    print("walking two levels, a continuation line and upper-case names")
    text = open(os.path.join(CASES, "vce_netlist.sp")).read()
    found = sorted(netlist.devices(text, "xdut"))
    assert found == sorted([
        ("xdut.xfirst.xlower", "xdut.xfirst.mid", "xdut.xfirst.emit"),
        ("xdut.xfirst.xupper", "xdut.n1", "xdut.xfirst.mid"),
        ("xdut.xsecond.xlower", "xdut.xsecond.mid", "xdut.xsecond.emit"),
        ("xdut.xsecond.xupper", "out", "xdut.xsecond.mid"),
        ("xdut.qbare", "vcc", "0"),
        ("xdut.xref", "vcc", "0"),
    ])


def test_only_the_named_instance_is_walked():
    text = open(os.path.join(CASES, "vce_netlist.sp")).read()
    assert len(netlist.devices(text, "xspare")) == 2


def test_port_count_mismatch_fails():
    text = "xdut a b amp\n.subckt amp a b c\nxq a b c 0 npn13G2\n.ends\n"
    with pytest.raises(netlist.NetlistError):
        netlist.devices(text, "xdut")


def test_no_device_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices("xdut a b amp\n.subckt amp a b\nr1 a b 1k\n.ends\n", "xdut")


def test_thermal_nodes_carry_nx():
    print("the thermal node of each npn13G2 instance, with its Nx")
    text = open(os.path.join(CASES, "vce_netlist.sp")).read()
    assert sorted(netlist.thermal_nodes(text, "xspare")) == [("xspare.xlower.t", 4.0), ("xspare.xupper.t", 4.0)]


def test_bare_device_without_thermal_node_fails():
    text = open(os.path.join(CASES, "vce_netlist.sp")).read()
    with pytest.raises(netlist.NetlistError):
        netlist.thermal_nodes(text, "xdut")
