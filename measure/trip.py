"""Rising and falling trip of power-good on a storage ramp.

PG is asserted while V(PG) > max(0.2 V, V(VSTOR)/2). The rising trip is VSTOR at
the first assertion before the ramp's top; the falling trip is VSTOR at the last
de-assertion after it. Every de-assertion after the top is counted, so a PG that
chatters at the falling trip shows more than one.
"""

import argparse
import sys

import numpy as np

from measure.waveform import WaveformError, crossings, emit, read_table, value_at

PG_LOW_LEVEL = 0.2


def assertion_margin(vstor, pg):
    return pg - np.maximum(PG_LOW_LEVEL, vstor / 2)


def falls(time, vstor, pg):
    """Times of every PG de-assertion after the ramp's top."""
    top = int(np.argmax(vstor))
    down = slice(top, len(time))
    return crossings(time[down], assertion_margin(vstor, pg)[down], 0.0, rising=False)


def trips(time, vstor, pg):
    """Return (rising trip, falling trip) in volts of VSTOR."""
    top = int(np.argmax(vstor))
    if top == 0 or top == len(vstor) - 1:
        raise WaveformError("VSTOR does not ramp up and back down")
    margin = assertion_margin(vstor, pg)

    up = slice(0, top + 1)
    rises = crossings(time[up], margin[up], 0.0, rising=True)
    if margin[0] > 0:
        raise WaveformError("PG is asserted at the start of the ramp")
    if len(rises) == 0:
        raise WaveformError("PG never asserts on the rising ramp")
    rising = value_at(time, vstor, rises[0])

    if margin[-1] > 0:
        raise WaveformError("PG is still asserted at the end of the falling ramp")
    down_crossings = falls(time, vstor, pg)
    if len(down_crossings) == 0:
        raise WaveformError("PG never de-asserts on the falling ramp")
    falling = value_at(time, vstor, down_crossings[-1])
    return rising, falling


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata table with columns time, v(vstor), v(pg)")
    parser.add_argument("--vstor", default="v(vstor)")
    parser.add_argument("--pg", default="v(pg)")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.waveform, ["time", args.vstor, args.pg])
        rising, falling = trips(table["time"], table[args.vstor], table[args.pg])
        fall_count = len(falls(table["time"], table[args.vstor], table[args.pg]))
    except WaveformError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    emit("vrise_v", rising)
    emit("vfall_v", falling)
    emit("hyst_mv", 1000 * (rising - falling))
    emit("pg_falls", fall_count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
