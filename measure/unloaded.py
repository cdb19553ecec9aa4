"""Unloaded storage held by the limiter: peak and settled VSTOR after RF on.

The peak is the highest VSTOR after RF on. The settled value is the mean VSTOR over the
last window when it lies within the drift limit of the window before it. Otherwise VSTOR
is still relaxing towards the limiter's level with the storage's time constant of a few
microseconds, so an exponential is fitted to the window means past the steepest step after
their last turn, and
its final value counts as settled when the last mean lies within the tail limit of it. A
rise that ends at that final value peaks there.
"""

import argparse
import sys

import numpy as np

from measure.pce import extrapolate
from measure.waveform import WaveformError, emit, read_table

WINDOW = 2e-6
DRIFT_LIMIT = 3e-3
FIT_WINDOW = 0.5e-6
TAIL_LIMIT = 20e-3


def window_mean(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:g} and {end:g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def fitted_final(time, vstor, rf_on, window=FIT_WINDOW, tail_limit=TAIL_LIMIT):
    """Final value of the exponential tail after the last turn of the window means."""
    edges = np.arange(time[-1], rf_on, -window)[::-1]
    means = np.array([window_mean(time, vstor, start, end) for start, end in zip(edges[:-1], edges[1:])])
    centres = (edges[:-1] + edges[1:]) / 2
    steps = np.diff(means)
    turns = np.nonzero(np.sign(steps[1:]) * np.sign(steps[:-1]) < 0)[0]
    after_turn = turns[-1] + 1 if len(turns) else 0
    # the rise speeds up before it slows down, so only windows past its steepest step relax exponentially
    start = after_turn + int(np.argmax(np.abs(steps[after_turn:]))) + 1
    final, _, _ = extrapolate(centres[start:], means[start:], span_limit=2.0)
    tail = final - means[-1]
    if abs(tail) > tail_limit:
        raise WaveformError(f"VSTOR still moves: the fitted tail ends {1000 * tail:.1f} mV from the last window")
    return final


def unloaded(time, vstor, rf_on, window=WINDOW, drift_limit=DRIFT_LIMIT):
    """Return (peak after rf_on, settled value, drift between the last two windows)."""
    if rf_on <= time[0] or rf_on >= time[-1]:
        raise WaveformError(f"RF-on time {rf_on:g} s lies outside the waveform")
    end = time[-1]
    if end - 2 * window < rf_on:
        raise WaveformError(f"the run ends {1e6 * (end - rf_on):.2f} us after RF on, shorter than two windows")

    peak = float(np.max(vstor[time >= rf_on]))
    settled = window_mean(time, vstor, end - window, end)
    drift = settled - window_mean(time, vstor, end - 2 * window, end - window)
    if abs(drift) > drift_limit:
        settled = fitted_final(time, vstor, rf_on)
        peak = max(peak, settled)
    return peak, settled, drift


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata table with columns time and v(vstor)")
    parser.add_argument("--rf-on", type=float, required=True, help="time at which RF starts, s")
    parser.add_argument("--vstor", default="v(vstor)")
    parser.add_argument("--window", type=float, default=WINDOW, help="averaging window, s")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.waveform, ["time", args.vstor])
        peak, settled, drift = unloaded(table["time"], table[args.vstor], args.rf_on, args.window)
    except WaveformError as error:
        print(f"unloaded: {error}", file=sys.stderr)
        return 1
    emit("vstor_peak_v", peak)
    emit("vstor_settled_v", settled)
    emit("vstor_drift_mv", 1000 * drift)
    return 0


if __name__ == "__main__":
    sys.exit(main())
