"""Trip found in test mode from the two analog pads, against the normal-mode trip.

The test trip is VSTOR where V(ATB_DIV) rises through V(ATB_REF) for the last time
before the ramp's top, so the unbiased start of the ramp does not count. The
normal-mode trip comes from PG on the slow ramp of the same bench.
"""

import argparse
import sys

import numpy as np

from measure.trip import assertion_margin
from measure.waveform import WaveformError, crossings, emit, read_table, value_at


def test_trip(time, vstor, atb_div, atb_ref):
    top = int(np.argmax(vstor))
    if top == 0:
        raise WaveformError("VSTOR does not ramp up in test mode")
    t, v, difference = time[: top + 1], vstor[: top + 1], (atb_div - atb_ref)[: top + 1]
    if difference[-1] <= 0:
        raise WaveformError("ATB_DIV is still below ATB_REF at the top of the ramp")
    rises = crossings(t, difference, 0.0, rising=True)
    if len(rises) == 0:
        raise WaveformError("ATB_DIV never rises through ATB_REF")
    return value_at(t, v, rises[-1])


def normal_trip(time, vstor, pg):
    top = int(np.argmax(vstor))
    margin = assertion_margin(vstor, pg)[: top + 1]
    if margin[0] > 0:
        raise WaveformError("PG is asserted at the start of the normal-mode ramp")
    rises = crossings(time[: top + 1], margin, 0.0, rising=True)
    if len(rises) == 0:
        raise WaveformError("PG never asserts on the normal-mode ramp")
    return value_at(time, vstor, rises[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata table: time, v(vstor_n), v(pg_n), v(vstor_t), v(atb_div), v(atb_ref)")
    args = parser.parse_args(argv)
    columns = ["time", "v(vstor_n)", "v(pg_n)", "v(vstor_t)", "v(atb_div)", "v(atb_ref)"]
    try:
        table = read_table(args.waveform, columns)
        time = table["time"]
        normal = normal_trip(time, table["v(vstor_n)"], table["v(pg_n)"])
        test = test_trip(time, table["v(vstor_t)"], table["v(atb_div)"], table["v(atb_ref)"])
    except WaveformError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    emit("vtrip_normal_v", normal)
    emit("vtrip_test_v", test)
    emit("dtrip_mv", 1000 * (test - normal))
    return 0


if __name__ == "__main__":
    sys.exit(main())
