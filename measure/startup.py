"""Start-up of the whole circuit: time to power-good, how low PG stays until then, and the load release.

t_pg runs from RF on to the first assertion after RF on. pg_low is the highest PG
between RF on and the last time PG was at or below 0.1 V ahead of assertion. A run
fails when PG falls back by more than 50 mV on its way from there to assertion, or
takes longer than 0.5 us from 0.2 V to assertion, because a PG that lingers above
0.2 V already half opens the load switch.
"""

import argparse
import sys

import numpy as np

from measure.trip import PG_LOW_LEVEL, assertion_margin
from measure.waveform import WaveformError, crossings, emit, read_table, value_at

PG_QUIET_LEVEL = 0.1
FALLBACK_LIMIT = 0.05
EDGE_LIMIT = 0.5e-6


def startup(time, vstor, pg, rf_on):
    """Return (t_pg after rf_on, pg_low, vstor at assertion, PG edge time from 0.2 V to assertion)."""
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
        raise WaveformError(f"PG is never at or below {PG_QUIET_LEVEL} V after RF on before it asserts")
    last_quiet = quiet[-1]
    pg_low = float(np.max(p[: last_quiet + 1]))

    edge = p[last_quiet : np.searchsorted(t, asserted)]
    if len(edge):
        fallback = float(np.max(np.maximum.accumulate(edge) - edge))
        if fallback > FALLBACK_LIMIT:
            raise WaveformError(f"PG falls back by {1000 * fallback:.0f} mV on its way to assertion")

    leaves_low = crossings(t[before], p[before], PG_LOW_LEVEL, rising=True)
    edge_start = leaves_low[-1] if len(leaves_low) else t[0]
    edge_time = asserted - edge_start
    if edge_time > EDGE_LIMIT:
        raise WaveformError(f"PG takes {1e6 * edge_time:.2f} us from {PG_LOW_LEVEL} V to assertion "
                            f"(at most {1e6 * EDGE_LIMIT:.1f} us)")
    return asserted - rf_on, pg_low, value_at(time, vstor, asserted), edge_time


def load_release(time, vstor, vload, asserted):
    """Return (highest VLOAD before assertion, VSTOR minus VLOAD at the end of the run)."""
    before = time < asserted
    if not np.any(before) or time[-1] <= asserted:
        raise WaveformError("the run does not reach past the assertion")
    return float(np.max(vload[before])), float(vstor[-1] - vload[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata table with columns time, v(vstor), v(pg) and optionally v(vload)")
    parser.add_argument("--rf-on", type=float, required=True, help="time at which RF starts, s")
    parser.add_argument("--vstor", default="v(vstor)")
    parser.add_argument("--pg", default="v(pg)")
    parser.add_argument("--vload", help="VLOAD column; prints the load-release figures")
    args = parser.parse_args(argv)
    columns = ["time", args.vstor, args.pg] + ([args.vload] if args.vload else [])
    try:
        table = read_table(args.waveform, columns)
        time = table["time"]
        t_pg, pg_low, vstor_at_pg, edge_time = startup(time, table[args.vstor], table[args.pg], args.rf_on)
        if args.vload:
            vload_before, vload_gap = load_release(time, table[args.vstor], table[args.vload], args.rf_on + t_pg)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    emit("t_pg_us", 1e6 * t_pg)
    emit("pg_low_v", pg_low)
    emit("vstor_at_pg_v", vstor_at_pg)
    emit("pg_edge_us", 1e6 * edge_time)
    if args.vload:
        emit("vload_before_pg_v", vload_before)
        emit("vload_gap_mv", 1000 * vload_gap)
    return 0


if __name__ == "__main__":
    sys.exit(main())
