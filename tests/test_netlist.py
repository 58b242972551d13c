import pytest

from jiskin.char.netlist import NetlistError, pin_nodes, ports


def test_ports_of_extracted_inv_2(inv_netlist):
    assert ports(inv_netlist, "sky130_fd_sc_hd__inv_2") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt demo A B\n+ VGND VPWR Y\nX0 Y A VGND VGND nfet\n.ends\n")
    assert ports(path, "demo") == ["A", "B", "VGND", "VPWR", "Y"]


def test_instance_nodes_tie_wells_to_rails(inv_netlist):
    nodes = pin_nodes(inv_netlist, "sky130_fd_sc_hd__inv_2", {"A": "a", "Y": "y"})
    assert nodes == "a vgnd vgnd vpwr vpwr y"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="signoff extract"):
        ports(tmp_path / "absent.spice", "sky130_fd_sc_hd__inv_2")


def test_netlist_without_the_cell_fails(inv_netlist):
    with pytest.raises(NetlistError, match="no .subckt"):
        ports(inv_netlist, "sky130_fd_sc_hd__clkbuf_4")


def test_port_without_node_fails(inv_netlist):
    with pytest.raises(NetlistError, match="port Y"):
        pin_nodes(inv_netlist, "sky130_fd_sc_hd__inv_2", {"A": "a"})
