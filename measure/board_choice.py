"""One bench board for several corners: the L-section whose worst corner delivers the most.

Give each corner's Rp (kohm) and Cp (fF, with the pad) as RP,CP pairs. The share is the
power that reaches Rp over the source's available power, with the inductor's loss.
"""

import argparse

from scipy.optimize import minimize

from measure.lsection import OMEGA, Q_INDUCTOR, SOURCE, input_impedance, match


def delivered(cseries, lshunt, rp, cp):
    reflection = (input_impedance(cseries, lshunt, rp, cp) - SOURCE) / (input_impedance(cseries, lshunt, rp, cp) + SOURCE)
    shunt = 1j * OMEGA * lshunt + OMEGA * lshunt / Q_INDUCTOR
    into_rp = (1 / rp) / (1 / rp + (1 / shunt).real)
    return (1 - abs(reflection) ** 2) * into_rp


def best_board(corners):
    """corners: list of (rp ohm, cp F). Returns cseries, lshunt and the share at each corner."""
    worst = lambda x: -min(delivered(x[0] * 1e-12, x[1] * 1e-9, rp, cp) for rp, cp in corners)
    starts = [match(rp, cp)[:2] for rp, cp in corners]
    found = []
    for cseries, lshunt in starts:
        result = minimize(worst, [cseries * 1e12, lshunt * 1e9], method="Nelder-Mead",
                          options={"xatol": 1e-4, "fatol": 1e-6, "maxiter": 4000})
        found.append(result)
    result = min(found, key=lambda r: r.fun)
    cseries, lshunt = result.x[0] * 1e-12, result.x[1] * 1e-9
    return cseries, lshunt, [delivered(cseries, lshunt, rp, cp) for rp, cp in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="+", help="RP_KOHM,CP_FF")
    parser.add_argument("--board", nargs=2, type=float, metavar=("CSERIES_PF", "LSHUNT_NH"),
                        help="also give the shares on this board")
    args = parser.parse_args(argv)
    corners = [(float(rp) * 1e3, float(cp) * 1e-15) for rp, cp in (item.split(",") for item in args.corners)]
    if args.board:
        shares = [delivered(args.board[0] * 1e-12, args.board[1] * 1e-9, rp, cp) for rp, cp in corners]
        print(f"given cseries={args.board[0]:.3f}p lshunt={args.board[1]:.2f}n: "
              + " ".join(f"{100 * share:.1f}%" for share in shares))
    cseries, lshunt, shares = best_board(corners)
    print(f"cseries={cseries * 1e12:.3f}p lshunt={lshunt * 1e9:.2f}n: " + " ".join(f"{100 * share:.1f}%" for share in shares))


if __name__ == "__main__":
    main()
