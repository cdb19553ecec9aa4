import pytest

from measure import testmode
from measure.waveform import WaveformError, read_table


def trips(case, name):
    table = read_table(case(name))
    normal = testmode.normal_trip(table["time"], table["v(vstor_n)"], table["v(pg_n)"])
    test = testmode.test_trip(table["time"], table["v(vstor_t)"], table["v(atb_div)"], table["v(atb_ref)"])
    return normal, test


def test_late_test_trip_is_positive(case):
    normal, test = trips(case, "testmode_late.txt")
    assert normal == pytest.approx(1.600, abs=2e-3)
    assert 1000 * (test - normal) == pytest.approx(10, abs=2)


def test_early_test_trip_is_negative(case):
    normal, test = trips(case, "testmode_early.txt")
    assert 1000 * (test - normal) == pytest.approx(-15, abs=2)


def test_divider_below_reference_at_top_fails(case):
    table = read_table(case("testmode_late.txt"))
    with pytest.raises(WaveformError, match="still below"):
        testmode.test_trip(table["time"], table["v(vstor_t)"], table["v(atb_ref)"], table["v(atb_div)"])


def test_cli(case, capsys):
    assert testmode.main([str(case("testmode_late.txt"))]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dtrip_mv"]) == pytest.approx(10, abs=2)
    assert testmode.main([str(case("trip_clean.txt"))]) == 1
