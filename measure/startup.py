"""Start-up of the whole circuit: time to power-good, how low PG stays until then, the load release and the unloaded storage.

t_pg runs from RF on to the first assertion after RF on. pg_low is the highest PG
between RF on and the last time PG was at or below 0.1 V ahead of assertion. A run
fails when PG falls back by more than 50 mV on its way from there to assertion, or
takes longer than 0.5 us from 0.2 V to assertion, because a PG that lingers above
0.2 V already half opens the load switch. When the bench takes the load off by a timer
that PG starts, the gap is read just before the release and the storage after it is
judged as unloaded.
"""

import argparse
import sys

import numpy as np

from measure.trip import PG_LOW_LEVEL, assertion_margin
from measure.unloaded import unloaded
from measure.waveform import WaveformError, crossings, emit, read_table, value_at

PG_QUIET_LEVEL = 0.1
FALLBACK_LIMIT = 0.05
EDGE_LIMIT = 0.5e-6
RELEASE_LEVEL = 3.0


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


def load_release(time, vstor, vload, asserted, released=None):
    """Return (highest VLOAD before assertion, VSTOR minus VLOAD at the last sample before `released`).

    Without a release time the gap is read at the end of the run.
    """
    before = time < asserted
    if not np.any(before) or time[-1] <= asserted:
        raise WaveformError("the run does not reach past the assertion")
    last = len(time) - 1 if released is None else int(np.searchsorted(time, released)) - 1
    if time[last] <= asserted:
        raise WaveformError("the load is released before power-good asserts")
    return float(np.max(vload[before])), float(vstor[last] - vload[last])


def release_time(time, timer, level=RELEASE_LEVEL):
    """When the bench's timer takes the load off VLOAD."""
    rises = crossings(time, timer, level, rising=True)
    if len(rises) == 0:
        raise WaveformError(f"the load-release timer never reaches {level:g} V, so VLOAD is never left open")
    return float(rises[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata table with columns time, v(vstor), v(pg) and optionally v(vload)")
    parser.add_argument("--rf-on", type=float, required=True, help="time at which RF starts, s")
    parser.add_argument("--vstor", default="v(vstor)")
    parser.add_argument("--pg", default="v(pg)")
    parser.add_argument("--vload", help="VLOAD column; prints the load-release figures")
    parser.add_argument("--timer", help="load-release timer column; the load is off once it passes 3 V, and the "
                        "unloaded figures are printed from there on (needs --vload)")
    args = parser.parse_args(argv)
    if args.timer and not args.vload:
        parser.error("--timer needs --vload")
    columns = ["time", args.vstor, args.pg] + [column for column in (args.vload, args.timer) if column]
    try:
        table = read_table(args.waveform, columns)
        time, vstor = table["time"], table[args.vstor]
        t_pg, pg_low, vstor_at_pg, edge_time = startup(time, vstor, table[args.pg], args.rf_on)
        released = release_time(time, table[args.timer]) if args.timer else None
        if args.vload:
            vload_before, vload_gap = load_release(time, vstor, table[args.vload], args.rf_on + t_pg, released)
        if released is not None:
            peak, settled, drift = unloaded(time, vstor, released)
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
    if released is not None:
        emit("t_release_us", 1e6 * (released - args.rf_on))
        emit("vstor_peak_v", peak)
        emit("vstor_settled_v", settled)
        emit("vstor_drift_mv", 1000 * drift)
    return 0


if __name__ == "__main__":
    sys.exit(main())
