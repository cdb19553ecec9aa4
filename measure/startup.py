"""Start-up of the whole circuit: time to power-good and how low PG stays until then.

t_pg runs from RF on to the first assertion after RF on. pg_low is the highest PG
between RF on and the last time PG was at or below 0.1 V ahead of assertion; a PG
that falls back by more than 50 mV on its way from there to assertion fails.
"""

import argparse
import sys

import numpy as np

from measure.trip import assertion_margin
from measure.waveform import WaveformError, crossings, emit, read_table, value_at

PG_QUIET_LEVEL = 0.1
FALLBACK_LIMIT = 0.05


def startup(time, vstor, pg, rf_on):
    """Return (t_pg after rf_on, pg_low, vstor at assertion)."""
    if rf_on <= time[0] or rf_on >= time[-1]:
        raise WaveformError(f"RF-on time {rf_on:g} s lies outside the waveform")
    after = time >= rf_on
    t, v, p = time[after], vstor[after], pg[after]

    margin = assertion_margin(v, p)
    if margin[0] > 0:
        raise WaveformError("PG is already asserted when RF turns on")
    rises = crossings(t, margin, 0.0, rising=True)
    if len(rises) == 0:
        raise WaveformError("PG never asserts after RF on")
    asserted = rises[0]

    before = t < asserted
    quiet = np.nonzero(before & (p <= PG_QUIET_LEVEL))[0]
    if len(quiet) == 0:
        raise WaveformError(f"PG is never at or below {PG_QUIET_LEVEL} V before it asserts")
    last_quiet = quiet[-1]
    pg_low = float(np.max(p[: last_quiet + 1]))

    edge = p[last_quiet : np.searchsorted(t, asserted)]
    if len(edge):
        fallback = float(np.max(np.maximum.accumulate(edge) - edge))
        if fallback > FALLBACK_LIMIT:
            raise WaveformError(f"PG falls back by {1000 * fallback:.0f} mV on its way to assertion")
    return asserted - rf_on, pg_low, value_at(time, vstor, asserted)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata table with columns time, v(vstor), v(pg)")
    parser.add_argument("--rf-on", type=float, required=True, help="time at which RF starts, s")
    parser.add_argument("--vstor", default="v(vstor)")
    parser.add_argument("--pg", default="v(pg)")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.waveform, ["time", args.vstor, args.pg])
        t_pg, pg_low, vstor_at_pg = startup(table["time"], table[args.vstor], table[args.pg], args.rf_on)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    emit("t_pg_us", 1e6 * t_pg)
    emit("pg_low_v", pg_low)
    emit("vstor_at_pg_v", vstor_at_pg)
    return 0


if __name__ == "__main__":
    sys.exit(main())
