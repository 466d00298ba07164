#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lmatch.py  Bench L-match solved for an rf_in admittance
# ----------------------------------------------------------------------------
"""Solves the bench L-match for a load given as R in parallel with C.

The source of 50 ohm sees a shunt capacitor, then a series inductor whose
loss is R = w L / Q, then the load. The inductor is chosen so that the real
part of the series branch's admittance is 1/50 S, and the shunt capacitor
cancels its imaginary part. The script prints the fixture's parameters and
the peak voltage on the load for 2 mV of EMF.
"""

import argparse
import math
import sys

from scipy.optimize import brentq

SOURCE_OHMS = 50.0
FREQUENCY = 916e6
INDUCTOR_Q = 15.0


def load_impedance(r_ohms, c_farads, omega):
    return 1.0 / (1.0 / r_ohms + 1j * omega * c_farads)


def branch_admittance(inductance, load, omega, q):
    return 1.0 / (omega * inductance / q + 1j * omega * inductance + load)


def solve(r_ohms, c_farads, frequency=FREQUENCY, q=INDUCTOR_Q,
          source_ohms=SOURCE_OHMS):
    """Return (inductance, series loss, shunt capacitance) of the match."""
    if r_ohms <= source_ohms or c_farads <= 0:
        raise ValueError("the load must be a resistance above the source's "
                         "in parallel with a positive capacitance")
    omega = 2 * math.pi * frequency
    load = load_impedance(r_ohms, c_farads, omega)

    def excess(inductance):
        return branch_admittance(inductance, load, omega, q).real - 1 / source_ohms

    # The real part peaks where the inductor resonates the load's reactance;
    # the match is the root above that peak, where the branch is inductive
    # and the shunt C is positive.
    resonance = -load.imag / omega
    if excess(resonance) <= 0:
        raise ValueError("no match: the series branch never reaches 1/50 S")
    inductance = brentq(excess, resonance, 10 * resonance, xtol=1e-18, rtol=1e-12)
    shunt = -branch_admittance(inductance, load, omega, q).imag / omega
    return inductance, omega * inductance / q, shunt


def load_voltage(r_ohms, c_farads, inductance, loss, shunt, emf=2e-3,
                 frequency=FREQUENCY, source_ohms=SOURCE_OHMS):
    """Peak voltage on the load for a peak EMF behind the source resistance."""
    omega = 2 * math.pi * frequency
    load = load_impedance(r_ohms, c_farads, omega)
    branch = loss + 1j * omega * inductance + load
    node = 1.0 / (1j * omega * shunt + 1.0 / branch)
    v_source = emf * node / (node + source_ohms)
    return abs(v_source * load / branch)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("r_kohm", type=float, help="rf_in parallel resistance")
    parser.add_argument("c_ff", type=float, help="rf_in parallel capacitance")
    args = parser.parse_args(argv)
    try:
        inductance, loss, shunt = solve(args.r_kohm * 1e3, args.c_ff * 1e-15)
    except ValueError as error:
        print(f"lmatch.py: {error}", file=sys.stderr)
        return 1
    peak = load_voltage(args.r_kohm * 1e3, args.c_ff * 1e-15, inductance, loss, shunt)
    print(f".param lmatch_l   = {inductance * 1e9:.2f}n")
    print(f".param lmatch_rl  = {loss:.2f}")
    print(f".param lmatch_csh = {shunt * 1e12:.3f}p")
    print(f"* {peak * 1e3:.2f} mV peak on rf_in for 2 mV of EMF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
