import pytest

from measure.netlist import NetlistError, gate_nets, main_string


def test_string_follows_main_devices_not_auxiliaries(case):
    assert main_string(case("rectifier_small.spice")) == ["VSS", "n1", "n2", "n3", "VOUT"]


def test_missing_subcircuit_fails(case):
    with pytest.raises(NetlistError, match="no subcircuit"):
        main_string(case("rectifier_small.spice"), name="monitor")


def test_missing_file_fails(case):
    with pytest.raises(NetlistError, match="no such netlist"):
        main_string(case("missing.spice"))


def test_gate_nets_and_their_bias_stay_off_the_string(case):
    assert main_string(case("rectifier_gates.spice")) == ["VSS", "n1", "n2", "n3", "VOUT"]


def test_gate_nets_map_to_their_cathodes(case):
    assert gate_nets(case("rectifier_gates.spice")) == {"g2": "n2", "g3": "n3"}


def test_diode_connected_chain_has_no_gate_nets(case):
    assert gate_nets(case("rectifier_small.spice")) == {}


def test_extracted_fingers_count_as_one_main_device(case):
    assert main_string(case("rectifier_fingers.spice")) == ["VSS", "n1", "n2", "n3", "VOUT"]
    assert gate_nets(case("rectifier_fingers.spice")) == {"g2": "n2", "g3": "n3"}


def test_gate_net_on_two_main_devices_fails(case):
    with pytest.raises(NetlistError, match="g2 drives main devices at n2 and n3"):
        gate_nets(case("rectifier_gate_shared.spice"))


def test_odd_devices_in_the_well_above_stay_on_the_string(case):
    assert main_string(case("rectifier_shared_wells.spice")) == ["VSS", "n1", "n2", "n3", "VOUT"]
    assert gate_nets(case("rectifier_shared_wells.spice")) == {"g2": "n2", "g3": "n3"}
