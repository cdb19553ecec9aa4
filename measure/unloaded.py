"""Unloaded storage held by the limiter: peak and settled VSTOR after RF on.

The peak is the highest VSTOR after RF on. The settled value is the mean VSTOR over the
last window when it lies within the drift limit of the window before it. Otherwise VSTOR
is still relaxing towards its final level, and the last three window means are extrapolated
as a geometric series (Aitken's delta-squared). That extrapolation counts as settled only
when the steps shrink by a steady ratio below 0.8 and the remaining tail lies within the
tail limit. A rise that ends at that final value peaks there.
"""

import argparse
import sys

import numpy as np

from measure.waveform import WaveformError, emit, read_table

WINDOW = 2e-6
DRIFT_LIMIT = 3e-3
TAIL_LIMIT = 20e-3
MAX_RATIO = 0.8


def window_mean(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples between {start:g} and {end:g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def fitted_final(time, vstor, rf_on, window=WINDOW, tail_limit=TAIL_LIMIT):
    """Final value of the last three window means, extrapolated as a geometric series."""
    end = time[-1]
    if end - 3 * window < rf_on:
        raise WaveformError(f"the run ends {1e6 * (end - rf_on):.2f} us after RF on, shorter than three windows")
    means = [window_mean(time, vstor, end - (k + 1) * window, end - k * window) for k in (2, 1, 0)]
    first, second = means[1] - means[0], means[2] - means[1]
    ratio = second / first if first != 0 else np.inf
    if not 0 < ratio < MAX_RATIO:
        raise WaveformError(f"VSTOR still moves by {1000 * second:+.1f} mV a window and its steps do not shrink "
                            f"(ratio {ratio:.2f})")
    tail = second * ratio / (1 - ratio)
    if abs(tail) > tail_limit:
        raise WaveformError(f"VSTOR still moves: the extrapolated tail ends {1000 * tail:.1f} mV from the last window")
    return means[2] + tail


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
