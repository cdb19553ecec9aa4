import numpy as np
import pytest

from measure import rfload
from measure.waveform import WaveformError

F = 915e6
PERIOD = 1 / F


def pin(resistance, capacitance, cycles=20, amplitude=0.478, steps=80):
    """V(RF) and I(RF) of a parallel R and C driven by a sine."""
    time = np.arange(cycles * steps + 1) * PERIOD / steps
    voltage = amplitude * np.sin(2 * np.pi * F * time)
    current = voltage / resistance + capacitance * amplitude * 2 * np.pi * F * np.cos(2 * np.pi * F * time)
    return time, voltage, current


def test_known_shunt_gives_rp_cp_with_the_pad_and_loaded_q():
    time, voltage, current = pin(7.75e3, 354e-15)
    vout = 2.27 + 0.01 * np.sin(2 * np.pi * F * time)
    figures = rfload.load_figures(time, voltage, current, vout)
    assert figures["rp_kohm"] == pytest.approx(7.75, rel=1e-3)
    assert figures["cp_ff"] == pytest.approx(404, rel=1e-3)
    assert figures["vout_v"] == pytest.approx(2.27, abs=1e-4)
    # 2 pi 915 MHz * 7.75 k * 404 fF
    assert figures["loaded_q"] == pytest.approx(18.0, rel=2e-3)


def test_only_the_last_ten_cycles_count():
    early = pin(3e3, 600e-15, cycles=10)
    late = pin(24.7e3, 516e-15, cycles=10)
    time = np.concatenate([early[0], late[0][1:] + early[0][-1]])
    voltage = np.concatenate([early[1], late[1][1:]])
    current = np.concatenate([early[2], late[2][1:]])
    figures = rfload.load_figures(time, voltage, current, np.ones_like(time))
    assert figures["rp_kohm"] == pytest.approx(24.7, rel=2e-3)
    assert figures["cp_ff"] == pytest.approx(566, rel=2e-3)


def test_reversed_current_fails():
    time, voltage, current = pin(7.75e3, 354e-15)
    with pytest.raises(WaveformError, match="no real power"):
        rfload.load_figures(time, voltage, -current, np.ones_like(time))


def test_run_shorter_than_ten_cycles_fails():
    time, voltage, current = pin(7.75e3, 354e-15, cycles=8)
    with pytest.raises(WaveformError, match="shorter"):
        rfload.load_figures(time, voltage, current, np.ones_like(time))
