import pytest

from measure import settling
from measure.waveform import WaveformError, read_table


def test_one_percent_settling(case):
    table = read_table(case("settling_reference.txt"))
    value = settling.settling_time(table["time"], table["v(vref)"], 1e-6, 400e-6)
    # 1 - exp(-t/20us) is within 1 % after 20 us * ln(100) = 92 us
    assert value == pytest.approx(92.1e-6, abs=0.3e-6)


def test_window_that_ends_outside_band_fails(case):
    table = read_table(case("settling_reference.txt"))
    with pytest.raises(WaveformError):
        settling.settling_time(table["time"], -table["v(vref)"], 1e-6, 400e-6)
