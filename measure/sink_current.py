"""Current, power and n2 gate load of the tracking bias sinks, driven by a settled chain run."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.divider_screen import CHAIN, PHASES, node_figures, wave
from measure.rectifier_bench import spiceinit
from measure.waveform import emit, read_table

POSITIONS = range(2, 12)


def deck(header, figures, sink, cascode, vout, on_cathode=()):
    lines = ["* tracking bias sinks", f".include {header}", "", "VPHASE phase 0 0"]
    for node in CHAIN[1:]:
        mean, amplitude = (vout, 0j) if node == "VOUT" else figures[node]
        lines.append(f"B{node} {node} 0 V={wave(mean, amplitude)}")
    for position in POSITIONS:
        lines.append(f"BG{position} force{position} 0 V={wave(*figures[f'g{position}'])}")
        lines.append(f"VG{position} force{position} g{position} 0")
        drain = f"c{position}" if cascode else f"g{position}"
        lines.append(f"XS{position} {drain} n2 0 0 sg13_lv_nmos w={sink[0]}u l={sink[1]}u")
        if cascode:
            gate = f"n{position}" if position in on_cathode else "n6"
            lines.append(f"XC{position} g{position} {gate} {drain} 0 sg13_hv_nmos w={cascode[0]}u l={cascode[1]}u")
    currents = " ".join(f"i(vg{position})" for position in POSITIONS)
    gates = " ".join(f"@n.xs{position}.nsg13_lv_nmos[cgg]" for position in POSITIONS)
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"print {gates} > cgg.txt",
        f"dc VPHASE 0 {2 * np.pi * (PHASES - 1) / PHASES:.6f} {2 * np.pi / PHASES:.6f}",
        f"wrdata currents.txt {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pair(text):
    if text == "none":
        return None
    width, length = text.split("/")
    return width, length


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--nodes", required=True, help="nodes.txt of a settled chain run at this corner")
    parser.add_argument("--vout", type=float, required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--sink", type=pair, default=("0.15", "80"), help="lv NMOS, W/L in um")
    parser.add_argument("--cascode", type=pair, default=("0.3", "0.45"), help="hv NMOS, W/L in um, or none")
    parser.add_argument("--on-cathode", type=int, nargs="*", default=[], metavar="K",
                        help="positions whose cascode takes its gate on nK instead of n6")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    figures = node_figures(args.nodes)
    (folder / "sinks.sp").write_text(deck(Path(args.header).resolve(), figures, args.sink, args.cascode, args.vout, args.on_cathode))
    with open(folder / "sinks.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sinks.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"ngspice exited {done.returncode} in {folder}")

    # The sink's charge leaves nK through the upper diode, so each sink costs its current times nK.
    table = read_table(folder / "currents.txt")
    power = 0.0
    for position in POSITIONS:
        current = float(np.mean(table[f"i(vg{position})"]))
        power += current * figures[f"n{position}"][0]
        print(f"g{position}: sink {current * 1e9:.3g} nA, g{position} at {figures[f'g{position}'][0]:.3f} V, "
              f"n{position} at {figures[f'n{position}'][0]:.3f} V")
    capacitance = sum(float(value) for value in
                      (line.split("=")[1] for line in (folder / "cgg.txt").read_text().splitlines() if "=" in line))
    emit("sink_power_nw", power * 1e9)
    emit("sink_power_pct_of_output", 100 * power / (args.vout ** 2 / 1e6))
    emit("n2_gate_ff", capacitance * 1e15)
    return 0


if __name__ == "__main__":
    sys.exit(main())
