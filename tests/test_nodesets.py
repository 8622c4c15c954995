"""Tests of the AC benches' starting guess, on a node list in ngspice's `print all` form"""
import pytest

from agc import nodesets
from agc.measure import MeasureError

PINS = "\n".join(f"{name} = {0.1 * index:.6e}"
                 for index, name in enumerate(nodesets.PIN_NETS + nodesets.COPY_NETS, start=1))
LIST = PINS + """
xintegrator_top.hold = 7.5e-01
xintegrator.common = 3.0e-01
vdd = 1.200000e+00
nb = 3.983178e-01
xcore.vtop = 4.125000e-01
xbias.sense = 9.5e-02
n.xnbcopy.nsg13_lv_nmos#gp = 3.983178e-01
vnbcopy#branch = -5.20614e-06
"""


def test_parse_reads_names_and_values():
    values = nodesets.parse_nodes(LIST)
    assert values["xcore.vtop"] == pytest.approx(0.4125)
    assert values["vnbcopy#branch"] == pytest.approx(-5.20614e-6)
    assert values["in"] == pytest.approx(0.1)
    assert values["enb"] == pytest.approx(0.1 * len(nodesets.PIN_NETS))
    assert values["xintegrator_top.hold"] == pytest.approx(0.75)


def test_hinted_keeps_block_nets_and_pins_only():
    core, copies = nodesets.hinted(nodesets.parse_nodes(LIST))
    assert set(core) == set(nodesets.PIN_NETS) | {"xcore.vtop", "xbias.sense"}
    assert set(copies) == set(nodesets.COPY_NETS) | {"xintegrator_top.hold", "xintegrator.common"}


def test_lines_are_sorted_nodesets():
    lines = nodesets.nodeset_lines({"xcore.vtop": 0.4125, "icore": 0.55264})
    assert lines == [".nodeset v(icore)=0.55264", ".nodeset v(xcore.vtop)=0.4125"]


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="unparsed line"):
        nodesets.parse_nodes(LIST + "xcore.vtop 0.41\n")


def test_unparsed_value_fails():
    with pytest.raises(MeasureError, match="unparsed value"):
        nodesets.parse_nodes("xcore.vtop = 0.4.1\n")


def test_non_finite_value_fails():
    with pytest.raises(MeasureError, match="not finite"):
        nodesets.parse_nodes(LIST + "xcore.q4 = -nan\n")


def test_missing_pin_net_fails():
    text = "\n".join(line for line in LIST.splitlines() if not line.startswith("icore "))
    with pytest.raises(MeasureError, match="icore"):
        nodesets.hinted(nodesets.parse_nodes(text))


def test_missing_copy_net_fails():
    text = "\n".join(line for line in LIST.splitlines() if not line.startswith("ictl_top "))
    with pytest.raises(MeasureError, match="ictl_top"):
        nodesets.hinted(nodesets.parse_nodes(text))


def test_list_without_block_nets_fails():
    with pytest.raises(MeasureError, match="block-internal net of the core"):
        nodesets.hinted(nodesets.parse_nodes(PINS + "\nxintegrator.common = 0.3\n"))
    with pytest.raises(MeasureError, match="block-internal net of the integrator"):
        nodesets.hinted(nodesets.parse_nodes(PINS + "\nxcore.vtop = 0.41\n"))
