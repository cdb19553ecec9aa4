"""Copy of an extracted rectifier netlist with its gate dividers resized."""

import argparse
import re
from pathlib import Path

UPPER = ("0.6u", "8u")
LOWER = ("2.4u", "2u")
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_pmos)\s+(.*)$")


def half(text):
    kind, width, length = text.split(":")
    if kind == "hv" and float(length) < 0.45:
        raise ValueError(f"{text}: the hv PMOS needs L of at least 0.45 um")
    return kind, width, length


def resized(netlist, odd, even):
    """`odd` and `even` are (upper, lower) halves as (kind, width um, length um)."""
    lines, changed = [], 0
    for line in Path(netlist).read_text().splitlines():
        found = DEVICE.match(line)
        size = found and (re.search(r"\bw=(\S+)", found[7])[1], re.search(r"\bl=(\S+)", found[7])[1])
        if not found or size not in (UPPER, LOWER):
            lines.append(line)
            continue
        name, drain, gate, source, well = found.groups()[:5]
        # the upper half has its drain on the cathode, the lower half its source on the gate net
        gate_net = gate if size == UPPER else source
        position = int(gate_net[1:])
        upper, lower = odd if position % 2 else even
        kind, width, length = upper if size == UPPER else lower
        if kind == "lv" and (float(width), float(length)) == tuple(float(value[:-1]) for value in size):
            lines.append(line)
            changed += 1
            continue
        # junction areas are dropped, so the kit computes them from w
        lines.append(f"{name} {drain} {gate} {source} {well} sg13_{kind}_pmos w={width}u l={length}u pre_layout=0")
        changed += 1
    if changed != 20:
        raise ValueError(f"{netlist}: found {changed} divider halves, expected 20")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--odd", nargs=2, default=["lv:0.6:8", "lv:2.4:2"], help="upper and lower half")
    parser.add_argument("--even", nargs=2, default=["lv:0.6:8", "lv:2.4:2"])
    args = parser.parse_args(argv)
    text = resized(args.netlist, [half(h) for h in args.odd], [half(h) for h in args.even])
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
