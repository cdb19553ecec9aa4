"""L-section for the bench board: series C from the 50 ohm source, shunt L (Q = 30) at RF.

Give the Rp and Cp that the pce bench prints (Cp with the pad); it prints the
board values that match 50 ohm to them, with the inductor's loss included. With
--corner given for several corners it prints the one board whose worst corner
delivers the largest share of the available power into Rp.
"""

import argparse
import sys

import numpy as np
from scipy.optimize import brentq, minimize

OMEGA = 2 * np.pi * 915e6
SOURCE = 50.0
Q_INDUCTOR = 30.0


def input_impedance(cseries, lshunt, rp, cp):
    shunt = 1j * OMEGA * lshunt + OMEGA * lshunt / Q_INDUCTOR
    admittance = 1 / rp + 1j * OMEGA * cp + 1 / shunt
    return 1 / (1j * OMEGA * cseries) + 1 / admittance


def match(rp, cp):
    """Return (cseries, lshunt, share of the delivered power that reaches Rp).

    The shunt L must over-resonate Cp so that the node looks inductive, then the
    series C cancels that reactance; L is found where the real part is 50 ohm.
    """
    def node(lshunt):
        shunt = 1j * OMEGA * lshunt + OMEGA * lshunt / Q_INDUCTOR
        return 1 / (1 / rp + 1j * OMEGA * cp + 1 / shunt)

    resonant = 1 / (OMEGA ** 2 * cp)
    low, high = resonant * 1e-3, resonant * 0.999
    if (node(low).real - SOURCE) * (node(high).real - SOURCE) > 0:
        raise ValueError(f"no L-section matches Rp = {rp:g} ohm, Cp = {cp:g} F to {SOURCE:g} ohm")
    lshunt = brentq(lambda value: node(value).real - SOURCE, low, high, xtol=1e-15)
    cseries = 1 / (OMEGA * node(lshunt).imag)
    shunt = 1j * OMEGA * lshunt + OMEGA * lshunt / Q_INDUCTOR
    conductance = (1 / rp + 1 / shunt).real
    return cseries, lshunt, (1 / rp) / conductance


def delivered_share(cseries, lshunt, rp, cp):
    """Share of the available power that reaches Rp: what the source delivers, less the inductor's part."""
    impedance = input_impedance(cseries, lshunt, rp, cp)
    reflection = (impedance - SOURCE) / (impedance + SOURCE)
    shunt = 1j * OMEGA * lshunt + OMEGA * lshunt / Q_INDUCTOR
    conductance = (1 / rp + 1 / shunt).real
    return (1 - abs(reflection) ** 2) * (1 / rp) / conductance


def choose(corners, weights=None):
    """Return (cseries, lshunt, [share of each corner]) that maximise the lowest corner's share.

    `corners` is a list of (Rp, Cp). With `weights` (each corner's chain efficiency) the lowest
    share times weight, an estimate of the lowest PCE, is maximised instead. We search a grid around the boards that match each
    corner alone, then refine the best point; the lowest share has corners where the worst
    corner changes, so the refinement uses Nelder-Mead rather than a gradient method.
    """
    if not corners:
        raise ValueError("no corner to choose a board for")
    matched = np.array([match(rp, cp)[:2] for rp, cp in corners])
    weights = weights or [1.0] * len(corners)

    def worst(x):
        cseries, lshunt = np.exp(x)
        return -min(weight * delivered_share(cseries, lshunt, rp, cp) for (rp, cp), weight in zip(corners, weights))

    # coarse grid, a factor of 2 beyond the single-corner boards
    logs = np.log(matched)
    grid_c = np.linspace(logs[:, 0].min() - np.log(2), logs[:, 0].max() + np.log(2), 41)
    grid_l = np.linspace(logs[:, 1].min() - np.log(2), logs[:, 1].max() + np.log(2), 41)
    starts = [min(((c, l) for c in grid_c for l in grid_l), key=worst)] + list(logs)

    best = None
    for start in starts:
        result = minimize(worst, start, method="Nelder-Mead", options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 4000})
        if best is None or result.fun < best.fun:
            best = result
    cseries, lshunt = np.exp(best.x)
    return cseries, lshunt, [delivered_share(cseries, lshunt, rp, cp) for rp, cp in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rp_kohm", type=float, nargs="?")
    parser.add_argument("cp_ff", type=float, nargs="?")
    parser.add_argument("--corner", nargs="+", action="append", metavar="NAME RP_KOHM CP_FF [CHAIN_EFF_PCT]",
                        help="one corner's Rp and Cp as the pce bench prints them, and optionally its chain_eff_pct, "
                             "which makes the lowest PCE the figure to maximise; give it once for each corner")
    args = parser.parse_args(argv)
    if args.corner:
        if args.rp_kohm is not None:
            parser.error("give either one Rp and Cp or --corner, not both")
        if any(len(corner) not in (3, 4) for corner in args.corner) or len({len(corner) for corner in args.corner}) > 1:
            parser.error("each --corner takes NAME RP_KOHM CP_FF, and either every corner or none its CHAIN_EFF_PCT")
        try:
            corners = [(name, float(rp) * 1e3, float(cp) * 1e-15) for name, rp, cp, *_ in args.corner]
            weights = [float(corner[3]) / 100 for corner in args.corner] if len(args.corner[0]) == 4 else None
            cseries, lshunt, shares = choose([(rp, cp) for _, rp, cp in corners], weights)
        except ValueError as error:
            print(f"lsection: {error}", file=sys.stderr)
            return 1
        print(f"cseries={cseries * 1e12:.3f}p lshunt={lshunt * 1e9:.2f}n")
        print(f"{'corner':<12} {'rp_kohm':>8} {'cp_ff':>7} {'share into Rp':>14}" + (f" {'pce estimate':>13}" if weights else ""))
        for index, ((name, rp, cp), share) in enumerate(zip(corners, shares)):
            estimate = f" {100 * share * weights[index]:12.2f}%" if weights else ""
            print(f"{name:<12} {rp / 1e3:8.3f} {cp * 1e15:7.1f} {share:14.3f}{estimate}")
        return 0
    if args.rp_kohm is None or args.cp_ff is None:
        parser.error("give Rp and Cp, or --corner for each corner")
    rp, cp = args.rp_kohm * 1e3, args.cp_ff * 1e-15
    cseries, lshunt, share = match(rp, cp)
    print(f"cseries={cseries * 1e12:.3f}p lshunt={lshunt * 1e9:.2f}n")
    print(f"loaded Q w*Rp*Cp = {OMEGA * rp * cp:.2f}, share of the power into Rp = {share:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
