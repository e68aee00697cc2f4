import pytest

from rxlane import netlist

TEXT = """
.subckt leaf a b vdd gnd
XM1 a mid gnd gnd sg13_lv_nmos w=1u l=0.13u
XC1 mid b cap_cmim w=2u l=2u
r1 a inner 1k
.ends
.subckt top in out vdd gnd
x1 in n1 vdd gnd leaf
x2 n1 out vdd gnd leaf
XC9 gnd n1 cap_cmim w=1u l=1u
.ends
"""


def test_internal_nets_reach_down_the_hierarchy():
    nets = netlist.internal_nets(TEXT, "top")
    assert "n1" in nets
    assert "x1.mid" in nets and "x2.inner" in nets
    assert "in" not in nets and "gnd" not in nets and "x1.a" not in nets


def test_mim_plates_follow_the_plus_terminal_up():
    plates = dict(netlist.mim_plates(TEXT, "top", "xt.", {"in": "bench_in", "out": "bench_out", "vdd": "vdd", "gnd": "0"}))
    assert plates["xt.x1.xc1.1"] == "xt.x1.mid"
    assert plates["xt.x2.xc1.1"] == "xt.x2.mid"
    # a plate on gnd maps to the net its port meets above
    assert plates["xt.xc9.1"] == "0"


def test_garbled_netlists_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt a x\n.subckt b y\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt a x\nr1 x 0 1k\n")
    with pytest.raises(netlist.NetlistError):
        netlist.internal_nets(TEXT, "missing")
