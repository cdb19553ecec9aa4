"""Gate level that each main device's bias wiring holds, screened without the chain.

Every string node and gate net follows its mean plus its RF fundamental from a chain run,
as a function of the RF phase. The bias devices' DC current into the gate net is averaged
over the phase for a range of trial offsets, and the level is where that mean crosses zero.
Each device of a wiring is "name: drain gate source body model sizes", with {cathode},
{anode} (two nodes down), {gate} and {well} standing for the position's nets.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.divider_screen import CHAIN, PHASES, node_figures, wave
from measure.rectifier_bench import spiceinit
from measure.waveform import read_table

OFFSETS = np.round(np.arange(-0.50, 0.051, 0.01), 3)
AUXILIARY = "XA: {anode} {cathode} {gate} {well} sg13_lv_pmos w=0.5u l=0.13u"

WIRINGS = {
    "divider": ["XBU: {gate} {gate} {cathode} {well} sg13_lv_pmos w=0.6u l=8u",
                "XBD: {anode} {anode} {gate} {well} sg13_lv_pmos w=2.4u l=2u"],
}


def parse_device(text):
    name, rest = text.split(":", 1)
    return name.strip(), rest.strip()


def deck(header, figures, wiring, vout):
    lines = ["* gate screen", f".include {header}", "", "VPHASE phase 0 0"]
    for node in CHAIN[1:]:
        mean, amplitude = (vout, 0j) if node == "VOUT" else figures[node]
        lines.append(f"B{node} {node} 0 V={wave(mean, amplitude)}")
    probes = []
    for position in range(2, 12):
        cathode = f"n{position}"
        anode = "0" if position == 2 else f"n{position - 2}"
        cathode_mean = figures[cathode][0]
        gate_amplitude = figures[f"g{position}"][1]
        for index, offset in enumerate(OFFSETS):
            name = f"{position}_{index}"
            gate = f"g{name}"
            lines.append(f"BG{name} force{name} 0 V={wave(cathode_mean + offset, gate_amplitude)}")
            lines.append(f"VG{name} {gate} force{name} 0")
            for device in wiring + [AUXILIARY]:
                label, text = parse_device(device)
                text = re.sub(r"\bVSS\b", "0", text.format(cathode=cathode, anode=anode, gate=gate, well=cathode))
                lines.append(f"{label}{name} {text}")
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
    """Level, hold conductance and mean bias current of each gate net."""
    table = read_table(folder / "currents.txt", ["v-sweep"] + probes)
    result = {}
    for position in range(2, 12):
        means = np.array([np.mean(table[f"i(vg{position}_{index})"]) for index in range(len(OFFSETS))])
        crossings = np.nonzero(np.diff(np.sign(means)))[0]
        if len(crossings) == 0:
            result[position] = (float("nan"), float("nan"))
            continue
        low = crossings[0]
        x0, x1, y0, y1 = OFFSETS[low], OFFSETS[low + 1], means[low], means[low + 1]
        result[position] = (float(x0 - y0 * (x1 - x0) / (y1 - y0)), float(abs((y1 - y0) / (x1 - x0))))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", required=True)
    parser.add_argument("--nodes", required=True, help="nodes.txt of a chain run at this corner")
    parser.add_argument("--vout", type=float, required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--wiring", default="divider", help="a name from WIRINGS")
    parser.add_argument("--device", action="append", default=[], help="a device line instead of a named wiring")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    wiring = args.device or WIRINGS[args.wiring]
    text, probes = deck(Path(args.header).resolve(), node_figures(args.nodes), wiring, args.vout)
    (folder / "screen.sp").write_text(text)
    with open(folder / "screen.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "screen.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"ngspice exited {done.returncode} in {folder}")
    for position, (level, conductance) in levels(folder, probes).items():
        print(f"g{position}: level {level:+.3f} V, hold {conductance * 1e9:.3g} nS")


if __name__ == "__main__":
    main()
