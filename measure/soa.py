"""Largest terminal-to-terminal voltage of every MOS device, from an ASCII rawfile.

The deck's top-level instances are flattened through the subcircuits that the
run's netlists define, down to the PDK's MOS subcircuits, so every device is
named as ngspice names its nodes (xdut.xm1 with nodes xdut.n1 ...).
"""

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

from measure.netlist import MOS, NetlistError, logical_lines
from measure.waveform import WaveformError, emit


def definitions(texts):
    """Subcircuits by name: (ports, [(instance, nodes, model)]), and the top-level instances."""
    subcircuits, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                entry = (keyword, nodes[:-1], nodes[-1])
                (subcircuits[current][1] if current else top).append(entry)
    return subcircuits, top


def flatten(subcircuits, instances, prefix="", mapping=None):
    """Yield (device name, [d, g, s, b] node names) for every PDK MOS below `instances`."""
    mapping = mapping or {}

    def node(name):
        if name == "0" or name == "gnd":
            return "0"
        return mapping.get(name, f"{prefix}{name}")

    for instance, nodes, model in instances:
        if MOS.search(model):
            yield f"{prefix}{instance}", [node(n) for n in nodes]
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{instance}: {len(nodes)} nodes for {model} with {len(ports)} ports")
            inner = dict(zip(ports, (node(n) for n in nodes)))
            yield from flatten(subcircuits, body, f"{prefix}{instance}.", inner)


def device_kinds(subcircuits, instances, prefix=""):
    """Yield (device name, 'lv' or 'hv') in the order of flatten()."""
    for instance, _, model in instances:
        match = MOS.search(model)
        if match:
            yield f"{prefix}{instance}", match.group(1).lower()
        elif model in subcircuits:
            yield from device_kinds(subcircuits, subcircuits[model][1], f"{prefix}{instance}.")


def read_ascii_raw(path):
    """Return {vector name: array} from an ngspice ASCII rawfile."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such rawfile")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise WaveformError(f"{path}: not an ASCII rawfile") from None
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    try:
        data = np.array(numbers, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if len(data) != count * points or points < 2:
        raise WaveformError(f"{path}: {len(data)} values where {count} x {points} were announced")
    data = data.reshape(points, count)
    return {name: data[:, k] for k, name in enumerate(names)}


def voltage(table, name):
    if name == "0":
        return 0.0
    for key in (f"v({name})", name):
        if key in table:
            return table[key]
    raise WaveformError(f"node {name} is not in the rawfile")


def worst_voltages(table, devices):
    """{device: largest |V(a) - V(b)| over time and over its terminal pairs}."""
    worst = {}
    for device, terminals in devices:
        waves = [np.asarray(voltage(table, terminal)) for terminal in terminals]
        worst[device] = max(float(np.max(np.abs(a - b))) for a, b in itertools.combinations(waves, 2))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the run folder: run.sp, cells.spice and the rawfiles")
    parser.add_argument("--case", nargs=3, action="append", required=True,
                        metavar=("NAME", "RAWFILE", "INSTANCE"), help="case name, rawfile, top-level instance")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        texts = [(folder / name).read_text() for name in ("cells.spice", "run.sp")]
        subcircuits, top = definitions(texts)
        for case, rawfile, instance in args.case:
            chosen = [entry for entry in top if entry[0] == instance.lower()]
            if not chosen:
                raise NetlistError(f"no top-level instance {instance}")
            devices = list(flatten(subcircuits, chosen))
            kinds = {device: kind for device, kind in device_kinds(subcircuits, chosen)}
            if not devices:
                raise NetlistError(f"{instance} holds no MOS device")
            table = read_ascii_raw(folder / rawfile)
            worst = worst_voltages(table, devices)
            for device, value in sorted(worst.items()):
                emit(f"vmax_{case}_{re.sub(r'[^a-z0-9]+', '_', device)}_v", value)
            for kind in ("lv", "hv"):
                values = [value for device, value in worst.items() if kinds[device] == kind]
                if values:
                    emit(f"vmax_{case}_{kind}_v", max(values))
    except (OSError, NetlistError, WaveformError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
