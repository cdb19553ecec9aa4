import pytest

from measure.netlist import NetlistError, main_string


def test_string_follows_main_devices_not_auxiliaries(case):
    assert main_string(case("rectifier_small.spice")) == ["VSS", "n1", "n2", "n3", "VOUT"]


def test_missing_subcircuit_fails(case):
    with pytest.raises(NetlistError, match="no subcircuit"):
        main_string(case("rectifier_small.spice"), name="monitor")


def test_missing_file_fails(case):
    with pytest.raises(NetlistError, match="no such netlist"):
        main_string(case("missing.spice"))
