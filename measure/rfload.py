"""RF load of the drawn rectifier with the n-well junctions that its extraction leaves out."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import pce
from measure.netlist import NetlistError, gate_nets, main_string
from measure.rectifier_bench import (F_RF, LOAD, PAD, PERIOD, WELLS, BenchError, available_watts,
                                     check_forward, check_presets, check_sidewall_fix, first_preset,
                                     patch_wells, run_control, sidewall_fix, simulate)
from measure.waveform import WaveformError, emit, read_table

AMPLITUDE = 0.478
SOURCE_RESISTANCE = 1.0
STOP = 1.5e-6
CYCLES = 10

def deck(netlist, preset, wells):
    return f"""* rectifier RF load, driven at {AMPLITUDE:g} V without the board
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}

VRF drive 0 sin(0 {AMPLITUDE:g} {F_RF:g})
RSOURCE drive rf_source {SOURCE_RESISTANCE:g}
VSENSE rf_source rf 0
Xdut rf vout 0 rectifier
RLOAD vout 0 {LOAD:g}
""" + run_control(preset, STOP, sidewall_fix(wells) + "\n")


def load_figures(time, voltage, current, vout, cycles=CYCLES):
    """Rp, Cp with the pad, output and loaded Q from the last `cycles` RF periods."""
    resistance, capacitance = pce.shunt_rc(pce.fundamental(time, voltage, F_RF, cycles),
                                           pce.fundamental(time, current, F_RF, cycles), F_RF)
    capacitance += PAD
    last = time >= time[-1] - cycles * PERIOD
    return {
        "rp_kohm": resistance / 1e3,
        "cp_ff": capacitance * 1e15,
        "vout_v": float(np.mean(vout[last])),
        "loaded_q": 2 * np.pi * F_RF * resistance * capacitance,
    }


def run(folder, netlist, well_list):
    string = main_string(netlist)
    gates = gate_nets(netlist)
    patched, wells = patch_wells(folder, netlist, well_list)
    preset = first_preset(string, gates, np.sqrt(0.2 * available_watts(-15.0) * LOAD))
    simulate(folder / "rfload", deck(patched, preset, wells))
    check_sidewall_fix((folder / "rfload" / "run.log").read_text(errors="replace"))
    try:
        out = read_table(folder / "rfload" / "out.txt", ["time", "v(vout)", "v(rf)", "i(vsense)"])
        nodes = read_table(folder / "rfload" / "nodes.txt")
    except WaveformError as error:
        raise BenchError(str(error)) from None
    first = {node: nodes[f"v(xdut.{node})"][0] for node in preset if node != "vout"}
    first["vout"] = out["v(vout)"][0]
    check_presets(first, preset)
    check_forward(nodes, wells)
    try:
        return load_figures(out["time"], out["v(rf)"], out["i(vsense)"], out["v(vout)"])
    except WaveformError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wells", default=str(WELLS), help="well list written by layout/rectifier.py")
    args = parser.parse_args(argv)
    try:
        figures = run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_NETLIST"], args.wells)
    except KeyError as error:
        print(f"rfload: {error} is not set; run it from signoff", file=sys.stderr)
        return 2
    except (BenchError, NetlistError, WaveformError) as error:
        print(f"rfload: {error}", file=sys.stderr)
        return 1
    for name in ("rp_kohm", "cp_ff", "vout_v", "loaded_q"):
        emit(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
