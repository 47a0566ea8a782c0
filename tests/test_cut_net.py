import pytest

import cut_net

NETLIST = """* top
.subckt top vdd out
xa vdd n1 out amp
+ extra
xb vdd n1 load
.ends top
"""


def test_cut_renames_only_the_named_instance():
    text = cut_net.cut(NETLIST, "top", "top_cut", [("n1", "xb")])
    lines = text.splitlines()
    assert ".subckt top_cut vdd out n1 n1_cut" in lines
    assert "xa vdd n1 out amp extra" in lines
    assert "xb vdd n1_cut load" in lines
    assert ".ends top_cut" in lines


def test_a_port_is_not_repeated():
    text = cut_net.cut(NETLIST, "top", "top_cut", [("out", "xa")])
    assert ".subckt top_cut vdd out out_cut" in text.splitlines()


@pytest.mark.parametrize("cuts", [[("n2", "xb")], [("n1", "xc")]])
def test_unknown_net_or_instance_fails(cuts):
    with pytest.raises(SystemExit):
        cut_net.cut(NETLIST, "top", "top_cut", cuts)


def test_unknown_subcircuit_fails():
    with pytest.raises(SystemExit):
        cut_net.cut(NETLIST, "other", "x", [("n1", "xb")])
