"""Gate level that each main device's divider holds, screened without the chain.

Every string node and gate net follows its settled mean plus its RF fundamental, taken
from a chain run, as a function of the RF phase. The divider's DC current into the gate
net is averaged over the phase for a range of trial offsets, and the level is where
that mean crosses zero.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.pce import fundamental
from measure.rectifier_bench import F_RF, PERIOD, spiceinit
from measure.waveform import read_table

PHASES = 24
OFFSETS = np.round(np.arange(-0.34, 0.021, 0.01), 3)
CHAIN = ["VSS"] + [f"n{k}" for k in range(1, 12)] + ["VOUT"]


def node_figures(nodes_file, cycles=20):
    """Mean and complex RF amplitude of every string node and gate net over the last cycles."""
    header = Path(nodes_file).read_text().split("\n", 1)[0].split()
    table = np.loadtxt(nodes_file, skiprows=1)
    time = table[:, 0]
    keep = time >= time[-1] - cycles * PERIOD
    figures = {}
    for index, name in enumerate(header[1:], start=1):
        wave = table[:, index]
        figures[name[len("v(xdut."):-1]] = (float(wave[keep].mean()), complex(fundamental(time, wave, F_RF, cycles)))
    return figures


def body(position):
    """Every device of a position sits in the n-well on its cathode, as drawn."""
    return f"n{position}"


def divider(name, position, gate, upper, lower):
    cathode, anode, well = f"n{position}", CHAIN[position - 2], body(position)
    anode = "0" if anode == "VSS" else anode
    return [
        f"XBU{name} {cathode} {gate} {gate} {well} sg13_{upper[0]}_pmos w={upper[1]}u l={upper[2]}u",
        f"XBD{name} {anode} {anode} {gate} {well} sg13_{lower[0]}_pmos w={lower[1]}u l={lower[2]}u",
        f"XA{name} {anode} {cathode} {gate} {well} sg13_lv_pmos w=0.5u l=0.13u",
    ]


def wave(mean, amplitude):
    return f"{mean:.5f}{amplitude.real:+.5f}*cos(v(phase)){-amplitude.imag:+.5f}*sin(v(phase))"


def deck(header, figures, candidate, vout):
    lines = ["* divider screen", f".include {header}", "", "VPHASE phase 0 0"]
    for node in CHAIN[1:]:
        mean, amplitude = (vout, 0j) if node == "VOUT" else figures[node]
        lines.append(f"B{node} {node} 0 V={wave(mean, amplitude)}")
    probes = []
    for position in range(2, 12):
        kind = "odd" if position % 2 else "even"
        upper, lower = candidate[kind]
        cathode_mean = figures[f"n{position}"][0]
        gate_mean, gate_amplitude = figures[f"g{position}"]
        for index, offset in enumerate(OFFSETS):
            name = f"{position}_{index}"
            gate = f"g{name}"
            lines.append(f"BG{name} force{name} 0 V={wave(cathode_mean + offset, gate_amplitude)}")
            lines.append(f"VG{name} {gate} force{name} 0")
            lines += divider(name, position, gate, upper, lower)
            probes.append(f"i(vg{name})")
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VPHASE 0 {2 * np.pi * (PHASES - 1) / PHASES:.6f} {2 * np.pi / PHASES:.6f}",
        f"wrdata currents.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def levels(folder, probes):
    """Level and hold conductance of each gate net; a positive current here lifts the net."""
    table = read_table(folder / "currents.txt", ["v-sweep"] + probes)
    result = {}
    for position in range(2, 12):
        means = np.array([np.mean(table[f"i(vg{position}_{index})"]) for index in range(len(OFFSETS))])
        crossings = np.nonzero(np.diff(np.sign(means)))[0]
        if len(crossings) == 0:
            result[position] = (float("nan"), float("nan"), float("nan"))
            continue
        low = crossings[0]
        x0, x1, y0, y1 = OFFSETS[low], OFFSETS[low + 1], means[low], means[low + 1]
        level = x0 - y0 * (x1 - x0) / (y1 - y0)
        upper_current = np.mean(np.abs(table[f"i(vg{position}_{low})"]))
        result[position] = (float(level), float(abs((y1 - y0) / (x1 - x0))), float(upper_current))
    return result


def parse_half(text):
    kind, width, length = text.split(":")
    return (kind, float(width), float(length))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--nodes", required=True, help="nodes.txt of a settled chain run at this corner")
    parser.add_argument("--vout", type=float, required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--odd", nargs=2, default=["lv:0.6:8", "lv:2.4:2"], help="upper and lower half")
    parser.add_argument("--even", nargs=2, default=["lv:0.6:8", "lv:2.4:2"])
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    candidate = {"odd": [parse_half(h) for h in args.odd], "even": [parse_half(h) for h in args.even]}
    text, probes = deck(Path(args.header).resolve(), node_figures(args.nodes), candidate, args.vout)
    (folder / "screen.sp").write_text(text)
    with open(folder / "screen.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "screen.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"ngspice exited {done.returncode} in {folder}")

    # the conductance is what the gate net settles through (with 38 fF it sets the time constant)
    for position, (level, conductance, current) in levels(folder, probes).items():
        tau = 38e-15 / conductance if conductance > 0 else float("inf")
        print(f"g{position}: level {level:+.3f} V, hold {conductance * 1e9:.3g} nS, tau {tau * 1e6:.3g} us")


if __name__ == "__main__":
    main()
