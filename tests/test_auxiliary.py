import pytest

from measure.auxiliary import auxiliary, without_auxiliaries
from measure.netlist import NetlistError, gate_nets, main_string, subcircuit


def test_auxiliary_of_each_device(case):
    netlist = case("rectifier_gates.spice")
    assert auxiliary(netlist, 2) == ("g2", "VSS", [("XA2", "sg13_lv_pmos")])
    assert auxiliary(netlist, 3) == ("g3", "n1", [("XA3", "sg13_lv_pmos")])


def test_diode_devices_have_no_auxiliary(case):
    with pytest.raises(NetlistError, match="no auxiliary"):
        auxiliary(case("rectifier_gates.spice"), 1)


def test_copy_without_auxiliaries_keeps_the_chain(case, tmp_path):
    netlist = case("rectifier_gates.spice")
    bare = tmp_path / "bare.spice"
    assert without_auxiliaries(netlist, bare) == 2
    instances = [instance for instance, _, _ in subcircuit(bare, "rectifier")[1]]
    assert "XA2" not in instances and "XA3" not in instances
    assert len(instances) == len(subcircuit(netlist, "rectifier")[1]) - 2
    assert main_string(bare) == main_string(netlist)
    assert gate_nets(bare) == gate_nets(netlist)
    assert auxiliary(bare, 3)[2] == []
