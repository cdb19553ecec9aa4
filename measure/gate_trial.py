"""Settled PCE of an edited rectifier netlist at one corner, and the gate-level step test.

The pce mode runs the pce bench's own settling and loss split on the netlist plus the
layout's well junctions. The step mode continues a settled run from its last-window means
at two step counts and compares the mean gK - nK of every gate net over the last window.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure.rectifier_bench as bench
from measure import pce
from measure.netlist import gate_nets, main_device, main_string
from measure.waveform import emit, read_table

HEADERS = Path("/work/scratch")


def screened_levels(path):
    text = Path(path).read_text()
    return {f"g{k}": float(v) for k, v in re.findall(r"g(\d+): level (\S+) V", text) if v != "nan"}


def preset_at_levels(levels, vout=None):
    """First preset with gate nets at their screened levels and, if given, VOUT at `vout`.

    At slow_cold the chain falls from the bench's 2.5 V guess on a tail so slow that a later
    run looks linear and the settling fit fails, so we start it near the corner's own output.
    """
    stock = bench.first_preset

    def first_preset(string, gates, vout_guess):
        preset = stock(string, gates, vout or vout_guess)
        for gate, cathode in gates.items():
            if gate in levels:
                preset[gate] = preset[cathode] + levels[gate]
        return preset
    return first_preset


def preset_from_run(run_folder):
    """First preset at the last-window means of an earlier run of the same chain.

    A restart from window means dips by tens of mV and climbs back over about a microsecond,
    longer than the bench's continuation runs, so we rather give the first run the settled
    state of a neighbouring run and let its own long fit see the recovery.
    """
    def first_preset(string, gates, vout_guess):
        return last_means(Path(run_folder), [node for node in string[1:-1]] + list(gates))
    return first_preset


def last_means(run_folder, nets):
    """Mean of every saved net over the last window of a run."""
    out = read_table(run_folder / "out.txt", ["time", "v(vout)"])
    nodes = read_table(run_folder / "nodes.txt", [f"v(xdut.{net})" for net in nets])
    time = out["time"]
    last = time >= time[-1] - pce.CYCLES * bench.PERIOD
    means = {net: float(np.mean(nodes[f"v(xdut.{net})"][last])) for net in nets}
    means["vout"] = float(np.mean(out["v(vout)"][last]))
    return means


def gate_offsets(run_folder, gates, window_cycles=pce.CYCLES):
    nets = list(gates) + sorted(set(gates.values()) - {"VOUT"})
    nodes = read_table(run_folder / "nodes.txt", [f"v(xdut.{net})" for net in nets])
    time = read_table(run_folder / "out.txt", ["time"])["time"]
    last = time >= time[-1] - window_cycles * bench.PERIOD
    return {gate: float(np.mean(nodes[f"v(xdut.{gate})"][last] - nodes[f"v(xdut.{cathode})"][last]))
            for gate, cathode in gates.items()}


def step_test(folder, settled_run, chain, string, gates, windows, counts=(80, 160)):
    """Continue `settled_run` at each step count; return the offsets of each."""
    nets = [node for node in string[1:-1]] + list(gates)
    preset = last_means(settled_run, nets)
    results = {}
    for count in counts:
        bench.STEPS_PER_CYCLE = count
        run_folder = folder / f"steps{count}"
        bench.simulate(run_folder, bench.deck(-15.0, preset, windows * pce.CYCLES * bench.PERIOD, chain))
        results[count] = gate_offsets(run_folder, gates)
    return results


def check_wells(netlist, wells):
    """Every well must sit on a net of the chain, or its junction floats beside it unseen."""
    nets = set(Path(netlist).read_text().split())
    loose = [net for net in bench.well_nets(wells) if net not in nets]
    if loose:
        sys.exit(f"{netlist}: no net {loose[0]} for its well; rename the nets first (measure.gate_wiring)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["pce", "step"])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--wells", default=str(bench.WELLS))
    parser.add_argument("--board", default="")
    parser.add_argument("--levels", help="gate screen output whose levels preset the gate nets")
    parser.add_argument("--vout", type=float, help="pce mode: first preset of VOUT in V, instead of the bench's guess")
    parser.add_argument("--preset-from", help="pce mode: a run folder whose last-window means preset every net")
    parser.add_argument("--settled", help="step mode: the last run folder of a settled pce run")
    parser.add_argument("--windows", type=int, default=6, help="step mode: length of each continuation")
    parser.add_argument("--steps", type=int, default=160, help="step mode: the finer step count")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_HEADER"] = str(HEADERS / f"header_{args.corner}.spice")
    netlist = str(Path(args.netlist).resolve())
    string, gates = main_string(netlist), gate_nets(netlist)
    patched, wells = bench.patch_wells(folder, netlist, args.wells)
    check_wells(netlist, wells)
    chain = bench.Chain(str(patched), wells, args.board)

    if args.mode == "pce":
        if args.preset_from:
            bench.first_preset = preset_from_run(Path(args.preset_from).resolve())
        elif args.levels or args.vout:
            bench.first_preset = preset_at_levels(screened_levels(args.levels) if args.levels else {}, args.vout)
        bench.pce_bench(folder, string, gates, chain, main_device(netlist, bench.PROBED_DEVICE))
        runs = sorted((folder / "pce").glob("run*"), key=lambda path: int(path.name[3:]))
        for gate, offset in gate_offsets(runs[-1], gates).items():
            print(f"offset_{gate} = {offset:+.4f}")
        return 0

    results = step_test(folder, Path(args.settled).resolve(), chain, string, gates, args.windows, (80, args.steps))
    moves = {gate: results[args.steps][gate] - results[80][gate] for gate in gates}
    for gate in gates:
        print(f"{gate}: {results[80][gate]:+.4f} V at 80, {results[args.steps][gate]:+.4f} V at {args.steps}, "
              f"moved {1e3 * moves[gate]:+.2f} mV")
    emit("step_move_max_mv", 1e3 * max(abs(move) for move in moves.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
