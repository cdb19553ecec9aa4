"""Copy of an extracted rectifier netlist with each gate divider replaced by a tracking bias.

The upper half (lv 0.6/8 from nK to gK) becomes a short lv diode, whose drop tracks the main
device's threshold. The lower half (lv 2.4/2 from gK to n(K-2)) becomes a sink of a few nA to
VSS: an lv NMOS held near threshold by n2, under an hv NMOS cascode with its gate on n6.
Nets take their chain names (nK, gK) first, because the sink and cascode gates and the layout's
well list refer to them, and an extraction that LVS does not match keeps Magic's own names.
"""

import argparse
import re
from pathlib import Path

from measure.netlist import gate_nets, main_string

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_pmos\s+(.*)$")
UPPER = ("0.6u", "8u")
LOWER = ("2.4u", "2u")


def size(parameters):
    return re.search(r"\bw=(\S+)", parameters)[1], re.search(r"\bl=(\S+)", parameters)[1]


def chain_names(netlist):
    """Map each string node and main gate net of `netlist` to nK or gK, counted from VSS."""
    string = main_string(netlist)
    names = {node: f"n{index}" for index, node in enumerate(string[1:-1], start=1)}
    names.update({gate: f"g{names[cathode][1:]}" for gate, cathode in gate_nets(netlist).items()})
    return names


def renamed(line, names):
    if line.lstrip().startswith(("*", ".")):
        return line
    return " ".join(names.get(word, word) for word in line.split())


def rewired(netlist, upper, sink, cascode, sink_gate="n2", cascode_gate="n6", on_cathode=()):
    """Text of `netlist` with every divider replaced; `cascode` None ties the sink's drain to gK.

    The cascodes of the positions in `on_cathode` take their gate on their own cathode nK.
    """
    names = chain_names(netlist)
    lines, uppers, lowers = [], 0, 0
    for line in (renamed(line, names) for line in Path(netlist).read_text().splitlines()):
        found = DEVICE.match(line)
        if found and size(found[6]) == UPPER:
            name, drain, gate, source, well = found.groups()[:5]
            # junction areas are dropped, so the kit computes them from w
            lines.append(f"{name} {drain} {gate} {source} {well} sg13_lv_pmos w={upper[0]}u l={upper[1]}u pre_layout=0")
            uppers += 1
        elif found and size(found[6]) == LOWER:
            gate_net = found[4]
            node = f"c{gate_net[1:]}" if cascode else gate_net
            lines.append(f"XS{gate_net} {node} {sink_gate} VSS VSS sg13_lv_nmos w={sink[0]}u l={sink[1]}u")
            if cascode:
                gate = f"n{gate_net[1:]}" if int(gate_net[1:]) in on_cathode else cascode_gate
                lines.append(f"XC{gate_net} {gate_net} {gate} {node} VSS sg13_hv_nmos w={cascode[0]}u l={cascode[1]}u")
            lowers += 1
        else:
            lines.append(line)
    if (uppers, lowers) != (10, 10):
        raise ValueError(f"{netlist}: found {uppers} upper and {lowers} lower halves, expected 10 of each")
    return "\n".join(lines) + "\n"


def pair(text):
    if text == "none":
        return None
    width, length = text.split("/")
    return width, length


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--upper", type=pair, default=("2", "0.13"), help="lv PMOS diode, W/L in um")
    parser.add_argument("--sink", type=pair, default=("0.15", "80"), help="lv NMOS, W/L in um")
    parser.add_argument("--cascode", type=pair, default=("0.3", "0.45"), help="hv NMOS, W/L in um, or none")
    parser.add_argument("--on-cathode", type=int, nargs="*", default=[], metavar="K",
                        help="positions whose cascode takes its gate on nK instead of n6")
    args = parser.parse_args(argv)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(rewired(args.netlist, args.upper, args.sink, args.cascode, on_cathode=args.on_cathode))


if __name__ == "__main__":
    main()
