"""Settling time of a node after a supply step: until it stays within a band of its final value."""

import argparse
import sys

import numpy as np

from measure.waveform import WaveformError, emit, read_table


def settling_time(time, signal, start, end, band=0.01):
    """Time after start until signal stays within band (relative) of its value at end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"fewer than three samples between {start:g} and {end:g} s")
    t, x = time[inside], signal[inside]
    final = x[-1]
    if final <= 0:
        raise WaveformError(f"final value {final:g} is not positive")
    outside = np.nonzero(np.abs(x - final) > band * final)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise WaveformError("the signal leaves its band at the end of the window")
    return float(t[last + 1] - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--signal", default="v(vref)")
    parser.add_argument("--window", nargs=3, action="append", required=True,
                        metavar=("NAME", "START", "END"), help="figure name and window in s")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.waveform, ["time", args.signal])
        results = [(name, settling_time(table["time"], table[args.signal], float(start), float(end)))
                   for name, start, end in args.window]
    except WaveformError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        emit(name, 1e6 * value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
