"""Wiring capacitance that loads RF, from the extracted rectifier: python3 doc/rf_wiring.py NETLIST ..."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

STAGES = 6


def rides_on_rf(net):
    """RF, the odd chain nodes and the odd gate nets, which a gate cap keeps on their odd node."""
    if net == "RF":
        return True
    match = re.fullmatch(r"[ng](\d+)", net)
    return bool(match) and int(match.group(1)) % 2 == 1


def rf_loads(path):
    """Per net that rides on RF: capacitance to VSS and to every net that does not, in fF."""
    to_vss = defaultdict(float)
    to_quiet = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        first, second, farads = words[1], words[2], float(words[3])
        for net, other in ((first, second), (second, first)):
            if rides_on_rf(net) and not rides_on_rf(other):
                to_quiet[net] += farads * 1e15
                if other == "VSS":
                    to_vss[net] += farads * 1e15
    return to_vss, to_quiet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", help="extracted rectifier, such as RUN/netlists/rectifier.spice")
    args = parser.parse_args(argv)
    nets = ["RF"] + [f"n{k}" for k in range(1, 2 * STAGES, 2)] + [f"g{k}" for k in range(3, 2 * STAGES, 2)]
    columns = [rf_loads(path) for path in args.netlists]
    print("| net | " + " | ".join(f"to VSS, to all quiet nets ({path})" for path in args.netlists) + " |")
    print("|---|" + "---|" * len(columns))
    for net in nets + ["total"]:
        cells = []
        for to_vss, to_quiet in columns:
            if net == "total":
                cells.append(f"{sum(to_vss.values()):.1f}, {sum(to_quiet.values()):.1f} fF")
            else:
                cells.append(f"{to_vss[net]:.1f}, {to_quiet[net]:.1f} fF")
        print(f"| {net} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
