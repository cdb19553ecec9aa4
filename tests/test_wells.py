import numpy as np
import pytest

from measure import rectifier_bench as bench
from measure.rectifier_bench import BenchError

NETLIST = """* rectifier, extracted
.subckt other A B
R1 A B 1k
.ends other
.subckt rectifier RF VOUT VSS
X0 n1 RF cap_cmim l=26u w=26u
.ends rectifier
"""


def test_well_lines_go_inside_the_rectifier(tmp_path, case):
    (tmp_path / "net.spice").write_text(NETLIST)
    wells = bench.well_lines(case("wells_two.spice"))
    assert [line.split()[0] for line in wells] == ["XWn1_1", "XWn2_1"]
    lines = bench.with_wells(tmp_path / "net.spice", wells).splitlines()
    assert lines.index(wells[0]) == lines.index(".ends rectifier") - 2
    assert lines.index(wells[0]) > lines.index(".subckt rectifier RF VOUT VSS")


def test_missing_empty_or_garbled_well_list_fails(case):
    with pytest.raises(BenchError, match="no well list"):
        bench.well_lines(case("wells_absent.spice"))
    with pytest.raises(BenchError, match="lists no well"):
        bench.well_lines(case("wells_empty.spice"))
    with pytest.raises(BenchError, match="not a well junction: 'XWn2_1 n2 VSS cap_cmim"):
        bench.well_lines(case("wells_not_junction.spice"))


@pytest.mark.parametrize("bench_name", ["pce", "sens"])
@pytest.mark.parametrize("wells, message", [
    ("wells_absent.spice", "no well list; build the layout first"),
    ("wells_empty.spice", "lists no well"),
    ("wells_not_junction.spice", "not a well junction"),
])
def test_bench_refuses_a_bad_well_list(bench_name, wells, message, case, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(case("rectifier_fingers.spice")))

    def no_simulation(folder, text):
        raise AssertionError("the bench simulated without its wells")

    monkeypatch.setattr(bench, "simulate", no_simulation)
    assert bench.main([bench_name, "--wells", str(case(wells))]) == 1
    assert message in capsys.readouterr().err


def test_netlist_without_the_rectifier_fails(tmp_path):
    (tmp_path / "net.spice").write_text(NETLIST.replace("rectifier", "chain"))
    with pytest.raises(BenchError, match="no subcircuit rectifier"):
        bench.with_wells(tmp_path / "net.spice", ["XWn1_1 n1 VSS ddnwpsub w=1u l=1u"])


SHOWMOD = """ Diode models (Junction Diode model)
      model xdut.xwn1_1:doutcapco

        fcs                   {corner}
 Diode models (Junction Diode model)
      model xdut.xwn1_1:doutcapar

        fcs                   {area}
"""


def test_sidewall_mend_is_checked():
    bench.check_sidewall_fix(SHOWMOD.format(corner=0.9, area=0.9))
    with pytest.raises(BenchError, match="not set"):
        bench.check_sidewall_fix(SHOWMOD.format(corner=0.9, area=0))
    with pytest.raises(BenchError, match="printed 0"):
        bench.check_sidewall_fix("Circuit: * rectifier\n")


def test_sidewall_fix_alters_every_well(case):
    wells = bench.well_lines(case("wells_two.spice"))
    lines = bench.sidewall_fix(wells).splitlines()
    assert sum(line.startswith("altermod xdut.xwn2_1:") for line in lines) == 2
    assert lines[-1] == "showmod d.xdut.xwn1_1.doutcaparea : fcs"


def test_well_forward_past_the_model_fails(case):
    wells = bench.well_lines(case("wells_two.spice"))
    good = {"v(xdut.n1)": np.array([0.2, -0.35, 0.6]), "v(xdut.n2)": np.array([0.4, 0.41])}
    bench.check_forward(good, wells)
    bad = dict(good, **{"v(xdut.n1)": np.array([0.2, -0.47])})
    with pytest.raises(BenchError, match="well of n1"):
        bench.check_forward(bad, wells)
    with pytest.raises(BenchError, match="no net"):
        bench.check_forward({"v(xdut.n1)": np.array([0.2])}, wells)


def test_wells_on_unsaved_nets_are_saved():
    wells = ["XWa_1 quiet VSS ddnwpsub w=1u l=1u", "XWb_1 n1 VSS ddnwpsub w=1u l=1u",
             "XWc_1 RF VSS ddnwpsub w=1u l=1u", "XWd_1 VOUT VSS ddnwpsub w=1u l=1u"]
    chain = bench.Chain("net.spice", wells)
    assert chain.nets({"n1": 0.2, "vout": 2.0}) == ["quiet"]
