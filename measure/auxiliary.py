"""Work of the auxiliaries: the settled chain at -15 and -10 dBm, with them and with a copy that has none.

For main device 5 the bench prints its source-gate drive at the forward and reverse peaks,
the charge that it passes forwards and backwards per RF cycle, and the charge per cycle that
its own auxiliary moves between g5 and n3 in each direction. The copy without auxiliaries
is written by the bench into its run folder, so the product netlist is never changed.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import pce
from measure.gatedrive import charges, drive
from measure.netlist import MOS, NetlistError, gate_nets, logical_lines, main_device, main_string, subcircuit
from measure.rectifier_bench import (LOAD, PROBED_DEVICE, WELLS, BenchError, Chain, available_watts, current_probe,
                                     patch_wells, settled)
from measure.waveform import WaveformError, emit

POWERS = (-15.0, -10.0)


def auxiliary(path, index, name="rectifier"):
    """Fingers [(instance, model)] of the auxiliary of main device `index`: gK to n(K-2), gate on nK."""
    string = main_string(path, name)
    gates = {cathode: gate for gate, cathode in gate_nets(path, name).items()}
    if not 2 <= index < len(string) - 1:
        raise NetlistError(f"{name}: main device {index} has no auxiliary")
    cathode, below = string[index], string[index - 2]
    gate = gates.get(cathode)
    if gate is None:
        raise NetlistError(f"{name}: main device {index} has no gate net of its own")
    _, body = subcircuit(path, name)
    return gate, below, [(instance, model) for instance, nodes, model in body
                         if MOS.search(model) and len(nodes) == 4 and nodes[1] == cathode
                         and {nodes[0], nodes[2]} == {gate, below}]


def without_auxiliaries(path, out, name="rectifier"):
    """Copy of the netlist with every auxiliary left out; returns how many devices were dropped."""
    string = main_string(path, name)
    dropped = set()
    for index in range(2, len(string) - 1):
        try:
            dropped.update(instance.lower() for instance, _ in auxiliary(path, index, name)[2])
        except NetlistError:
            continue
    kept = [line for line in logical_lines(Path(path).read_text()) if line.split()[0].lower() not in dropped]
    Path(out).write_text("\n".join(kept) + "\n")
    return len(dropped)


def figures(result, main, aux):
    """Drive and charges of main device 5 and its auxiliary over the last 200 cycles of a settled run."""
    anode, cathode, main_fingers = main
    gate, below, aux_fingers = aux
    out, nodes = result["out"], result["nodes"]
    time = out["time"]
    voltage = lambda net: nodes[f"v(xdut.{net})"]
    cycles = pce.CYCLES
    found = drive(time, voltage(anode), voltage(cathode), voltage(gate), cycles)
    current = sum(np.abs(out[current_probe(*finger)]) for finger in main_fingers)
    forward, reverse = charges(time, current, voltage(anode), voltage(cathode), cycles)
    found["forward_charge_fc"] = 1e15 * forward
    found["reverse_charge_fc"] = 1e15 * reverse
    found["vout_v"] = result["vout"]
    if aux_fingers:
        current = sum(np.abs(out[current_probe(*finger)]) for finger in aux_fingers)
        down, up = charges(time, current, voltage(gate), voltage(below), cycles)
        # a run with no reverse current sums to -0.0
        found["aux_down_charge_fc"] = 1e15 * down + 0.0
        found["aux_up_charge_fc"] = 1e15 * up + 0.0
    return found


def bench(folder, well_list=WELLS):
    netlist = os.environ["SIGNOFF_NETLIST"]
    string, gates = main_string(netlist), gate_nets(netlist)
    main = main_device(netlist, PROBED_DEVICE)
    aux = auxiliary(netlist, PROBED_DEVICE)
    if not aux[2]:
        raise BenchError(f"main device {PROBED_DEVICE} has no auxiliary in {netlist}")
    bare = folder / "rectifier_without_auxiliaries.spice"
    if without_auxiliaries(netlist, bare) == 0:
        raise BenchError("no auxiliary found to leave out")

    cases = []
    for label, source, aux_case in (("with", netlist, aux), ("without", str(bare), aux[:2] + ([],))):
        patched, wells = patch_wells(folder / label, source, well_list)
        probes = [current_probe(*finger) for finger in main[2] + aux_case[2]]
        chain = Chain(str(patched), wells, probes=probes)
        cases += [(label, dbm, chain, aux_case) for dbm in POWERS]

    def run(case):
        label, dbm, chain, aux_case = case
        guess = np.sqrt(0.15 * available_watts(dbm) * LOAD)
        result = settled(folder / label / f"{dbm:g}dBm", dbm, string, gates, guess, chain)
        return figures(result, main, aux_case)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, cases))
    for (label, dbm, _, _), found in zip(cases, results):
        tag = f"{label}_{-dbm:g}dbm"
        for name, value in found.items():
            emit(f"{name}_{tag}", value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wells", default=str(WELLS), help="well list written by layout/rectifier.py")
    args = parser.parse_args(argv)
    try:
        bench(Path(os.environ["SIGNOFF_DIR"]), args.wells)
    except KeyError as error:
        print(f"auxiliary: {error} is not set; run it from signoff", file=sys.stderr)
        return 2
    except (BenchError, NetlistError, WaveformError) as error:
        print(f"auxiliary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
