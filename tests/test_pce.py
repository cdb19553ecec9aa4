import numpy as np
import pytest

from measure import pce
from measure.waveform import WaveformError, read_table

PERIOD = 1 / 915e6


def means_of(case, name):
    table = read_table(case(name))
    return pce.window_means(table["time"], table["v(vout)"] ** 2, PERIOD)


def test_far_preset_passes_a_window_check_but_not_the_fit(case):
    centres, means = means_of(case, "pce_preset_far.txt")
    assert len(means) == 6
    assert abs(means[-1] - means[-2]) / means[-1] < 0.005
    final, _, _ = pce.extrapolate(centres, means)
    assert pce.settled_gap(means, final) > pce.SETTLED_GAP
    assert final > means[-1]


def test_near_preset_extrapolates_to_the_settled_power(case):
    centres, means = means_of(case, "pce_preset_near.txt")
    final, tau, residual = pce.extrapolate(centres, means)
    # settles to 2.0 V, so mean(V^2) goes to 4.0 V^2 plus the ripple's 0.0002
    assert final == pytest.approx(4.0002, rel=5e-4)
    assert tau == pytest.approx(1e-6, rel=0.2)
    assert pce.settled_gap(means, final) < pce.SETTLED_GAP
    assert residual < 1e-5


def test_flat_output_is_settled():
    time = np.linspace(0, 1400 * PERIOD, 14001)
    signal = 2.0 + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    centres, means = pce.window_means(time, signal ** 2, PERIOD)
    final, _, _ = pce.extrapolate(centres, means)
    assert pce.settled_gap(means, final) < 1e-4


def test_too_few_windows_fail():
    time = np.linspace(0, 500 * PERIOD, 5001)
    with pytest.raises(WaveformError, match="too few"):
        pce.extrapolate(*pce.window_means(time, np.ones_like(time), PERIOD))


def test_shunt_rc_from_the_fundamental(case):
    table = read_table(case("pce_rf_pin.txt"))
    voltage = pce.fundamental(table["time"], table["v(rf)"], 915e6)
    current = pce.fundamental(table["time"], table["i(vsense)"], 915e6)
    resistance, capacitance = pce.shunt_rc(voltage, current, 915e6)
    assert abs(voltage) == pytest.approx(1.0, rel=1e-3)
    assert resistance == pytest.approx(10e3, rel=0.01)
    assert capacitance == pytest.approx(0.5e-12, rel=0.01)


def test_shunt_rc_sign_of_current_matters(case):
    table = read_table(case("pce_rf_pin.txt"))
    voltage = pce.fundamental(table["time"], table["v(rf)"], 915e6)
    current = pce.fundamental(table["time"], table["i(vsense)"], 915e6)
    with pytest.raises(WaveformError, match="no real power"):
        pce.shunt_rc(voltage, -current, 915e6)


def test_pce_percent():
    # 2.17 V across 1 Mohm from -15 dBm is 14.9 %
    assert pce.pce_percent(2.17 ** 2, 1e6, 10 ** (-15 / 10) * 1e-3) == pytest.approx(14.89, abs=0.01)


def test_lsection_matches_50_ohm():
    from measure.lsection import input_impedance, match
    cseries, lshunt, share = match(6.58e3, 297e-15)
    z = input_impedance(cseries, lshunt, 6.58e3, 297e-15)
    assert z.real == pytest.approx(50, rel=1e-4)
    assert abs(z.imag) < 0.01
    assert 0.4 < share < 0.9
