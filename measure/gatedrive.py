"""Source-gate drive of one compensated main device at its forward and reverse peaks."""

import argparse
import sys

import numpy as np

from measure.waveform import WaveformError, emit, read_table

F_RF = 915e6


def peaks(time, signal, cycles):
    """Indices of the largest sample in each of the last `cycles` RF periods."""
    period = 1 / F_RF
    start = time[-1] - cycles * period
    if start < time[0]:
        raise WaveformError(f"run is shorter than {cycles} RF cycles")
    edges = start + period * np.arange(cycles + 1)
    found = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((time >= low) & (time < high))[0]
        if len(inside) < 8:
            raise WaveformError(f"fewer than eight samples in the RF cycle at {low:g} s")
        found.append(inside[np.argmax(signal[inside])])
    return np.array(found)


def charges(time, current, anode, cathode, cycles=20):
    """Mean charge per RF cycle carried forwards (anode to cathode) and backwards.

    The kit's PSP reports the channel current without its direction, so the sign is
    taken from the voltage across the channel.
    """
    start = time[-1] - cycles / F_RF
    if start < time[0]:
        raise WaveformError(f"run is shorter than {cycles} RF cycles")
    inside = time >= start
    t = time[inside]
    i = np.abs(current[inside]) * np.sign(anode[inside] - cathode[inside])
    forward = np.trapezoid(np.clip(i, 0, None), t) / cycles
    reverse = -np.trapezoid(np.clip(i, None, 0), t) / cycles
    return forward, reverse


def drive(time, anode, cathode, gate, cycles=20):
    """Mean drive at the forward peaks (anode highest above cathode) and reverse peaks.

    The source is the anode at the forward peak and the cathode at the reverse peak.
    A diode-connected device has its gate on the cathode, so its compensation and its
    reverse source-gate voltage are both 0 V.
    """
    forward = peaks(time, anode - cathode, cycles)
    reverse = peaks(time, cathode - anode, cycles)
    return {
        "vsg_forward_v": float(np.mean(anode[forward] - gate[forward])),
        "vsg_forward_diode_v": float(np.mean(anode[forward] - cathode[forward])),
        "compensation_forward_v": float(np.mean(cathode[forward] - gate[forward])),
        "vsg_reverse_v": float(np.mean(cathode[reverse] - gate[reverse])),
        "vsd_reverse_v": float(np.mean(cathode[reverse] - anode[reverse])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--anode", required=True)
    parser.add_argument("--cathode", required=True)
    parser.add_argument("--gate", required=True)
    parser.add_argument("--current", required=True, help="channel current of the device, either sign")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.waveform, ["time", args.anode, args.cathode, args.gate, args.current])
        figures = drive(table["time"], table[args.anode], table[args.cathode], table[args.gate])
        forward, reverse = charges(table["time"], table[args.current], table[args.anode], table[args.cathode])
        figures["forward_charge_fc"] = 1e15 * forward
        figures["reverse_charge_fc"] = 1e15 * reverse
    except WaveformError as error:
        print(f"gatedrive: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
