import pytest

from bagwick.netlist import NetlistError, add_to_subcircuit

NETLIST = """* two subcircuits
.subckt bias vbias vdda vssa
xm vbias vbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias
.subckt bagwick_core rfin vdda vssa
xbias vbias vdda vssa bias
c1 vbias vssa 1p
.ends bagwick_core
"""


def test_line_lands_inside_the_named_subcircuit():
    edited = add_to_subcircuit(NETLIST, "bagwick_core", "istep 0 vbias 1u", "vbias")
    core = edited[edited.index(".subckt bagwick_core"):]
    assert core.index("istep 0 vbias 1u") < core.index(".ends bagwick_core")
    # the other subcircuit is untouched
    assert edited[:edited.index(".subckt bagwick_core")] == NETLIST[:NETLIST.index(".subckt bagwick_core")]


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        add_to_subcircuit(NETLIST, "lna", "istep 0 vbias 1u", "vbias")


def test_net_only_in_another_subcircuit_or_a_comment_fails():
    text = NETLIST.replace("c1 vbias vssa 1p", "* vbias decoupling").replace("xbias vbias", "xbias bias_net")
    with pytest.raises(NetlistError):
        add_to_subcircuit(text, "bagwick_core", "istep 0 vbias 1u", "vbias")


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        add_to_subcircuit("", "bagwick_core", "istep 0 vbias 1u", "vbias")
