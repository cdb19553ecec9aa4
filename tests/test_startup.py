import pytest

from measure import startup
from measure.waveform import WaveformError, read_table

RF_ON = 10e-6


def run(case, name):
    table = read_table(case(name))
    return startup.startup(table["time"], table["v(vstor)"], table["v(pg)"], RF_ON)


def test_slow_clean_edge_is_not_counted_in_pg_low(case):
    t_pg, pg_low, vstor_at_pg = run(case, "startup_slow_edge.txt")
    # the edge's own foot up to 0.1 V counts, its way to VSTOR/2 does not
    assert 0.02 <= pg_low <= 0.1
    # the edge from 0.02 V towards VSTOR passes VSTOR/2 about 1 us after it starts at 15 us
    assert t_pg == pytest.approx(6.0e-6, abs=0.15e-6)
    assert vstor_at_pg == pytest.approx(1.2 + 0.2e6 * t_pg, abs=1e-3)


@pytest.mark.parametrize("name", ["startup_excursions_big_first.txt", "startup_excursions_big_last.txt"])
def test_early_excursions_set_pg_low_in_either_order(case, name):
    _, pg_low, _ = run(case, name)
    assert pg_low == pytest.approx(0.15, abs=2e-3)


def test_edge_that_falls_back_fails(case):
    with pytest.raises(WaveformError, match="falls back by (9[0-9]|10[0-9]) mV"):
        run(case, "startup_fallback.txt")


def test_pg_high_at_rf_on_fails(case):
    with pytest.raises(WaveformError, match="already asserted"):
        run(case, "startup_high_at_rf_on.txt")


def test_rf_on_outside_waveform_fails(case):
    table = read_table(case("startup_slow_edge.txt"))
    with pytest.raises(WaveformError, match="outside"):
        startup.startup(table["time"], table["v(vstor)"], table["v(pg)"], 1.0)


def test_cli(case, capsys):
    assert startup.main([str(case("startup_slow_edge.txt")), "--rf-on", "10e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_pg_us"]) == pytest.approx(6.0, abs=0.15)
    assert startup.main([str(case("broken_truncated.txt")), "--rf-on", "10e-6"]) == 1
