"""RF load of the drawn rectifier with the n-well junctions that its extraction leaves out."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import pce
from measure.netlist import NetlistError, gate_nets, main_string
from measure.rectifier_bench import (F_RF, LOAD, PAD, PERIOD, BenchError, available_watts,
                                     check_presets, first_preset, run_control, simulate)
from measure.waveform import WaveformError, emit, read_table

ROOT = Path(__file__).resolve().parents[1]
WELLS = ROOT / "build" / "gds" / "rectifier_wells.spice"
AMPLITUDE = 0.478
SOURCE_RESISTANCE = 1.0
STOP = 1.5e-6
CYCLES = 10

# Past fcs*php of forward bias ngspice charges a diode's sidewall with the F1 of its area term, so
# the kit's junction model jumps by about 2 fC at 0.255 V (corner term) and 0.319 V (area term), and
# the well of n1 swings 0.35 V forward. We move the sidewall linearization of both terms to 0.9 of
# php, which leaves the depletion charge below that point as it was and pushes the jumps out.
SIDEWALL_FC = 0.9
SIDEWALL_MODELS = ("doutcapcorner", "doutcaparea")
FORWARD_LIMIT = SIDEWALL_FC * 0.51


def well_lines(path):
    """The ddnwpsub instances of the layout's well list; a list without any is refused."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no well list; build the layout first (make layout)")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    bad = [line for line in lines if not re.match(r"^X\S+\s+\S+\s+VSS\s+ddnwpsub\s", line, re.IGNORECASE)]
    if bad:
        raise BenchError(f"{path}: not a well junction: {bad[0]!r}")
    if not lines:
        raise BenchError(f"{path}: lists no well")
    return lines


def with_wells(netlist, wells, name="rectifier"):
    """Text of `netlist` with the well lines placed just before the end of subcircuit `name`."""
    text = Path(netlist).read_text()
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{name}\s", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"{netlist}: no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"{netlist}: subcircuit {name} has no .ends")
    return "\n".join(lines[:end] + wells + lines[end:]) + "\n"


def instance_names(wells):
    return [line.split()[0].lower() for line in wells]


def sidewall_fix(wells):
    lines = [f"altermod xdut.{name}:{model}_mod fcs = {SIDEWALL_FC}"
             for name in instance_names(wells) for model in SIDEWALL_MODELS]
    first = instance_names(wells)[0]
    lines += [f"showmod d.xdut.{first}.{model} : fcs" for model in SIDEWALL_MODELS]
    return "\n".join(lines)


def check_sidewall_fix(log):
    """Both capacitance terms of the wells must show the moved sidewall linearization."""
    values = [float(value) for value in re.findall(r"^\s*fcs\s+(\S+)\s*$", log, re.MULTILINE)]
    if len(values) != len(SIDEWALL_MODELS):
        raise BenchError(f"the run printed {len(values)} sidewall coefficients of the wells, expected {len(SIDEWALL_MODELS)}")
    if any(abs(value - SIDEWALL_FC) > 1e-9 for value in values):
        raise BenchError(f"sidewall coefficients {values} were not set to {SIDEWALL_FC}")


def check_forward(nodes, wells):
    """Fail where a well is forward-biased past the point where the model's charge is continuous."""
    nets = {line.split()[1].lower() for line in wells} - {"vss", "vout"}
    for net in sorted(nets):
        column = f"v(xdut.{net})"
        if column not in nodes:
            raise BenchError(f"the well of {net} sits on no net that the run saved")
        if nodes[column].min() < -FORWARD_LIMIT:
            raise BenchError(f"the well of {net} reaches {nodes[column].min():.3f} V, past the "
                             f"{-FORWARD_LIMIT:.3f} V up to which the junction model's charge is continuous")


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
    folder.mkdir(parents=True, exist_ok=True)
    string = main_string(netlist)
    gates = gate_nets(netlist)
    patched = folder / "rectifier_wells.spice"
    wells = well_lines(well_list)
    patched.write_text(with_wells(netlist, wells))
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
