"""Settled output power of the rectifier from a short transient.

The output relaxes with a time constant of microseconds, much longer than the
200-cycle averaging window, so we fit an exponential to the 200-cycle means of
V(VOUT)^2 and compare the last mean with its extrapolated final value.
"""

import numpy as np
from scipy.optimize import curve_fit

from measure.waveform import WaveformError

CYCLES = 200
SETTLED_GAP = 0.0025


def window_means(time, signal, period, cycles=CYCLES):
    """Means over back-to-back windows of `cycles` periods, counted back from the end."""
    width = cycles * period
    count = int((time[-1] - time[0]) // width)
    if count < 1:
        raise WaveformError(f"run of {time[-1] - time[0]:g} s is shorter than one {cycles}-cycle window")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    edges = time[-1] - width * np.arange(count, -1, -1)
    area = np.interp(edges, time, integral)
    return (edges[:-1] + edges[1:]) / 2, np.diff(area) / width


def extrapolate(centres, means, tau=None, span_limit=50.0):
    """Fit means = final + a*exp(-(t - t_last)/tau); return (final, tau, rms residual).

    With tau given, only final and a are fitted, by linear least squares. A short
    run sees too little of a slow tail to find tau itself, so it borrows the tau
    of a longer run.
    """
    if len(means) < 4:
        raise WaveformError(f"{len(means)} windows are too few to fit the settling")
    t = centres - centres[-1]

    def model(x, final, amplitude, time_constant):
        return final + amplitude * np.exp(-x / time_constant)

    if tau is not None:
        parameters = (*linear_fit(t, means, tau), tau)
    else:
        span = centres[-1] - centres[0]
        step = centres[1] - centres[0]
        slope = (means[-1] - means[-2]) / step
        guess = (means[-1] + slope * span, -slope * span, span)
        bounds = ([-np.inf, -np.inf, step / 4], [np.inf, np.inf, span_limit * span])
        try:
            parameters, _ = curve_fit(model, t, means, p0=guess, bounds=bounds, maxfev=20000)
        except (RuntimeError, ValueError) as error:
            raise WaveformError(f"settling fit failed: {error}") from None
    final, amplitude, time_constant = parameters
    if not np.all(np.isfinite(parameters)) or final <= 0:
        raise WaveformError(f"settling fit gave no usable final value ({final:g})")
    residual = float(np.sqrt(np.mean((model(t, *parameters) - means) ** 2)))
    return float(final), float(time_constant), residual


def linear_fit(t, means, tau):
    """Final value and amplitude of means = final + a*exp(-t/tau) for a known tau."""
    basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
    (final, amplitude), *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(final), float(amplitude)


def settled_gap(means, final):
    """Relative distance of the last window mean from the extrapolated final value."""
    return abs(means[-1] - final) / final


def fundamental(time, signal, frequency, cycles=CYCLES):
    """Complex amplitude at `frequency` over the last `cycles` periods."""
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise WaveformError("run is shorter than the Fourier window")
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    x = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return 2 * np.trapezoid(x * np.exp(-2j * np.pi * frequency * t), t) / (t[-1] - t[0])


def window_mean(time, signal, period, cycles=CYCLES):
    """Mean of `signal` over the last `cycles` periods, the window's start interpolated."""
    start = time[-1] - cycles * period
    if start < time[0]:
        raise WaveformError("run is shorter than the averaging window")
    inside = time > start
    t = np.concatenate(([start], time[inside]))
    x = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.trapezoid(x, t) / (t[-1] - t[0]))


def loss_split(output, rf_power, inductor_power, available):
    """Shares of the available power in percent, and the chain's own efficiency.

    The series C and the pad are lossless, so what reaches neither the RF pin nor the
    inductor's resistance was reflected to the source.
    """
    if rf_power <= 0:
        raise WaveformError(f"the RF pin takes {rf_power:g} W, so the chain's efficiency has no meaning")
    if inductor_power < 0:
        raise WaveformError(f"the inductor's resistance takes {inductor_power:g} W")
    rf_pct = 100 * rf_power / available
    inductor_pct = 100 * inductor_power / available
    return {
        "p_rf_pct": rf_pct,
        "chain_eff_pct": 100 * output / rf_power,
        "inductor_pct": inductor_pct,
        "reflected_pct": 100 - rf_pct - inductor_pct,
    }


def shunt_rc(voltage, current, frequency):
    """Parallel R and C that draw `current` (complex) at `voltage` (complex)."""
    admittance = current / voltage
    if admittance.real <= 0:
        raise WaveformError("the RF pin draws no real power")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency)


def pce_percent(mean_square, load, available):
    """PCE in percent from mean(V^2) across `load` and the available source power."""
    return 100 * mean_square / load / available
