import pytest

from measure import trip
from measure.waveform import WaveformError, read_table


def load(case, name):
    table = read_table(case(name))
    return table["time"], table["v(vstor)"], table["v(pg)"]


def test_known_trips(case):
    rising, falling = trip.trips(*load(case, "trip_clean.txt"))
    assert rising == pytest.approx(1.60, abs=3e-3)
    assert falling == pytest.approx(1.40, abs=3e-3)


def test_other_trips_are_not_a_fixed_answer(case):
    rising, falling = trip.trips(*load(case, "trip_other.txt"))
    assert rising == pytest.approx(1.70, abs=3e-3)
    assert falling == pytest.approx(1.55, abs=3e-3)
    assert rising - falling == pytest.approx(0.15, abs=5e-3)


def test_leakage_level_at_ramp_start_is_not_an_assertion(case):
    rising, _ = trip.trips(*load(case, "trip_leakage_start.txt"))
    assert rising == pytest.approx(1.60, abs=3e-3)


def test_clean_ramp_falls_once(case):
    assert len(trip.falls(*load(case, "trip_clean.txt"))) == 1


def test_chatter_counts_every_fall(case):
    time, vstor, pg = load(case, "trip_chatter.txt")
    assert len(trip.falls(time, vstor, pg)) == 3
    _, falling = trip.trips(time, vstor, pg)
    assert falling == pytest.approx(1.40, abs=3e-3)


def test_no_assertion_fails(case):
    with pytest.raises(WaveformError, match="never asserts"):
        trip.trips(*load(case, "trip_never.txt"))


def test_cli_prints_figures(case, capsys):
    assert trip.main([str(case("trip_clean.txt"))]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["vrise_v"]) == pytest.approx(1.60, abs=3e-3)
    assert float(figures["hyst_mv"]) == pytest.approx(200, abs=5)
    assert float(figures["pg_falls"]) == 1


def test_cli_fails_on_garbled_file(case, capsys):
    assert trip.main([str(case("broken_garbled.txt"))]) == 1
    assert "not a number" in capsys.readouterr().err
