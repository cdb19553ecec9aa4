import pytest

from measure import startup
from measure.waveform import WaveformError, read_table

RF_ON = 10e-6


def run(case, name):
    table = read_table(case(name))
    return startup.startup(table["time"], table["v(vstor)"], table["v(pg)"], RF_ON)


def test_clean_edge_is_not_counted_in_pg_low(case):
    t_pg, pg_low, vstor_at_pg, edge_time = run(case, "startup_clean_edge.txt")
    # the edge's own foot up to 0.1 V counts, its way to VSTOR/2 does not
    assert 0.02 <= pg_low <= 0.1
    # from 0.02 V towards VSTOR over 0.5 us, PG passes VSTOR/2 about 0.25 us after it starts at 15 us
    assert t_pg == pytest.approx(5.25e-6, abs=0.03e-6)
    assert vstor_at_pg == pytest.approx(1.2 + 0.2e6 * t_pg, abs=1e-3)
    # 0.2 V is passed about 0.04 us after the edge starts
    assert edge_time == pytest.approx(0.21e-6, abs=0.03e-6)


def test_slow_edge_fails(case):
    with pytest.raises(WaveformError, match=r"takes 0\.8[0-9] us from 0\.2 V"):
        run(case, "startup_slow_edge.txt")


def test_plateau_above_pg_low_fails(case):
    # PG was last at 0.1 V 2 us after RF on, so pg_low alone would read 0.1 V and pass
    with pytest.raises(WaveformError, match=r"takes 6\.[0-9]+ us from 0\.2 V"):
        run(case, "startup_plateau.txt")


@pytest.mark.parametrize("name", ["startup_excursions_big_first.txt", "startup_excursions_big_last.txt"])
def test_early_excursions_set_pg_low_in_either_order(case, name):
    _, pg_low, _, _ = run(case, name)
    assert pg_low == pytest.approx(0.15, abs=2e-3)


def test_edge_that_falls_back_fails(case):
    with pytest.raises(WaveformError, match="falls back by (9[0-9]|10[0-9]) mV"):
        run(case, "startup_fallback.txt")


def test_pg_high_at_rf_on_fails(case):
    with pytest.raises(WaveformError, match="already asserted"):
        run(case, "startup_high_at_rf_on.txt")


def test_rf_on_outside_waveform_fails(case):
    table = read_table(case("startup_clean_edge.txt"))
    with pytest.raises(WaveformError, match="outside"):
        startup.startup(table["time"], table["v(vstor)"], table["v(pg)"], 1.0)


@pytest.mark.parametrize("name", ["startup_clean_edge.txt", "startup_clean_edge_swapped.txt"])
def test_load_release_in_either_order(case, name):
    table = read_table(case(name))
    t_pg, *_ = startup.startup(table["time"], table["v(vstor)"], table["v(pg)"], RF_ON)
    before, gap = startup.load_release(table["time"], table["v(vstor)"], table["v(vload)"], RF_ON + t_pg)
    assert before == pytest.approx(0.06, abs=1e-6)
    assert gap == pytest.approx(0.02, abs=1e-6)


def test_load_release_needs_a_run_past_assertion(case):
    table = read_table(case("startup_clean_edge.txt"))
    with pytest.raises(WaveformError, match="past the assertion"):
        startup.load_release(table["time"], table["v(vstor)"], table["v(vload)"], table["time"][-1] + 1e-6)


def test_cli(case, capsys):
    assert startup.main([str(case("startup_clean_edge.txt")), "--rf-on", "10e-6", "--vload", "v(vload)"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_pg_us"]) == pytest.approx(5.25, abs=0.03)
    assert float(figures["vload_before_pg_v"]) == pytest.approx(0.06, abs=1e-4)
    assert float(figures["vload_gap_mv"]) == pytest.approx(20, abs=0.01)
    # a VLOAD column that is not there, and a truncated file, both fail
    assert startup.main([str(case("startup_slow_edge.txt")), "--rf-on", "10e-6", "--vload", "v(vload)"]) == 1
    assert startup.main([str(case("broken_truncated.txt")), "--rf-on", "10e-6"]) == 1


def test_release_gap_and_unloaded_storage(case, capsys):
    assert startup.main([str(case("startup_release.txt")), "--rf-on", "10e-6", "--vload", "v(vload)",
                         "--timer", "v(timer)"]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    # PG passes 1.0 V about 0.29 us into its 15 us edge, and the load comes off 3 us later
    assert figures["t_release_us"] == pytest.approx(8.29, abs=0.02)
    # the gap is read while the load is still on, not at the end of the run where it is zero
    assert figures["vload_gap_mv"] == pytest.approx(20, abs=0.1)
    assert figures["vstor_peak_v"] == pytest.approx(2.9, abs=2e-3)
    assert figures["vstor_settled_v"] == pytest.approx(2.75, abs=1e-3)


def test_release_that_never_comes_fails(case, capsys):
    assert startup.main([str(case("startup_no_release.txt")), "--rf-on", "10e-6", "--vload", "v(vload)",
                         "--timer", "v(timer)"]) == 1
    assert "never reaches 3 V" in capsys.readouterr().err


def test_release_before_assertion_fails(case):
    table = read_table(case("startup_release.txt"))
    with pytest.raises(WaveformError, match="released before power-good asserts"):
        startup.load_release(table["time"], table["v(vstor)"], table["v(vload)"], 15.3e-6, 15.0e-6)
