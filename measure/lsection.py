"""L-section for the bench board: series C from the 50 ohm source, shunt L (Q = 30) at RF.

Give the Rp and Cp that the pce bench prints (Cp with the pad); it prints the
board values that match 50 ohm to them, with the inductor's loss included.
"""

import argparse

import numpy as np
from scipy.optimize import brentq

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rp_kohm", type=float)
    parser.add_argument("cp_ff", type=float)
    args = parser.parse_args(argv)
    rp, cp = args.rp_kohm * 1e3, args.cp_ff * 1e-15
    cseries, lshunt, share = match(rp, cp)
    print(f"cseries={cseries * 1e12:.3f}p lshunt={lshunt * 1e9:.2f}n")
    print(f"loaded Q w*Rp*Cp = {OMEGA * rp * cp:.2f}, share of the power into Rp = {share:.3f}")


if __name__ == "__main__":
    main()
