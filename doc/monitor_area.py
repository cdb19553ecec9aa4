"""Estimated area of a block from its schematic: MOS W x L, MIM plates and rhigh bodies."""

import argparse
import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subcircuits(paths):
    """Map each subcircuit name to its instance lines, as (model, parameters)."""
    subcircuits = {}
    current = None
    for path in paths:
        for raw in path.read_text().splitlines():
            line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = subcircuits.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x") and current is not None:
                positional = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current.append((words[0], positional[-1].lower(), parameters))
    return subcircuits


def device_areas(subcircuits, top, count=1, totals=None, depth=0):
    """Sum gate, MIM and resistor areas in um2 below top, repeated instances included."""
    if depth > 20:
        raise NetlistError(f"subcircuits nest deeper than 20 levels below {top}")
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in {CELLS}")
    totals = totals if totals is not None else {"mos": 0.0, "mim": 0.0, "rhigh": 0.0, "devices": 0}
    for name, model, parameters in subcircuits[top]:
        if model in subcircuits:
            device_areas(subcircuits, model, count, totals, depth + 1)
            continue
        if model == "cparasitic":
            continue
        try:
            width, length = number(parameters["w"]), number(parameters["l"])
        except KeyError:
            raise NetlistError(f"{top}.{name} ({model}) has no w or l") from None
        area = width * length * 1e12
        if model in MOS:
            totals["mos"] += count * area
        elif model == "cap_cmim":
            totals["mim"] += count * area
        elif model == "rhigh":
            totals["rhigh"] += count * area * (number(parameters.get("b", "0")) + 1)
        else:
            raise NetlistError(f"{top}.{name}: no area rule for {model}")
        totals["devices"] += count
    return totals


def estimate(block, reference, reference_area):
    """Figures of the estimate, in the order they are printed."""
    subcircuits = read_subcircuits(sorted(CELLS.glob("*.spice")))
    block_areas = device_areas(subcircuits, block)
    reference_areas = device_areas(subcircuits, reference)

    # The drawn rectifier is the only layout of this kit that we have, so its overhead stands in for the monitor's.
    reference_sum = reference_areas["mos"] + reference_areas["mim"] + reference_areas["rhigh"]
    ratio = reference_area / reference_sum
    block_sum = block_areas["mos"] + block_areas["mim"] + block_areas["rhigh"]
    return {
        "devices": block_areas["devices"],
        "mos_gate_um2": block_areas["mos"],
        "mim_um2": block_areas["mim"],
        "rhigh_um2": block_areas["rhigh"],
        "device_sum_um2": block_sum,
        "reference_device_sum_um2": reference_sum,
        "reference_drawn_um2": reference_area,
        "reference_ratio": ratio,
        "estimate_um2": block_sum * ratio,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--block", default="monitor")
    parser.add_argument("--reference", default="rectifier", help="drawn block whose ratio of drawn to device area scales the estimate")
    parser.add_argument("--reference-area", type=float, required=True, help="drawn area of the reference block, um2")
    args = parser.parse_args(argv)
    try:
        figures = estimate(args.block, args.reference, args.reference_area)
    except (NetlistError, OSError) as error:
        print(f"monitor_area: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
