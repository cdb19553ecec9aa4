import pytest

from measure import unloaded
from measure.waveform import WaveformError, read_table

RF_ON = 10e-6


def run(case, name):
    table = read_table(case(name))
    return unloaded.unloaded(table["time"], table["v(vstor)"], RF_ON)


@pytest.mark.parametrize("name, peak, settled", [("unloaded_clamp.txt", 2.95, 2.80),
                                                  ("unloaded_clamp_low.txt", 2.70, 2.55)])
def test_peak_and_settled(case, name, peak, settled):
    measured_peak, measured_settled, drift = run(case, name)
    # the ripple adds up to 5 mV to the peak, and the spike before RF on never counts
    assert peak <= measured_peak <= peak + 5.5e-3
    assert measured_settled == pytest.approx(settled, abs=1e-3)
    assert abs(drift) < 1e-3


def test_still_rising_fails(case):
    # a straight rise has steps that never shrink, so it has no final value to extrapolate
    with pytest.raises(WaveformError, match=r"still moves by \+59\.[0-9] mV a window and its steps do not shrink"):
        run(case, "unloaded_rising.txt")


def test_long_tail_fails(case):
    # 8 us earlier the relaxing tail still lies about 60 mV below its final value
    table = read_table(case("unloaded_relaxing.txt"))
    keep = table["time"] <= 22e-6
    with pytest.raises(WaveformError, match=r"the extrapolated tail ends [0-9]+\.[0-9] mV"):
        unloaded.unloaded(table["time"][keep], table["v(vstor)"][keep], RF_ON)


def test_relaxing_tail_is_extrapolated(case):
    # the last 2 us window lies 12 mV below the final value, and the rise ends there, so it is the peak too
    peak, settled, drift = run(case, "unloaded_relaxing.txt")
    assert settled == pytest.approx(2.69, abs=3e-3)
    assert peak == settled
    assert 3e-3 < drift < 10e-3


def test_run_too_short_fails(case):
    table = read_table(case("unloaded_clamp.txt"))
    with pytest.raises(WaveformError, match="shorter than two windows"):
        unloaded.unloaded(table["time"], table["v(vstor)"], 27e-6)


def test_rf_on_outside_waveform_fails(case):
    table = read_table(case("unloaded_clamp.txt"))
    with pytest.raises(WaveformError, match="outside"):
        unloaded.unloaded(table["time"], table["v(vstor)"], 1.0)


@pytest.mark.parametrize("name", ["broken_truncated.txt", "broken_garbled.txt", "broken_nan.txt",
                                  "broken_header_only.txt"])
def test_broken_input_fails(case, name):
    assert unloaded.main([str(case(name)), "--rf-on", "10e-6"]) == 1


def test_missing_file_fails(tmp_path):
    assert unloaded.main([str(tmp_path / "none.txt"), "--rf-on", "10e-6"]) == 1


def test_cli(case, capsys):
    assert unloaded.main([str(case("unloaded_clamp.txt")), "--rf-on", "10e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vstor_peak_v"]) == pytest.approx(2.95, abs=6e-3)
    assert float(figures["vstor_settled_v"]) == pytest.approx(2.80, abs=1e-3)
